* ------------------------------------------------------------------
* rc_core.spice  RC timing core of the RCDD feedback DAC
* ------------------------------------------------------------------

.subckt rc_core VREF1 CLK1 CLK1B CLK2 X Z VSS

* C_d array, top plate on X
XC1   X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC2   X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC3   X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC4   X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC5   X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC6   X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC7   X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC8   X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC9   X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC10  X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC11  X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC12  X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC13  X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC14  X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC15  X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC16  X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42

* R_d, one unit from X to Y
XR1   X     Y     VSS   sky130_fd_pr__res_xhigh_po_1p41 l=3.505

* Junction areas are those of unshared fingers, so a schematic run
* does not understate the load on X. LVS ignores them.

* S1 charge switch, wide enough for C_d to settle to ten time constants
* in phase I at ss (row sw_s1_ron of the primitives sign-off)
XS1a  VREF1 CLK1  X     VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS1b  VREF1 CLK1  X     VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS1c  VREF1 CLK1  X     VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS1d  VREF1 CLK1  X     VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS1e  VREF1 CLK1  X     VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS1f  VREF1 CLK1  X     VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* S1D dummy on X, driven by CLK1B, two fingers of 1.6 um against the six
* of 3 um of S1 rather than half its width, because its own load on X does
* not follow the MiM corners.
* C_z cancels the rest of the injection together with that load.
XS1Da X     CLK1B X     VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XS1Db X     CLK1B X     VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* S2 at the grounded end of R_d
XS2a  Y     CLK2  VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2b  Y     CLK2  VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2c  Y     CLK2  VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2d  Y     CLK2  VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2e  Y     CLK2  VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2f  Y     CLK2  VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2g  Y     CLK2  VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2h  Y     CLK2  VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2i  Y     CLK2  VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2j  Y     CLK2  VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2k  Y     CLK2  VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2l  Y     CLK2  VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* S3 sense and S4 reset
XS3   X     CLK2  Z     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4   Z     CLK1  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* C_z, reset to VSS by S4 in phase I
XCZ1  Z     VSS   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
XCZ2  Z     VSS   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8

.ends rc_core
