* ------------------------------------------------------------------
* delay_garbled.spice  delay cells cut off inside the first subcircuit
* ------------------------------------------------------------------
.subckt prim_dly_rd IN OUT VDD VSS
XMN  D    IN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP  D    IN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=
