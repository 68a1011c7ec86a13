* rc_core_injection.sp  step on X from the clk1 and clk1b falling edges

* ------------------------------------------------------------------
* The dummy gate net is clk1b, or ground for the run that holds the
* dummy off. X is read at the start of each edge, so the step holds
* the charge of both falling edges and nothing of S3.
* ------------------------------------------------------------------

.lib {library} tt
.include {netlist}
.option num_threads=1
.temp 27

{instance}
VREF1 vref1 0 {vref1}
V1    clk1  0 PWL(0 0 {clk1_rise}n 0 {clk1_high}n {vdd} {clk1_fall}n {vdd} {clk1_low}n 0)
V1B   clk1b 0 PWL(0 {vdd} {clk1_rise}n {vdd} {clk1_high}n 0 {clk1_fall}n 0 {clk1_low}n {vdd})
V2    clk2  0 PWL(0 0 {clk2_rise}n 0 {clk2_high}n {vdd})
.ic v(x)={x_start} v(z)=0
.tran 1p {stop}n 0 1p

.control
set num_threads=1
run
meas tran x_fall find v(x) at={clk1_fall}n
meas tran x_held find v(x) at={clk2_rise}n
let step_mv = 1000 * (x_held - x_fall)
let share_pct = 100 * (x_held - x_fall) / (x_fall * ln({vref1} / {vref2}))
echo "x_before_v = $&x_fall"
echo "step_mv = $&step_mv"
echo "share_pct = $&share_pct"
.endc
.end
