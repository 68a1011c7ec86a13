prim_pair input-referred offset of the common-centroid pairs

* ------------------------------------------------------------------
* prim_pair.sp  input-referred offset of the common-centroid pairs
* ------------------------------------------------------------------

* Input B of each pair is driven from the difference of the two drain
* currents with a gain of 1e7 V/A, so at the operating point the drain
* currents are equal and V(B) - V(A) is the input-referred offset. The
* tail drop is VDD - V(S) at the same point, the voltage that a drawn
* tail would have to work in.

.param supply = {vdd}
.param drain  = 0.4
.param gain   = 1e7

VDD   vdd  0  {supply}

* ZCD pair at VREF2, 25 uA a side
IZT   vdd  zs   50u
VZA   zga  0    0.2
BZB   zgb  0    V = v(zga) + {gain} * (i(VZDB) - i(VZDA))
VZDA  zda  0    {drain}
VZDB  zdb  0    {drain}
XZCD  zga  zgb  zda  zdb  zs  0  prim_cc_zcd

* quantizer pair at VCM, 50 uA a side
IQT   vdd  qs   100u
VQA   qga  0    0.5
BQB   qgb  0    V = v(qga) + {gain} * (i(VQDB) - i(VQDA))
VQDA  qda  0    {drain}
VQDB  qdb  0    {drain}
XQ    qga  qgb  qda  qdb  qs  0  prim_cc_quant

* start each loop at its balance, away from the far solutions of a
* high-gain loop
.nodeset v(zgb)=0.2 v(qgb)=0.5

.control
set num_threads=1
op
let zcd_offset = 1000 * (v(zgb) - v(zga))
let quant_offset = 1000 * (v(qgb) - v(qga))
let zcd_drop = v(vdd) - v(zs)
let quant_drop = v(vdd) - v(qs)
echo "zcd_offset_mv = $&zcd_offset"
echo "quant_offset_mv = $&quant_offset"
echo "zcd_tail_drop_v = $&zcd_drop"
echo "quant_tail_drop_v = $&quant_drop"

* same sample at both ends of the input range
alter VQA dc = 0.3
op
let quant_low = 1000 * (v(qgb) - v(qga))
let quant_drop_low = v(vdd) - v(qs)
echo "quant_offset_low_mv = $&quant_low"
echo "quant_tail_drop_low_v = $&quant_drop_low"
alter VQA dc = 0.7
op
let quant_high = 1000 * (v(qgb) - v(qga))
let quant_drop_high = v(vdd) - v(qs)
echo "quant_offset_high_mv = $&quant_high"
echo "quant_tail_drop_high_v = $&quant_drop_high"
.endc
.end
