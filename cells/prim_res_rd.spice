* ------------------------------------------------------------------
* prim_res_rd.spice  one R_d unit of res_xhigh_po
* ------------------------------------------------------------------

.subckt prim_res_rd R0 R1 VSS
XR1  R0  R1  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=3.505
.ends prim_res_rd
