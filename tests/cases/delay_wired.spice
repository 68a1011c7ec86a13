* ------------------------------------------------------------------
* delay_wired.spice  prim_dly_rd with drawn wiring, flat form
* ------------------------------------------------------------------
* Hand-written in the flat form of signoff extract. The junction areas
* and the wiring capacitors are those that
*   signoff extract signoff/primitives.toml prim_dly_rd
* gave for the first drawn cell, rounded. The shorted dummies are left out.
.subckt prim_dly_rd IN OUT VDD VSS
X1 d IN VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X7 OUT d VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.51
X10 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=5.42 w=5.42
X11 d IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
Cw0 IN VDD 0.539f
Cw1 IN VSS 0.688f
Cw2 IN d 0.306f
Cw3 OUT VSS 5.451f
Cw4 OUT d 0.035f
Cw5 VDD VSS 2.713f
Cw6 VDD d 1.708f
Cw7 VSS d 3.244f
.ends prim_dly_rd
