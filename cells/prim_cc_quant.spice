* ------------------------------------------------------------------
* prim_cc_quant.spice  quantizer input pair, ABBA, n-well on S
* ------------------------------------------------------------------

.subckt prim_cc_quant GA GB DA DB S VSS

* device A
XA1 DA GA S S sky130_fd_pr__pfet_01v8 w=3 l=0.5
XA2 DA GA S S sky130_fd_pr__pfet_01v8 w=3 l=0.5
XA3 DA GA S S sky130_fd_pr__pfet_01v8 w=3 l=0.5
XA4 DA GA S S sky130_fd_pr__pfet_01v8 w=3 l=0.5
XA5 DA GA S S sky130_fd_pr__pfet_01v8 w=3 l=0.5
XA6 DA GA S S sky130_fd_pr__pfet_01v8 w=3 l=0.5
XA7 DA GA S S sky130_fd_pr__pfet_01v8 w=3 l=0.5
XA8 DA GA S S sky130_fd_pr__pfet_01v8 w=3 l=0.5

* device B
XB1 DB GB S S sky130_fd_pr__pfet_01v8 w=3 l=0.5
XB2 DB GB S S sky130_fd_pr__pfet_01v8 w=3 l=0.5
XB3 DB GB S S sky130_fd_pr__pfet_01v8 w=3 l=0.5
XB4 DB GB S S sky130_fd_pr__pfet_01v8 w=3 l=0.5
XB5 DB GB S S sky130_fd_pr__pfet_01v8 w=3 l=0.5
XB6 DB GB S S sky130_fd_pr__pfet_01v8 w=3 l=0.5
XB7 DB GB S S sky130_fd_pr__pfet_01v8 w=3 l=0.5
XB8 DB GB S S sky130_fd_pr__pfet_01v8 w=3 l=0.5
.ends prim_cc_quant
