* ------------------------------------------------------------------
* prim_sw_s2.spice  S2 discharge switch, NMOS only
* ------------------------------------------------------------------

.subckt prim_sw_s2 A B G VSS
XM1  A G B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XM2  A G B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XM3  A G B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XM4  A G B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XM5  A G B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XM6  A G B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XM7  A G B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XM8  A G B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XM9  A G B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XM10 A G B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XM11 A G B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XM12 A G B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends prim_sw_s2
