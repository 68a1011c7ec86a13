prim_delay rise, fall and mean delay of the delay cell primitives

* ------------------------------------------------------------------
* prim_delay.sp  rise, fall and mean delay of the delay cells
* ------------------------------------------------------------------

* Each edge drives its own copy of a cell, so that both start from
* their operating point and neither sees the tail of the other. The
* shaping, detecting and load inverters are those of the sizing deck.

.param supply = {vdd}

VDD    vdd    0  {supply}
VUP    up     0  PWL(0 0 0.2n 0 0.25n {supply})
VDOWN  down   0  PWL(0 {supply} 0.2n {supply} 0.25n 0)

* sizing point
XSN_rd_fall  in_rd_fall  up    0    0    sky130_fd_pr__nfet_01v8 w=2 l=0.15
XSP_rd_fall  in_rd_fall  up    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
XDUT_rd_fall in_rd_fall  x_rd_fall  vdd  0  prim_dly_rd
XTN_rd_fall  out_rd_fall x_rd_fall  0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP_rd_fall  out_rd_fall x_rd_fall  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLN_rd_fall  load_rd_fall out_rd_fall 0  0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLP_rd_fall  load_rd_fall out_rd_fall vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

XSN_rd_rise  in_rd_rise  down  0    0    sky130_fd_pr__nfet_01v8 w=2 l=0.15
XSP_rd_rise  in_rd_rise  down  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
XDUT_rd_rise in_rd_rise  x_rd_rise  vdd  0  prim_dly_rd
XTN_rd_rise  out_rd_rise x_rd_rise  0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP_rd_rise  out_rd_rise x_rd_rise  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLN_rd_rise  load_rd_rise out_rd_rise 0  0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLP_rd_rise  load_rd_rise out_rd_rise vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* second point
XSN_alt_fall  in_alt_fall  up    0    0    sky130_fd_pr__nfet_01v8 w=2 l=0.15
XSP_alt_fall  in_alt_fall  up    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
XDUT_alt_fall in_alt_fall  x_alt_fall  vdd  0  prim_dly_alt
XTN_alt_fall  out_alt_fall x_alt_fall  0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP_alt_fall  out_alt_fall x_alt_fall  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLN_alt_fall  load_alt_fall out_alt_fall 0  0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLP_alt_fall  load_alt_fall out_alt_fall vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

XSN_alt_rise  in_alt_rise  down  0    0    sky130_fd_pr__nfet_01v8 w=2 l=0.15
XSP_alt_rise  in_alt_rise  down  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
XDUT_alt_rise in_alt_rise  x_alt_rise  vdd  0  prim_dly_alt
XTN_alt_rise  out_alt_rise x_alt_rise  0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP_alt_rise  out_alt_rise x_alt_rise  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLN_alt_rise  load_alt_rise out_alt_rise 0  0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLP_alt_rise  load_alt_rise out_alt_rise vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

.control
set num_threads=1
tran 2p 10n 0 1.5p
let half = v(vdd)[0] / 2
meas tran rd_fall_s  trig v(in_rd_fall)  val=$&half fall=1 targ v(out_rd_fall)  val=$&half fall=1
meas tran rd_rise_s  trig v(in_rd_rise)  val=$&half rise=1 targ v(out_rd_rise)  val=$&half rise=1
meas tran alt_fall_s trig v(in_alt_fall) val=$&half fall=1 targ v(out_alt_fall) val=$&half fall=1
meas tran alt_rise_s trig v(in_alt_rise) val=$&half rise=1 targ v(out_alt_rise) val=$&half rise=1
let rd_fall_ps   = rd_fall_s * 1e12
let rd_rise_ps   = rd_rise_s * 1e12
let rd_delay_ps  = (rd_rise_ps + rd_fall_ps) / 2
let alt_fall_ps  = alt_fall_s * 1e12
let alt_rise_ps  = alt_rise_s * 1e12
let alt_delay_ps = (alt_rise_ps + alt_fall_ps) / 2
echo "rd_rise_ps = $&rd_rise_ps"
echo "rd_fall_ps = $&rd_fall_ps"
echo "rd_delay_ps = $&rd_delay_ps"
echo "alt_rise_ps = $&alt_rise_ps"
echo "alt_fall_ps = $&alt_fall_ps"
echo "alt_delay_ps = $&alt_delay_ps"
.endc
.end
