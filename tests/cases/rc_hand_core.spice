* ------------------------------------------------------------------
* rc_hand_core.spice  rc_core with ideal switches and a known C_z
* ------------------------------------------------------------------

* The switches are resistors of 10 ohm or 1 mohm when their clock is
* above 0.9 V and 1 Tohm below, so they inject no charge and the width
* of Z follows from charge sharing and one time constant.

.subckt rc_core VREF1 CLK1 CLK1B CLK2 X Z VSS

* C_d array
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

* R_d
XR1   X     Y     VSS   sky130_fd_pr__res_xhigh_po_1p41 l=4.885

* switches
RS1   VREF1 X     r={v(CLK1)>0.9?10:1e12}
RS2   Y     VSS   r={v(CLK2)>0.9?1e-3:1e12}
RS3   X     Z     r={v(CLK2)>0.9?1e-3:1e12}
RS4   Z     VSS   r={v(CLK1)>0.9?1e-3:1e12}

* C_z
CZ    Z     VSS   200f

.ends rc_core
