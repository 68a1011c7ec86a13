* ------------------------------------------------------------------
* units_no_rd.spice  rc_core without its R_d unit
* ------------------------------------------------------------------

.subckt rc_core VREF1 CLK1 CLK1B CLK2 X Z VSS
XC1 X VSS sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC2 X VSS sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XS2a Y CLK2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends rc_core
