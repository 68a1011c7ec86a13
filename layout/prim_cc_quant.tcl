# ------------------------------------------------------------------
# prim_cc_quant.tcl  quantizer input pair in a p+ ring
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

layout_begin prim_cc_quant

# 8 fingers of 3 um by 0.5 um a device, 12 um2 of gate each
set pair [cc_pair_draw cc_quant 0 0 -type pfet -pattern abba -fingers 8 \
    -w 3.0 -l 0.5 -body source]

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

layout_finish prim_cc_quant
