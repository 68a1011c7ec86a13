# ------------------------------------------------------------------
# prim_cm_sink.tcl  NMOS cascode mirror, IBIAS input point
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

layout_begin prim_cm_sink

set mirror [cascode_mirror_draw sink 0 0 \
    -type      nfet \
    -w         2 \
    -l         1 \
    -fingers   2 \
    -ratio     2 \
    -ref_units 1 \
    -cascode_w 2 \
    -cascode_l 1]

# ports
draw::port [dict get $mirror in]   IN
draw::port [dict get $mirror out]  OUT
draw::port [dict get $mirror vcas] VCAS
draw::port [dict get $mirror vss]  VSS

layout_finish prim_cm_sink
