# ------------------------------------------------------------------
# prim_res_rd.tcl  one R_d unit with a shorted dummy each side
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

set name prim_res_rd
layout_begin $name

resistor_array 0 0 \
    -w       [dict get $sizing_params rd_unit_w_um] \
    -l       [dict get $sizing_params rd_unit_l_um] \
    -units   1 \
    -dummies 1 \
    -labels  {r0 R0 r1 R1 substrate VSS}

layout_finish $name
