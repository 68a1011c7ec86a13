prim_switch on-resistance of the switch primitives

* ------------------------------------------------------------------
* prim_switch.sp  on-resistance of the switch primitives
* ------------------------------------------------------------------

.param supply = {vdd}
.param step   = 0.01

* S2 with its grounded side at 0 V
VS2A  s2a   0  {step}
VS2G  s2g   0  {supply}
XS2   s2a   0  s2g  0  prim_sw_s2

* S1 at VREF1
VS1A  s1a   0  {0.4 + step / 2}
VS1B  s1b   0  {0.4 - step / 2}
XS1   s1a   s1b  s2g  0  prim_sw_s1

* TG centred on VDD/2
VDD   vdd   0  {supply}
VTGA  tga   0  {supply / 2 + step / 2}
VTGB  tgb   0  {supply / 2 - step / 2}
XTG   tga   tgb  vdd  0  vdd  0  prim_sw_tg

.option num_threads=1
.control
op
let s2_ron = 0.01 / (-i(VS2A))
let s1_ron = 0.01 / (-i(VS1A))
let tg_ron = 0.01 / (-i(VTGA))
echo "s2_ron_ohm = $&s2_ron"
echo "s1_ron_ohm = $&s1_ron"
echo "tg_ron_ohm = $&tg_ron"
.endc
.end
