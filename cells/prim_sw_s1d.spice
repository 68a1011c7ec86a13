* ------------------------------------------------------------------
* prim_sw_s1d.spice  S1D dummy switch of rc_core, NMOS only
* ------------------------------------------------------------------

.subckt prim_sw_s1d A B G VSS
XM1  A G B VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
XM2  A G B VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
.ends prim_sw_s1d
