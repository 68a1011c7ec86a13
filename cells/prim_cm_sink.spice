* ------------------------------------------------------------------
* prim_cm_sink.spice  NMOS cascode mirror, ratio 2
* ------------------------------------------------------------------

.subckt prim_cm_sink IN OUT VCAS VSS

* reference mirror
XMR1  ref_x  IN    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1
XMR2  ref_x  IN    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1

* reference cascode
XCR1  IN     VCAS  ref_x VSS  sky130_fd_pr__nfet_01v8 w=2 l=1
XCR2  IN     VCAS  ref_x VSS  sky130_fd_pr__nfet_01v8 w=2 l=1

* output mirror
XMO1  out_x  IN    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1
XMO2  out_x  IN    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1
XMO3  out_x  IN    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1
XMO4  out_x  IN    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1

* output cascode
XCO1  OUT    VCAS  out_x VSS  sky130_fd_pr__nfet_01v8 w=2 l=1
XCO2  OUT    VCAS  out_x VSS  sky130_fd_pr__nfet_01v8 w=2 l=1
XCO3  OUT    VCAS  out_x VSS  sky130_fd_pr__nfet_01v8 w=2 l=1
XCO4  OUT    VCAS  out_x VSS  sky130_fd_pr__nfet_01v8 w=2 l=1
.ends prim_cm_sink
