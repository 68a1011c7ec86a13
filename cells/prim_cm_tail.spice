* ------------------------------------------------------------------
* prim_cm_tail.spice  PMOS cascode mirror, ratio 5
* ------------------------------------------------------------------

.subckt prim_cm_tail IN OUT VCAS VDD

* reference mirror
XMR1  ref_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMR2  ref_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMR3  ref_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMR4  ref_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1

* reference cascode
XCR1  IN     VCAS  ref_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCR2  IN     VCAS  ref_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCR3  IN     VCAS  ref_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCR4  IN     VCAS  ref_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1

* output mirror
XMO1  out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO2  out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO3  out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO4  out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO5  out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO6  out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO7  out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO8  out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO9  out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO10 out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO11 out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO12 out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO13 out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO14 out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO15 out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO16 out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO17 out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO18 out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO19 out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMO20 out_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1

* output cascode
XCO1  OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO2  OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO3  OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO4  OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO5  OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO6  OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO7  OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO8  OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO9  OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO10 OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO11 OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO12 OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO13 OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO14 OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO15 OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO16 OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO17 OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO18 OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO19 OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XCO20 OUT    VCAS  out_x VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
.ends prim_cm_tail
