# ------------------------------------------------------------------
# prim_mim_alt.tcl  2 x 3 MiM units split between two nets
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

set name prim_mim_alt
layout_begin $name

mim_array 0 0 \
    -w      4.0 \
    -l      4.0 \
    -rows   2 \
    -cols   3 \
    -map    {{TOPA TOPA TOPB} {TOPA TOPB TOPB}} \
    -labels {TOPA TOPA TOPB TOPB bottom BOT}

layout_finish $name
