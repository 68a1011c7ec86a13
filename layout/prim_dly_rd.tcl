# ------------------------------------------------------------------
# prim_dly_rd.tcl  delay cell at the sizing point, one R_d and C_d unit
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

set name prim_dly_rd
layout_begin $name

set cell [delay_cell_draw dly 0 0]

# ports
draw::port [dict get $cell in]  IN
draw::port [dict get $cell out] OUT
draw::port [dict get $cell vdd] VDD
draw::port [dict get $cell vss] VSS

layout_finish $name
