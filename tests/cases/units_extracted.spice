* rc_core, extracted by Magic
* Hand-written in the flat form of signoff extract, with shorted dummies,
* wiring capacitors and the resistor length on Magic's grid.
.subckt rc_core VREF1 CLK1 CLK1B CLK2 X Z VSS
X0 X VSS sky130_fd_pr__cap_mim_m3_1 l=5.42 w=5.42
X1 X VSS sky130_fd_pr__cap_mim_m3_1 l=5.42 w=5.42
X2 X VSS sky130_fd_pr__cap_mim_m3_1 l=5.42 w=5.42
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=5.42 w=5.42
X4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=4.89
X5 Y X VSS sky130_fd_pr__res_xhigh_po_1p41 l=4.89
X6 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=4.89
X7 X CLK1 VREF1 VSS sky130_fd_pr__nfet_01v8 ad=0.5775 pd=3.83 as=1.085 ps=7.62 w=3.5 l=0.15
X8 Y CLK2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33
+ as=1.24 ps=8.62 w=4 l=0.15
Cw0 X VSS 1.23456e-14
Cw1 Z VSS 8.123e-16
Cw2 X Y 1.889e-17
.ends rc_core
