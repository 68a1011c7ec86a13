# ------------------------------------------------------------------
# prim_sw_s1.tcl  S1 charge switch of rc_core
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

switch_cell prim_sw_s1 s1_w_um s1_fingers
