* ------------------------------------------------------------------
* prim_dly_rd.spice  delay cell with one R_d and one C_d unit
* ------------------------------------------------------------------

.subckt prim_dly_rd IN OUT VDD VSS

* inverter
XMN  D    IN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP  D    IN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15

* load
XR1  D    OUT  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=3.505
XC1  OUT  VSS  sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
.ends prim_dly_rd
