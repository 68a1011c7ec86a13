* ------------------------------------------------------------------
* prim_cc_zcd.spice  ZCD input pair, ABBA, n-well on S
* ------------------------------------------------------------------

.subckt prim_cc_zcd GA GB DA DB S VSS

* device A
XA1 DA GA S S sky130_fd_pr__pfet_01v8 w=1 l=0.18
XA2 DA GA S S sky130_fd_pr__pfet_01v8 w=1 l=0.18
XA3 DA GA S S sky130_fd_pr__pfet_01v8 w=1 l=0.18
XA4 DA GA S S sky130_fd_pr__pfet_01v8 w=1 l=0.18

* device B
XB1 DB GB S S sky130_fd_pr__pfet_01v8 w=1 l=0.18
XB2 DB GB S S sky130_fd_pr__pfet_01v8 w=1 l=0.18
XB3 DB GB S S sky130_fd_pr__pfet_01v8 w=1 l=0.18
XB4 DB GB S S sky130_fd_pr__pfet_01v8 w=1 l=0.18
.ends prim_cc_zcd
