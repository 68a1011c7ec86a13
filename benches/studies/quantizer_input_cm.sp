* quantizer_input_cm.sp  NMOS and PMOS pair current at VCM 0.5 V

* ------------------------------------------------------------------
* Gate at the integrator common mode of 0.5 V, source at 0 V, so the
* NMOS sees its largest possible gate drive. The PMOS at L 0.35 um
* is biased at the same gate-source magnitude for its threshold.
* ------------------------------------------------------------------

.lib {library} {corner}
.option num_threads=1
.temp {temp}

Vg   g  0 0.5
Vd   d  0 0.5
XM1  d  g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Vgp  gp 0 -0.5
Vdp  dp 0 -0.5
XM3  dp gp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=0.35

.control
set num_threads=1
op
let nmos_na = 1e9 * @m.xm1.msky130_fd_pr__nfet_01v8[id]
let nmos_vth = @m.xm1.msky130_fd_pr__nfet_01v8[vth]
let pmos_vth = @m.xm3.msky130_fd_pr__pfet_01v8[vth]
echo "nmos_id_na = $&nmos_na"
echo "nmos_vth_v = $&nmos_vth"
echo "pmos_vth_v = $&pmos_vth"
.endc
.end
