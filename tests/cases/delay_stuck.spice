* ------------------------------------------------------------------
* delay_stuck.spice  delay cells whose output never leaves VSS
* ------------------------------------------------------------------
* OUT is held at VSS by a 1 ohm resistor, so the detector never
* switches and the bench has no crossing to measure.
.subckt prim_dly_rd IN OUT VDD VSS
XMN  D    IN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP  D    IN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15
XR1  D    VSS  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=3.505
XC1  OUT  VSS  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
R1   OUT  VSS  1
.ends prim_dly_rd

.subckt prim_dly_alt IN OUT VDD VSS
XMN  D    IN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP  D    IN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15
XR1  D    VSS  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=3.505
XC1  OUT  VSS  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
R1   OUT  VSS  1
.ends prim_dly_alt
