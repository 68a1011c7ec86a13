* zcd_delay.sp  zcd step and ramp delay behind the rc_core

* ------------------------------------------------------------------
* supplies and clocks, as zcd::sources in zcd_stimulus.tcl
* ------------------------------------------------------------------

VDD   vdd   0 {vdd}
VR1   vref1 0 0.4
VR2   vref2 0 0.2
IB    vdd   ibias 10u
V1    clk1  0 PULSE(0 {vdd} 0.15n 0.05n 0.05n 1.75n 10n)
V1B   clk1b 0 PULSE({vdd} 0 0.15n 0.05n 0.05n 1.75n 10n)
V2    clk2  0 PULSE({vdd} 0 0n 0.05n 0.05n 2.05n 10n)
VS    store 0 PULSE(0 {vdd} 0.3n 0.05n 0.05n 1.1n 10n)

* ------------------------------------------------------------------
* rc_core into the zcd
* ------------------------------------------------------------------

XRC   vref1 clk1 clk1b clk2 x z 0 rc_core
XZCD  z vref2 clk1 clk2 store ibias vc vdd 0 zcd
CVC   vc 0 5f

* Tail replicas copy the gate and drain of each tail through VCVSs, so
* their saturation voltage can be read with renumbered extracted devices.
EG1   g1 0 xzcd.nb 0 1
ED1   d1 0 xzcd.t1 0 1
XTR1  d1 g1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
ED2   d2 0 xzcd.t2 0 1
XTR2  d2 g1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
ED3   d3 0 xzcd.t3 0 1
XTR3  d3 g1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5

.option method=gear
.save v(z) v(vc) v(ibias) v(d1) v(d2) v(d3) i(vdd) i(vr2)
.save @m.xtr1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xtr2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xtr3.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 30n
meas tran idd avg i(vdd) from=20n to=30n
meas tran ivref2 avg i(vr2) from=20n to=30n
let current_ua = -1e6 * idd
let vref2_current_ua = -1e6 * ivref2
print current_ua vref2_current_ua
let margin1 = v(d1) - @m.xtr1.msky130_fd_pr__nfet_01v8[vdsat]
let margin2 = v(d2) - @m.xtr2.msky130_fd_pr__nfet_01v8[vdsat]
let margin3 = v(d3) - @m.xtr3.msky130_fd_pr__nfet_01v8[vdsat]
wrdata zcd_wave.txt v(z) v(vc) v(ibias) margin1 margin2 margin3
.endc
.end
