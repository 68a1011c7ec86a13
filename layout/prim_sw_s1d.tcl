# ------------------------------------------------------------------
# prim_sw_s1d.tcl  S1D dummy switch of rc_core
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

switch_cell prim_sw_s1d s1d_w_um s1d_fingers
