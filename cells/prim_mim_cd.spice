* ------------------------------------------------------------------
* prim_mim_cd.spice  C_d array of 16 cap_mim_m3_1 units
* ------------------------------------------------------------------

.subckt prim_mim_cd TOP BOT
XC1   TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC2   TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC3   TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC4   TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC5   TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC6   TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC7   TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC8   TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC9   TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC10  TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC11  TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC12  TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC13  TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC14  TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC15  TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC16  TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
.ends prim_mim_cd
