* rc_core, extracted by Magic
* Hand-written in the flat form of signoff extract, with two C_d units,
* S1 and S3 on X and two wiring capacitors.
.subckt rc_core VREF1 CLK1 CLK1B CLK2 X Z VSS
X0 X VSS sky130_fd_pr__cap_mim_m3_1 l=5.42 w=5.42
X1 VREF1 CLK1 X VSS sky130_fd_pr__nfet_01v8 ad=0.5775 pd=3.83 as=0.5775 ps=3.83 w=3.5 l=0.15
X2 X VSS sky130_fd_pr__cap_mim_m3_1 l=5.42 w=5.42
X3 X CLK2 Z VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 VSS X 1e-14
Cw1 X CLK2 2e-15
.ends rc_core
