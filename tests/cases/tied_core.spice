* tied_core.spice  two S1 fingers, S3 and a tied dummy pair on X
* The first dummy carries the whole diffusion of X on its source, as
* Magic writes it: 0.99 + 0.29 + 0.496 + 0.264 + 0.76 missing = 2.8 um2
* and 6.66 + 2.58 + 3.82 + 1.93 + 5.75 missing = 20.74 um.
.subckt tied_core VREF1 CLK1 CLK1B CLK2 X Z VSS
X1 VREF1 CLK1 X VSS sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X2 X CLK1 VREF1 VSS sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X3 X CLK2 Z VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 X CLK1B X VSS sky130_fd_pr__nfet_01v8 ad=0.496 pd=3.82 as=2.8 ps=20.74 w=1.6 l=0.15
X5 X CLK1B X VSS sky130_fd_pr__nfet_01v8 ad=0.264 pd=1.93 as=0 ps=0 w=1.6 l=0.15
X6 X VSS sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
C1 X VSS 2.9e-14
.ends tied_core
