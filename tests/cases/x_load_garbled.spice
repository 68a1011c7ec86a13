* rc_core, extracted by Magic
* The wiring capacitor Cw1 is cut before its value.
.subckt rc_core VREF1 CLK1 CLK1B CLK2 X Z VSS
X0 X VSS sky130_fd_pr__cap_mim_m3_1 l=5.42 w=5.42
X1 X VSS sky130_fd_pr__cap_mim_m3_1 l=5.42 w=5.42
Cw0 VSS X 1e-14
Cw1 X CLK2
.ends rc_core
