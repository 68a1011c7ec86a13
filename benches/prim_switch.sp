prim_switch on-resistance of the switch primitives

* ------------------------------------------------------------------
* prim_switch.sp  on-resistance of prim_sw_s2 and prim_sw_tg
* ------------------------------------------------------------------

.param supply = {vdd}
.param step   = 0.01

* S2 with its grounded side at 0 V
VS2A  s2a   0  {step}
VS2G  s2g   0  {supply}
XS2   s2a   0  s2g  0  prim_sw_s2

* TG centred on VDD/2
VDD   vdd   0  {supply}
VTGA  tga   0  {supply / 2 + step / 2}
VTGB  tgb   0  {supply / 2 - step / 2}
XTG   tga   tgb  vdd  0  vdd  0  prim_sw_tg

.option num_threads=1
.control
op
let s2_ron = 0.01 / (-i(VS2A))
let tg_ron = 0.01 / (-i(VTGA))
echo "s2_ron_ohm = $&s2_ron"
echo "tg_ron_ohm = $&tg_ron"
.endc
.end
