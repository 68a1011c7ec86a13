* ------------------------------------------------------------------
* prim_mim_alt.spice  six 4 um MiM units on two top plates
* ------------------------------------------------------------------

.subckt prim_mim_alt TOPA TOPB BOT
XC1  TOPA  BOT  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC2  TOPA  BOT  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC3  TOPA  BOT  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC4  TOPB  BOT  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC5  TOPB  BOT  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC6  TOPB  BOT  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends prim_mim_alt
