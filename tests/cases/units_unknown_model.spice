* ------------------------------------------------------------------
* units_unknown_model.spice  rc_core with S4 a MOSFET of no model
* ------------------------------------------------------------------

.subckt rc_core VREF1 CLK1 CLK1B CLK2 X Z VSS
XC1   X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42 m=16
XR1   X     Y     VSS   sky130_fd_pr__res_xhigh_po_1p41 l=4.885
XS1a  VREF1 CLK1  X     VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 m=4
XS1D  X     CLK1B X     VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 m=4
XS2   Y     CLK2  VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=10
XS3   X     CLK2  Z     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
MS4   Z     CLK1  VSS   VSS nokit_nmos w=1u l=0.15u
.ends rc_core
