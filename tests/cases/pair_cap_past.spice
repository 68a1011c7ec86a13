* ------------------------------------------------------------------
* pair_cap_past.spice  drain loads on both sides of the balance rows
* ------------------------------------------------------------------
* The ZCD stand-in has DA 3.0929 fF against DB 3.0000 fF (+3.05 %) and
* DA to GA 0.2954 fF against DB to GB 0.3046 fF (-3.07 %), both just
* past the rows. The quantizer stand-in has DA 10.0000 fF against DB
* 10.2994 fF (-2.95 %) and 1.0148 fF against 0.9852 fF (+2.96 %), both
* just inside. RDC gives the tail of the bench a path to VSS.
.subckt prim_cc_zcd GA GB DA DB S VSS
RDC S VSS 10k
Cw0 DA DB 0.2f
Cw1 DA GA 0.2954f
Cw2 DB GB 0.3046f
Cw3 DA S 2.5975f
Cw4 DB S 2.4954f
Cw5 GA GB 1f
.ends prim_cc_zcd

.subckt prim_cc_quant GA GB DA DB S VSS
RDC S VSS 10k
Cw0 DA DB 0.4f
Cw1 DA GA 1.0148f
Cw2 DB GB 0.9852f
Cw3 DA S 8.5852f
Cw4 DB S 8.9142f
Cw5 GA GB 1f
.ends prim_cc_quant
