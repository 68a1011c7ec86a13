prim_pair_cap drain capacitance and drain-to-gate coupling of the pairs

* ------------------------------------------------------------------
* prim_pair_cap.sp  drain load balance of the common-centroid pairs
* ------------------------------------------------------------------

* Each pair is placed twice, once with 1 V of ac on DA and once on DB.
* The driven drain's capacitance is the imaginary part of its source
* current over 2 pi f, and its coupling to the gate of the same side is
* that of the gate source's current.

.param supply = {vdd}
.param drain  = 0.4
.param open   = 1e9

VDD   vdd  0  {supply}

* ZCD pair at VREF2, 25 uA a side, DA driven
IZTA  vdd   zsa   50u
RZSA  zsa   zsra  {open}
VZSA  zsra  0     0
VZAA  zgaa  0     0.2
VZBA  zgba  0     0.2
VZDAA zdaa  0     dc {drain} ac 1
VZDBA zdba  0     {drain}
XZA   zgaa  zgba  zdaa  zdba  zsa  0  prim_cc_zcd

* ZCD pair, DB driven
IZTB  vdd   zsb   50u
RZSB  zsb   zsrb  {open}
VZSB  zsrb  0     0
VZAB  zgab  0     0.2
VZBB  zgbb  0     0.2
VZDAB zdab  0     {drain}
VZDBB zdbb  0     dc {drain} ac 1
XZB   zgab  zgbb  zdab  zdbb  zsb  0  prim_cc_zcd

* quantizer pair at VCM, 50 uA a side, DA driven
IQTA  vdd   qsa   100u
RQSA  qsa   qsra  {open}
VQSA  qsra  0     0
VQAA  qgaa  0     0.5
VQBA  qgba  0     0.5
VQDAA qdaa  0     dc {drain} ac 1
VQDBA qdba  0     {drain}
XQA   qgaa  qgba  qdaa  qdba  qsa  0  prim_cc_quant

* quantizer pair, DB driven
IQTB  vdd   qsb   100u
RQSB  qsb   qsrb  {open}
VQSB  qsrb  0     0
VQAB  qgab  0     0.5
VQBB  qgbb  0     0.5
VQDAB qdab  0     {drain}
VQDBB qdbb  0     dc {drain} ac 1
XQB   qgab  qgbb  qdab  qdbb  qsb  0  prim_cc_quant

.option num_threads=1
.control
set num_threads=1

* The tails set the common sources first. Each source is then held by
* a voltage source at that level, so every port but the driven drain
* sits at a dc level with no ac on it.
op
let zsa_level = v(zsa)
let zsb_level = v(zsb)
let qsa_level = v(qsa)
let qsb_level = v(qsb)
alter VZSA dc = $&zsa_level
alter VZSB dc = $&zsb_level
alter VQSA dc = $&qsa_level
alter VQSB dc = $&qsb_level
alter RZSA = 1e-3
alter RZSB = 1e-3
alter RQSA = 1e-3
alter RQSB = 1e-3

ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6

* capacitance in fF
let zcd_da       = -1e15 * imag(i(VZDAA)) / omega
let zcd_db       = -1e15 * imag(i(VZDBB)) / omega
let zcd_da_ga    =  1e15 * imag(i(VZAA)) / omega
let zcd_db_gb    =  1e15 * imag(i(VZBB)) / omega
let quant_da     = -1e15 * imag(i(VQDAA)) / omega
let quant_db     = -1e15 * imag(i(VQDBB)) / omega
let quant_da_ga  =  1e15 * imag(i(VQAA)) / omega
let quant_db_gb  =  1e15 * imag(i(VQBB)) / omega

* differences in percent of the mean
let zcd_drain_diff    = 200 * (zcd_da - zcd_db) / (zcd_da + zcd_db)
let zcd_gate_diff     = 200 * (zcd_da_ga - zcd_db_gb) / (zcd_da_ga + zcd_db_gb)
let quant_drain_diff  = 200 * (quant_da - quant_db) / (quant_da + quant_db)
let quant_gate_diff   = 200 * (quant_da_ga - quant_db_gb) / (quant_da_ga + quant_db_gb)

echo "zcd_da_ff = $&zcd_da"
echo "zcd_db_ff = $&zcd_db"
echo "zcd_da_ga_ff = $&zcd_da_ga"
echo "zcd_db_gb_ff = $&zcd_db_gb"
echo "zcd_drain_cap_diff_pct = $&zcd_drain_diff"
echo "zcd_gate_coupling_diff_pct = $&zcd_gate_diff"
echo "quant_da_ff = $&quant_da"
echo "quant_db_ff = $&quant_db"
echo "quant_da_ga_ff = $&quant_da_ga"
echo "quant_db_gb_ff = $&quant_db_gb"
echo "quant_drain_cap_diff_pct = $&quant_drain_diff"
echo "quant_gate_coupling_diff_pct = $&quant_gate_diff"
.endc
.end
