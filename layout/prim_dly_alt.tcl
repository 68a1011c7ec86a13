# ------------------------------------------------------------------
# prim_dly_alt.tcl  delay cell with two R_d and two C_d units
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

set name prim_dly_alt
layout_begin $name

set cell [delay_cell_draw dly 0 0 -r_units 2 -c_units 2]

# ports
draw::port [dict get $cell in]  IN
draw::port [dict get $cell out] OUT
draw::port [dict get $cell vdd] VDD
draw::port [dict get $cell vss] VSS

layout_finish $name
