* zcd_pair_offset.sp  ZCD input pair offset at the sizing pair

* ------------------------------------------------------------------
* Each device carries 25 uA as a diode, so the difference of the two
* gate voltages is the input-referred offset.
* ------------------------------------------------------------------

.lib {library} tt_mm
.option seed={seed} num_threads=1
.temp 27

Vdd  vdd 0 1.8
Vtop vdd w 0
I1   s1  0 25u
I2   s2  0 25u
XM1  s1 s1 w w sky130_fd_pr__pfet_01v8 w={pair_w} l={pair_l}
XM2  s2 s2 w w sky130_fd_pr__pfet_01v8 w={pair_w} l={pair_l}

.control
set num_threads=1
op
let offset_mv = 1000 * (v(s1) - v(s2))
echo "offset_mv = $&offset_mv"
.endc
.end
