# ------------------------------------------------------------------
# prim_res_rf.tcl  R_f as four R_d units in series
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

set name prim_res_rf
layout_begin $name

resistor_array 0 0 \
    -w       [dict get $sizing_params rd_unit_w_um] \
    -l       [dict get $sizing_params rd_unit_l_um] \
    -units   [dict get $sizing_params rf_units] \
    -connect series \
    -dummies 1 \
    -labels  {r0 R0 r1 R1 substrate VSS}

layout_finish $name
