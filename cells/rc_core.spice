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
XR1   X     Y     VSS   sky130_fd_pr__res_xhigh_po_1p41 l=4.885

* Junction areas are those of unshared fingers, so a schematic run
* does not understate the load on X. LVS ignores them.

* S1 charge switch
XS1a  VREF1 CLK1  X     VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XS1b  VREF1 CLK1  X     VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XS1c  VREF1 CLK1  X     VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XS1d  VREF1 CLK1  X     VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* S1D dummy on X, driven by CLK1B: four fingers of 1.25 um against the
* four of 3.5 um of S1, 36 % of its width rather than half. At tt the step
* that S1 and S1D leave on X at the end of phase I is -3.130 mV, -1.13 % of
* T_d, and -10.852 mV (-3.91 %) with the dummy gate held at 0 V; in phase II
* the dummy adds 14.09 fF to X. Figures from the studies rc_core_injection
* and rc_core_load in benches/studies/, run by
* tclsh benches/studies/run_studies.tcl on 2026-12-22.
XS1Da X     CLK1B X     VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XS1Db X     CLK1B X     VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XS1Dc X     CLK1B X     VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XS1Dd X     CLK1B X     VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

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

* S3 sense and S4 reset
XS3   X     CLK2  Z     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4   Z     CLK1  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends rc_core
