* ------------------------------------------------------------------
* prim_res_rf.spice  R_f as four R_d units in series
* ------------------------------------------------------------------

.subckt prim_res_rf R0 R1 VSS
XR1  R0  N1  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=3.505
XR2  N1  N2  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=3.505
XR3  N2  N3  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=3.505
XR4  N3  R1  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=3.505
.ends prim_res_rf
