* ------------------------------------------------------------------
* units_wrong_size.spice  units of the right models at wrong sizes
* ------------------------------------------------------------------

.subckt rc_core VREF1 CLK1 CLK1B CLK2 X Z VSS
XC1 X VSS sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC2 X VSS sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.42
XC3 X VSS sky130_fd_pr__cap_mim_m3_1 w=5.42 l=10.84
XC4 X VSS sky130_fd_pr__cap_mim_m3_2 w=5.42 l=5.42
XR1 X Y VSS sky130_fd_pr__res_xhigh_po_1p41 l=4.885
XR2 X Y VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.44
XR3 X Y VSS sky130_fd_pr__res_xhigh_po_2p85 l=4.885
.ends rc_core
