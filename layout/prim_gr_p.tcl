# ------------------------------------------------------------------
# prim_gr_p.tcl  p+ guard ring around an NMOS switch
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

layout_begin prim_gr_p

set length [dict get $sizing_params switch_l_um]
set switch [switch_draw gr 0 0 -nmos [list w 1.6 l $length nf 2]]
lassign [dict get $switch bbox] x1 y1 x2 y2
set clearance 0.5
set ring [guard_ring_draw [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] \
    [expr {$x2 + $clearance}] [expr {$y2 + $clearance}] -type p]

# ports
draw::port [dict get $switch a]      A
draw::port [dict get $switch b]      B
draw::port [dict get $switch gate_n] G
draw::port [dict get $ring bottom]   VSS

layout_finish prim_gr_p
