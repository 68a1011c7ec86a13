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
switch_label [dict get $switch a]      A
switch_label [dict get $switch b]      B
switch_label [dict get $switch gate_n] GN
switch_label [dict get $switch gate_p] GP
switch_label [dict get $switch vdd]    VDD
switch_label [dict get $switch vss]    VSS

layout_finish prim_sw_tg
