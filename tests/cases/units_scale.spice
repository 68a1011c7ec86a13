* ------------------------------------------------------------------
* units_scale.spice  sizes in units of .option scale
* ------------------------------------------------------------------

.option scale=0.01u

.subckt rc_core VREF1 CLK1 CLK1B CLK2 X Z VSS
X0 X VSS sky130_fd_pr__cap_mim_m3_1 l=542 w=542
X1 X VSS sky130_fd_pr__cap_mim_m3_1 l=542 w=542
X2 X Y VSS sky130_fd_pr__res_xhigh_po_1p41 l=489
.ends
