* ------------------------------------------------------------------
* units_metres.spice  sizes in metres and with suffixes
* ------------------------------------------------------------------

.subckt rc_core VREF1 CLK1 CLK1B CLK2 X Z VSS
XC1 X VSS sky130_fd_pr__cap_mim_m3_1 w=5.42e-06 l=5.42e-06
XC2 X VSS sky130_fd_pr__cap_mim_m3_1 w=5.42u l=5.42u
XC3 X VSS sky130_fd_pr__cap_mim_m3_1 w=5420n l=5420nm
XR1 X Y VSS sky130_fd_pr__res_xhigh_po_1p41 l=4.885u
.ends rc_core
