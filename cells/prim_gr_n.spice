* ------------------------------------------------------------------
* prim_gr_n.spice  n+ guard ring in n-well around a PMOS switch
* ------------------------------------------------------------------

.subckt prim_gr_n A B G VDD
XM1 A G B VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM2 A G B VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends prim_gr_n
