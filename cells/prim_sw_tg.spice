* ------------------------------------------------------------------
* prim_sw_tg.spice  full transmission gate
* ------------------------------------------------------------------

.subckt prim_sw_tg A B GN GP VDD VSS

* NMOS
XMN1 A GN B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMN2 A GN B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15

* PMOS
XMP1 A GP B VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMP2 A GP B VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends prim_sw_tg
