* ------------------------------------------------------------------
* prim_gr_p.spice  p+ guard ring around an NMOS switch
* ------------------------------------------------------------------

.subckt prim_gr_p A B G VSS
XM1 A G B VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
XM2 A G B VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
.ends prim_gr_p
