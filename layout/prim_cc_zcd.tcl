# ------------------------------------------------------------------
# prim_cc_zcd.tcl  ZCD input pair in a p+ ring
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

layout_begin prim_cc_zcd

set fingers 4
set width   [dict get $sizing_params zcd_pair_w_um]
set length  [dict get $sizing_params zcd_pair_l_um]
set pair [cc_pair_draw cc_zcd 0 0 -type pfet -pattern abba -fingers $fingers \
    -w [expr {$width / $fingers}] -l $length -body source]

# ring to VSS, clear of the n-well
lassign [dict get $pair bbox] x1 y1 x2 y2
set clearance 0.5
set ring [guard_ring_draw [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] \
    [expr {$x2 + $clearance}] [expr {$y2 + $clearance}] -type p]

# ports
draw::port [dict get $pair ga]     GA
draw::port [dict get $pair gb]     GB
draw::port [dict get $pair da]     DA
draw::port [dict get $pair db]     DB
draw::port [dict get $pair s]      S
draw::port [dict get $ring bottom] VSS

layout_finish prim_cc_zcd
