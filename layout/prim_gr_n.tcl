# ------------------------------------------------------------------
# prim_gr_n.tcl  n+ guard ring around a PMOS switch
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

layout_begin prim_gr_n

# The ring's well is filled, so the switch's own n-well joins it and the
# ring also ties the body.
set length [dict get $sizing_params switch_l_um]
set switch [switch_draw gr 0 0 -pmos [list w 2 l $length nf 2]]
lassign [dict get $switch bbox] x1 y1 x2 y2
set clearance 0.6
set ring [guard_ring_draw [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] \
    [expr {$x2 + $clearance}] [expr {$y2 + $clearance}] -type n -width 0.6 -well fill]

# ports
draw::port [dict get $switch a]      A
draw::port [dict get $switch b]      B
draw::port [dict get $switch gate_p] G
draw::port [dict get $ring bottom]   VDD

layout_finish prim_gr_n
