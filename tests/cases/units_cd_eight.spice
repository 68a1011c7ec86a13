* ------------------------------------------------------------------
* units_cd_eight.spice  rc_core with 8 of its 16 C_d units drawn
* ------------------------------------------------------------------

.subckt rc_core VREF1 CLK1 CLK1B CLK2 X Z VSS

* C_d array, half drawn
XC1   X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC2   X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC3   X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC4   X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC5   X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC6   X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC7   X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC8   X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42

* R_d
XR1   X     Y     VSS   sky130_fd_pr__res_xhigh_po_1p41 l=4.885

* S1 charge switch and its dummy
XS1a  VREF1 CLK1  X     VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 m=4
XS1D  X     CLK1B X     VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 m=4

* S2, S3 and S4
XS2   Y     CLK2  VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=10
XS3   X     CLK2  Z     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XS4   Z     CLK1  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15

.ends rc_core
