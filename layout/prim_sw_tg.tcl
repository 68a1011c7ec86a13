# ------------------------------------------------------------------
# prim_sw_tg.tcl  full transmission gate primitive
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

layout_begin prim_sw_tg

set length [dict get $sizing_params switch_l_um]
set switch [switch_draw tg 0 0 \
    -nmos [list w 2 l $length nf 2] \
    -pmos [list w 4 l $length nf 2]]

# ports
draw::port [dict get $switch a]      A
draw::port [dict get $switch b]      B
draw::port [dict get $switch gate_n] GN
draw::port [dict get $switch gate_p] GP
draw::port [dict get $switch vdd]    VDD
draw::port [dict get $switch vss]    VSS

layout_finish prim_sw_tg
