# ------------------------------------------------------------------
# prim_sw_s2.tcl  S2 discharge switch of rc_core
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

switch_cell prim_sw_s2 s2_w_um s2_fingers
