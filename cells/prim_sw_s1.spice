* ------------------------------------------------------------------
* prim_sw_s1.spice  S1 charge switch of rc_core, NMOS only
* ------------------------------------------------------------------

.subckt prim_sw_s1 A B G VSS
XM1  A G B VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XM2  A G B VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XM3  A G B VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XM4  A G B VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XM5  A G B VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XM6  A G B VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends prim_sw_s1
