# ------------------------------------------------------------------
# resistor_array.tcl  xhigh_po resistor row with dummies and tap ring
# ------------------------------------------------------------------

namespace eval resistor_array {
    variable widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
}

# ------------------------------------------------------------------
# planning (pure Tcl)
# ------------------------------------------------------------------

proc resistor_array::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc resistor_array::model {w} {
    variable widths
    foreach {width suffix} $widths {
        if {abs($w - $width) < 1e-6} {
            return sky130_fd_pr__res_xhigh_po_$suffix
        }
    }
    error "resistor_array: w $w is not one of the xhigh_po widths {0.35 0.69 1.41 2.85 5.73}"
}

# Returns the geometry of the array as a dict. unit_height is the height of
# one generated device (both heads and the body), which the drawing step
# reads back from Magic.
proc resistor_array::plan {x y options unit_height} {
    set w        [dict get $options w]
    set units    [dict get $options units]
    set dummies  [dict get $options dummies]
    set connect  [dict get $options connect]
    set space    [dict get $options space]
    set rules    $::rules

    if {![string is integer -strict $units] || $units < 1} {
        error "resistor_array: units must be a positive integer, got '$units'"
    }
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "resistor_array: dummies must be zero or more, got '$dummies'"
    }
    if {$connect ni {series parallel}} {
        error "resistor_array: connect must be series or parallel, got '$connect'"
    }
    if {$space < [dict get $rules xhrpoly.space]} {
        error "resistor_array: space $space is below xhrpoly.space"
    }
    model $w

    set tap       [dict get $rules li1.width]
    set overhang  [dict get $rules met1.mcon_enclosure]
    set clearance [dict get $rules xhrpoly.diff_space]
    set head      [dict get $rules xhrpoly.contact_length]
    set inset     0.05
    set total     [expr {$units + 2 * $dummies}]
    set pitch     [snap [expr {$w + $space}]]

    # ring and unit origins
    set ring_x1  [snap [expr {$x + $overhang}]]
    set ring_y1  $y
    set unit_x0  [snap [expr {$ring_x1 + $tap + $clearance}]]
    set unit_y0  [snap [expr {$ring_y1 + $tap + $clearance}]]
    set ring_x2  [snap [expr {$unit_x0 + ($total - 1) * $pitch + $w + $clearance + $tap}]]
    set ring_y2  [snap [expr {$unit_y0 + $unit_height + $clearance + $tap}]]

    set rects {}
    set devices {}
    set heads {}

    # tap ring
    set sides [list \
        [list $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $tap}]] \
        [list $ring_x1 [expr {$ring_y2 - $tap}] $ring_x2 $ring_y2] \
        [list $ring_x1 $ring_y1 [expr {$ring_x1 + $tap}] $ring_y2] \
        [list [expr {$ring_x2 - $tap}] $ring_y1 $ring_x2 $ring_y2]]
    foreach layer {psubdiff locali} {
        foreach side $sides {
            lappend rects [list $layer {*}$side]
        }
    }

    # Contacts stop short of the corners, because the tap must extend past
    # a contact row by licon.7 and li1 must extend past it by li.5.
    set corner [expr {$tap + 0.31}]
    lassign [lindex $sides 0] x1 y1 x2 y2
    lappend rects [list psubdiffcont [expr {$x1 + $corner}] $y1 [expr {$x2 - $corner}] $y2]
    lassign [lindex $sides 1] x1 y1 x2 y2
    lappend rects [list psubdiffcont [expr {$x1 + $corner}] $y1 [expr {$x2 - $corner}] $y2]
    lassign [lindex $sides 2] x1 y1 x2 y2
    lappend rects [list psubdiffcont $x1 [expr {$y1 + $corner}] $x2 [expr {$y2 - $corner}]]
    lassign [lindex $sides 3] x1 y1 x2 y2
    lappend rects [list psubdiffcont $x1 [expr {$y1 + $corner}] $x2 [expr {$y2 - $corner}]]

    # ring metal on both sides
    set strip_y1 [snap [expr {$ring_y1 + $corner - 0.06}]]
    set strip_y2 [snap [expr {$ring_y2 - $corner + 0.06}]]
    set left  [list [snap [expr {$ring_x1 - $overhang}]] $strip_y1 \
                   [snap [expr {$ring_x1 + $tap + $overhang}]] $strip_y2]
    set right [list [snap [expr {$ring_x2 - $tap - $overhang}]] $strip_y1 \
                   [snap [expr {$ring_x2 + $overhang}]] $strip_y2]
    foreach strip [list $left $right] {
        lappend rects [list metal1 {*}$strip]
        lappend rects [list mcon [expr {[lindex $strip 0] + $overhang}] \
            [snap [expr {$ring_y1 + $corner}]] [expr {[lindex $strip 2] - $overhang}] \
            [snap [expr {$ring_y2 - $corner}]]]
    }

    # units and their head metal
    for {set index 0} {$index < $total} {incr index} {
        set ux [snap [expr {$unit_x0 + $index * $pitch}]]
        set role [expr {($index < $dummies || $index >= $dummies + $units) ? "dummy" : "active"}]
        lappend devices [list $role $ux $unit_y0]
        set bottom [list [snap [expr {$ux + $inset}]] [snap [expr {$unit_y0 + 0.03}]] \
                        [snap [expr {$ux + $w - $inset}]] [snap [expr {$unit_y0 + $head - 0.025}]]]
        set top    [list [lindex $bottom 0] [snap [expr {$unit_y0 + $unit_height - $head + 0.025}]] \
                        [lindex $bottom 2] [snap [expr {$unit_y0 + $unit_height - 0.03}]]]
        lappend heads [list $role $bottom $top]
    }

    # dummies shorted to the ring metal
    if {$dummies > 0} {
        set first [lindex $heads 0]
        set last  [lindex $heads [expr {$dummies - 1}]]
        lappend rects [list metal1 [lindex $left 0] [lindex $first 1 1] \
            [lindex $last 1 2] [lindex $last 2 3]]
        set first [lindex $heads [expr {$dummies + $units}]]
        set last  [lindex $heads end]
        lappend rects [list metal1 [lindex $first 1 0] [lindex $first 1 1] \
            [lindex $right 2] [lindex $last 2 3]]
    }

    # straps between active units
    set active [lrange $heads $dummies [expr {$dummies + $units - 1}]]
    if {$connect eq "series"} {
        for {set index 0} {$index < $units - 1} {incr index} {
            set side [expr {$index % 2 == 0 ? 2 : 1}]
            set here  [lindex $active $index $side]
            set there [lindex $active [expr {$index + 1}] $side]
            lappend rects [list metal1 [lindex $here 0] [lindex $here 1] \
                [lindex $there 2] [lindex $there 3]]
        }
        set r0 [lindex $active 0 1]
        set r1 [lindex $active end [expr {$units % 2 == 1 ? 2 : 1}]]
    } else {
        set first [lindex $active 0]
        set last  [lindex $active end]
        set r0 [list [lindex $first 1 0] [lindex $first 1 1] [lindex $last 1 2] [lindex $last 1 3]]
        set r1 [list [lindex $first 2 0] [lindex $first 2 1] [lindex $last 2 2] [lindex $last 2 3]]
        lappend rects [list metal1 {*}$r0] [list metal1 {*}$r1]
    }
    foreach unit $active {
        lappend rects [list metal1 {*}[lindex $unit 1]] [list metal1 {*}[lindex $unit 2]]
    }

    return [dict create rects $rects devices $devices \
        r0 $r0 r1 $r1 substrate $left substrate_right $right \
        bbox [list [lindex $left 0] $ring_y1 [lindex $right 2] $ring_y2]]
}

