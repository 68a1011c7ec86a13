* ------------------------------------------------------------------
* pair_cap_no_quant.spice  the ZCD pair alone, no quantizer pair
* ------------------------------------------------------------------
.subckt prim_cc_zcd GA GB DA DB S VSS
RDC S VSS 10k
Cw0 DA GA 0.25f
Cw1 DB GB 0.25f
Cw2 DA S 2.65f
Cw3 DB S 2.65f
.ends prim_cc_zcd
