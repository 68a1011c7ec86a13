* ------------------------------------------------------------------
* prim_mim_cz.spice  C_z array of two cap_mim_m3_1 units
* ------------------------------------------------------------------

.subckt prim_mim_cz TOP BOT
XC1   TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
XC2   TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
.ends prim_mim_cz
