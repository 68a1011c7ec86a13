# ------------------------------------------------------------------
# prim_sw_s2.tcl  S2 discharge switch of rc_core
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

layout_begin prim_sw_s2

set nmos [list w  [dict get $sizing_params s2_w_um] \
               l  [dict get $sizing_params switch_l_um] \
               nf [dict get $sizing_params s2_fingers]]
set switch [switch_draw s2 0 0 -nmos $nmos]

# ports
draw::port [dict get $switch a]      A
draw::port [dict get $switch b]      B
draw::port [dict get $switch gate_n] G
draw::port [dict get $switch vss]    VSS

layout_finish prim_sw_s2
