# ------------------------------------------------------------------
# guard_ring.test  plan of the guard ring primitive
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib rules_sky130.tcl]
source [file join $root lib draw.tcl]
source [file join $root lib guard_ring.tcl]

proc plan {args} {
    set options [dict merge [dict create type p width 0.40 well ring] $args]
    return [guard_ring::plan 0 0 6 4 $options]
}

proc layers {plan} {
    set counts [dict create]
    foreach rect [dict get $plan rects] {
        dict incr counts [lindex $rect 0]
    }
    return [lsort -stride 2 [dict get $counts]]
}

# Area of the union of axis-aligned rectangles on a 5 nm grid
proc covered {rects box} {
    lassign $box x1 y1 x2 y2
    set inside 0
    set total 0
    for {set x [expr {$x1 + 0.0025}]} {$x < $x2} {set x [expr {$x + 0.01}]} {
        for {set y [expr {$y1 + 0.0025}]} {$y < $y2} {set y [expr {$y + 0.01}]} {
            incr total
            foreach rect $rects {
                lassign $rect rx1 ry1 rx2 ry2
                if {$x > $rx1 && $x < $rx2 && $y > $ry1 && $y < $ry2} {
                    incr inside
                    break
                }
            }
        }
    }
    return [expr {$inside == $total}]
}

proc layer_rects {plan layer} {
    set rects {}
    foreach rect [dict get $plan rects] {
        if {[lindex $rect 0] eq $layer} {
            lappend rects [lrange $rect 1 end]
        }
    }
    return $rects
}

# ------------------------------------------------------------------
# shapes
# ------------------------------------------------------------------

test guard-ring-p-layers {a p ring has four bands on tap, li1 and met1 and a contact strip on every side} -body {
    layers [plan]
} -result {locali 4 mcon 4 metal1 4 psubdiff 4 psubdiffcont 4}

test guard-ring-n-layers {an n ring adds four well bands around its opening} -body {
    layers [plan type n width 0.6]
} -result {locali 4 mcon 4 metal1 4 nsubdiff 4 nsubdiffcont 4 nwell 4}

test guard-ring-n-fill {a filled n ring has one well over the whole box} -body {
    layers [plan type n width 0.6 well fill]
} -result {locali 4 mcon 4 metal1 4 nsubdiff 4 nsubdiffcont 4 nwell 1}

# The bands must cover the ring without a gap on every layer, corners too.
test guard-ring-closed {tap, li1 and met1 bands cover the whole ring} -body {
    set plan [plan]
    set result {}
    foreach layer {psubdiff locali metal1} {
        set rects [layer_rects $plan $layer]
        lappend result [covered $rects {-0.40 -0.40 6.40 0}] [covered $rects {-0.40 4 6.40 4.40}] \
            [covered $rects {-0.40 -0.40 0 4.40}] [covered $rects {6 -0.40 6.40 4.40}]
    }
    lsort -unique $result
} -result 1

test guard-ring-inner-edge {the ring's inner edge is the box and its outer edge one width out} -body {
    dict get [plan] ring
} -result {-0.4 -0.4 6.4 4.4}

test guard-ring-contacts-inside {every contact strip lies inside its band} -body {
    set plan [plan]
    set result {}
    foreach strip [layer_rects $plan psubdiffcont] band [dict values [dict get $plan sides]] {
        lassign $strip sx1 sy1 sx2 sy2
        lassign $band bx1 by1 bx2 by2
        lappend result [expr {$sx1 >= $bx1 && $sy1 >= $by1 && $sx2 <= $bx2 && $sy2 <= $by2}]
    }
    set result
} -result {1 1 1 1}

test guard-ring-narrow-well {a narrow n ring gets a well band of at least nwell.width} -body {
    set plan [plan type n width 0.30]
    set widths {}
    foreach rect [layer_rects $plan nwell] {
        lassign $rect x1 y1 x2 y2
        lappend widths [expr {min($x2 - $x1, $y2 - $y1) >= [draw::rule nwell.width] - 1e-9}]
    }
    set widths
} -result {1 1 1 1}

# ------------------------------------------------------------------
# parameter checks
# ------------------------------------------------------------------

test guard-ring-width-at-minimum {the minimum width is accepted} -body {
    dict get [plan width 0.29] ring
} -result {-0.29 -0.29 6.29 4.29}

test guard-ring-width-past {a width one grid step under the minimum fails} -body {
    plan width 0.285
} -returnCodes error -result {guard_ring: width '0.285' is under 0.29 um}

test guard-ring-width-garbled {a width that is no number fails} -body {
    plan width wide
} -returnCodes error -result {guard_ring: width 'wide' is under 0.29 um}

test guard-ring-type {an unknown ring type fails} -body {
    plan type x
} -returnCodes error -result {guard_ring: type is p or n, not 'x'}

test guard-ring-box-small {a box too short for a contact strip fails} -body {
    guard_ring::plan 0 0 0.78 4 [dict create type p width 0.40 well ring]
} -returnCodes error -result {guard_ring: box 0 0 0.78 4 is smaller than 0.79 um on a side}

test guard-ring-box-garbled {a box corner that is no number fails} -body {
    guard_ring::plan 0 0 six 4 [dict create type p width 0.40 well ring]
} -returnCodes error -result {guard_ring: box corner 'six' is not a number}

test guard-ring-well-opening {an n ring too small for a well opening asks for a filled well} -body {
    guard_ring::plan 0 0 1.5 4 [dict create type n width 0.6 well ring]
} -returnCodes error -result {guard_ring: the well opening of box 0 0 1.5 4 is under nwell.space, use -well fill}

cleanupTests
