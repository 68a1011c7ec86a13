# ------------------------------------------------------------------
# prim_mim_cz.tcl  C_z array of rc_core, exit at the top
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

set name prim_mim_cz
layout_begin $name

mim_array 0 0 \
    -w      [dict get $sizing_params cz_unit_w_um] \
    -l      [dict get $sizing_params cz_unit_l_um] \
    -rows   [dict get $sizing_params cz_rows] \
    -cols   [dict get $sizing_params cz_cols] \
    -exit   top \
    -map    [lrepeat [dict get $sizing_params cz_rows] \
                [lrepeat [dict get $sizing_params cz_cols] TOP]] \
    -labels {TOP TOP bottom BOT}

layout_finish $name
