# ------------------------------------------------------------------
# prim_mim_cd.tcl  C_d array of 4 x 4 MiM units with dummy ring
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

set name prim_mim_cd
layout_begin $name

mim_array 0 0 \
    -w      [dict get $sizing_params cd_unit_w_um] \
    -l      [dict get $sizing_params cd_unit_l_um] \
    -rows   [dict get $sizing_params cd_rows] \
    -cols   [dict get $sizing_params cd_cols] \
    -map    [lrepeat [dict get $sizing_params cd_rows] \
                [lrepeat [dict get $sizing_params cd_cols] TOP]] \
    -labels {TOP TOP bottom BOT}

layout_finish $name
