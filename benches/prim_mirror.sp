prim_mirror current ratio and output resistance of the cascode mirrors

* ------------------------------------------------------------------
* prim_mirror.sp  ratio error and output resistance, cascode mirrors
* ------------------------------------------------------------------

.param supply   = {vdd}
.param iref     = 10u
.param headroom = 0.5
.param step     = 0.01
.param vcas_gap = 0.25

* VCAS follows the input node by vcas_gap, as a replica bias would, because
* the cascode threshold moves too far between ss and ff for one fixed VCAS.
* The gap holds the mirror devices just above saturation at every corner.

VDD     vdd       0  {supply}

* ZCD tail, PMOS, ratio 5, output at VDD - headroom and one step lower
ITA     ta_in     0  {iref}
ETA     ta_vcas   ta_gap  ta_in  0  1
VTAGAP  ta_gap    0  {-vcas_gap}
VTAOUT  ta_out    0  {supply - headroom}
XTA     ta_in     ta_out  ta_vcas  vdd  prim_cm_tail

ITB     tb_in     0  {iref}
ETB     tb_vcas   tb_gap  tb_in  0  1
VTBGAP  tb_gap    0  {-vcas_gap}
VTBOUT  tb_out    0  {supply - headroom - step}
XTB     tb_in     tb_out  tb_vcas  vdd  prim_cm_tail

* IBIAS sink, NMOS, ratio 2, output at headroom and one step higher
ISA     0         sa_in  {iref}
ESA     sa_vcas   sa_gap  sa_in  0  1
VSAGAP  sa_gap    0  {vcas_gap}
VSAOUT  sa_out    0  {headroom}
XSA     sa_in     sa_out  sa_vcas  0  prim_cm_sink

ISB     0         sb_in  {iref}
ESB     sb_vcas   sb_gap  sb_in  0  1
VSBGAP  sb_gap    0  {vcas_gap}
VSBOUT  sb_out    0  {headroom + step}
XSB     sb_in     sb_out  sb_vcas  0  prim_cm_sink

.option num_threads=1
.control
set num_threads=1
op
let tail_out   = i(VTAOUT)
let tail_step  = i(VTBOUT)
let sink_out   = -i(VSAOUT)
let sink_step  = -i(VSBOUT)
let tail_error = 100 * (tail_out / (5 * 10e-6) - 1)
let sink_error = 100 * (sink_out / (2 * 10e-6) - 1)
let tail_rout  = 0.01 / (tail_step - tail_out) / 1e6
let sink_rout  = 0.01 / (sink_step - sink_out) / 1e6
let tail_vin   = v(vdd) - v(ta_in)
let sink_vin   = v(sa_in)
echo "tail_ratio_error_pct = $&tail_error"
echo "tail_rout_mohm = $&tail_rout"
echo "tail_input_v = $&tail_vin"
echo "sink_ratio_error_pct = $&sink_error"
echo "sink_rout_mohm = $&sink_rout"
echo "sink_input_v = $&sink_vin"
.endc
.end
