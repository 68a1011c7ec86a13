* ------------------------------------------------------------------
* pair_tail_standin.spice  pairs whose source follows input A
* ------------------------------------------------------------------
* S sits 1.11 V above GA in the ZCD stand-in and 0.79 V above it in the
* quantizer stand-in. At VDD 1.8 V the drop is 0.49 V for the ZCD at
* 0.2 V, and 0.71 V, 0.51 V and 0.31 V for the quantizer at 0.3 V,
* 0.5 V and 0.7 V.
.subckt prim_cc_zcd GA GB DA DB S VSS
ES S SK GA VSS 1
VK SK VSS 1.11
.ends prim_cc_zcd

.subckt prim_cc_quant GA GB DA DB S VSS
ES S SK GA VSS 1
VK SK VSS 0.79
.ends prim_cc_quant
