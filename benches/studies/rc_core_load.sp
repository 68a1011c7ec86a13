* rc_core_load.sp  device capacitance on node X in phase II

* ------------------------------------------------------------------
* The switch devices of rc_core come without C_d and R_d. X is split
* into one net per device group, each driven by its own source at
* the same bias, and S4 reaches Z through a zero-volt source.
* ------------------------------------------------------------------

.lib {library} tt
.option num_threads=1
.temp 27

VREF1  vref1 0 {vref1}
VCLK1  clk1  0 0
VCLK1B clk1b 0 {vdd}
VCLK2  clk2  0 {vdd}

{devices}

.control
set num_threads=1
ac lin 1 {frequency} {frequency}
{measures}
.endc
.end
