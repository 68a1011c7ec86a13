# ------------------------------------------------------------------
# prim_cm_tail.tcl  PMOS cascode mirror, ZCD tail point
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

layout_begin prim_cm_tail

set mirror [cascode_mirror_draw tail 0 0 \
    -type      pfet \
    -w         4 \
    -l         1 \
    -fingers   2 \
    -ratio     5 \
    -ref_units 2 \
    -cascode_w 4 \
    -cascode_l 1]

# ports
draw::port [dict get $mirror in]   IN
draw::port [dict get $mirror out]  OUT
draw::port [dict get $mirror vcas] VCAS
draw::port [dict get $mirror vdd]  VDD

layout_finish prim_cm_tail
