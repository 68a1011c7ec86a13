* ------------------------------------------------------------------
* units_schematic.spice  hand-written rc_core in schematic form
* ------------------------------------------------------------------

.subckt rc_core VREF1 CLK1 CLK1B CLK2 X Z VSS
XC1  X VSS sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC2  X VSS sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC3  X VSS sky130_fd_pr__cap_mim_m3_1
+ w=5.42 l=5.42
XC4  X VSS sky130_fd_pr__cap_mim_m3_1 w = 5.42 l = 5.42   $ spaced form
XR1  X Y VSS sky130_fd_pr__res_xhigh_po_1p41 l=4.885
XS1a VREF1 CLK1 X VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15
XS2a Y CLK2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XS3  X CLK2 Z VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends rc_core