# ------------------------------------------------------------------
# resistor_array
# ------------------------------------------------------------------

# Draws a row of res_xhigh_po units at (x, y) in the current cell, with
# shorted dummy units at both ends and a p-tap ring around the row. Dummies
# are tied to the ring metal, so they share the substrate net.
#
# Options: -w (xhigh_po width) -l (body length) -units -connect series|parallel
#          -dummies (per side) -space (unit gap) -name (instance prefix)
#          -labels {r0 NET r1 NET substrate NET} (omit a key to leave it bare)
#
# Returns a dict, each terminal as {layer LAYER box {x1 y1 x2 y2}} in um:
#   r0               first terminal (bottom head of the first unit, or the
#                    bottom strap in parallel)
#   r1               second terminal (last unit, top head for an odd count in
#                    series, bottom head for an even count, top strap in parallel)
#   substrate        ring metal1 strip on the left side
#   substrate_right  ring metal1 strip on the right side
#   bbox             {x1 y1 x2 y2} of everything drawn
#   model            kit subcircuit of each unit
proc resistor_array {x y args} {
    set options [dict merge [dict create -w 1.41 -l 2.0 -units 1 -connect series \
        -dummies 1 -space [dict get $::rules xhrpoly.space] -name res -labels {}] $args]
    set plain {}
    dict for {key value} $options {
        dict set plain [string range $key 1 end] $value
    }
    set model [resistor_array::model [dict get $plain w]]
    set name  [dict get $plain name]

    # one device, to learn its height
    set saved_units [units]
    units microns
    box values 0 0 0 0
    magic::gencell sky130::$model ${name}_probe w [dict get $plain w] \
        l [dict get $plain l] guard 0
    select cell ${name}_probe
    lassign [box values] px1 py1 px2 py2
    delete
    set unit_height [resistor_array::snap [expr {$py2 - $py1}]]

    set plan [resistor_array::plan $x $y $plain $unit_height]

    # devices
    set index 0
    foreach device [dict get $plan devices] {
        lassign $device role ux uy
        box values ${ux}um ${uy}um ${ux}um ${uy}um
        magic::gencell sky130::$model ${name}_${role}$index w [dict get $plain w] \
            l [dict get $plain l] guard 0
        select cell ${name}_${role}$index
        move to ${ux}um ${uy}um
        incr index
    }

    # wiring and ring
    foreach rect [dict get $plan rects] {
        lassign $rect layer x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }

    set result [dict create model $model bbox [dict get $plan bbox]]
    foreach terminal {r0 r1 substrate substrate_right} {
        dict set result $terminal [dict create layer metal1 box [dict get $plan $terminal]]
    }

    # labels
    dict for {terminal net} [dict get $plain labels] {
        lassign [dict get $result $terminal box] x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $net c metal1
    }

    units $saved_units
    return $result
}
