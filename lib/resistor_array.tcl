# ------------------------------------------------------------------
# resistor_array.tcl  xhigh_po resistor row with dummies and tap ring
# ------------------------------------------------------------------

namespace eval resistor_array {}

# ------------------------------------------------------------------
# planning (pure Tcl)
# ------------------------------------------------------------------

proc resistor_array::model {w} {
    set widths [draw::rule xhrpoly.widths]
    foreach width $widths {
        if {abs($w - $width) < 1e-6} {
            return sky130_fd_pr__res_xhigh_po_[string map {. p} $width]
        }
    }
    error "resistor_array: w $w is not one of the xhigh_po widths {$widths}"
}

# The unit height covers both heads and the body. The drawing step reads
# it back from one generated device, and the row width does not depend
# on it.
proc resistor_array::plan {x y options unit_height} {
    set w        [dict get $options w]
    set units    [dict get $options units]
    set dummies  [dict get $options dummies]
    set connect  [dict get $options connect]
    set space    [dict get $options space]

    # parameter checks
    if {![string is integer -strict $units] || $units < 1} {
        error "resistor_array: units must be a positive integer, got '$units'"
    }
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "resistor_array: dummies must be zero or more, got '$dummies'"
    }
    if {$connect ni {series parallel}} {
        error "resistor_array: connect must be series or parallel, got '$connect'"
    }
    if {$space < [draw::rule xhrpoly.space]} {
        error "resistor_array: space $space is below xhrpoly.space"
    }
    model $w

    set tap        [draw::rule li1.width]
    set overhang   [draw::rule met1.mcon_enclosure]
    set metal1_end [draw::rule met1.mcon_enclosure_end]
    set clearance  [draw::rule xhrpoly.diff_space]
    set head       [draw::rule xhrpoly.contact_length]
    set inset      [draw::rule resgen.head_inset]
    set head_outer [draw::rule resgen.head_outer]
    set head_inner [draw::rule resgen.head_inner]
    set total      [expr {$units + 2 * $dummies}]
    set pitch      [draw::snap [expr {$w + $space}]]

    # ring and unit origins
    set ring_x1  [draw::snap [expr {$x + $overhang}]]
    set ring_y1  $y
    set unit_x0  [draw::snap [expr {$ring_x1 + $tap + $clearance}]]
    set unit_y0  [draw::snap [expr {$ring_y1 + $tap + $clearance}]]
    set ring_x2  [draw::snap [expr {$unit_x0 + ($total - 1) * $pitch + $w + $clearance + $tap}]]
    set ring_y2  [draw::snap [expr {$unit_y0 + $unit_height + $clearance + $tap}]]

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
    set corner [expr {$tap + [draw::rule resgen.ring_corner]}]
    lassign [lindex $sides 0] x1 y1 x2 y2
    lappend rects [list psubdiffcont [expr {$x1 + $corner}] $y1 [expr {$x2 - $corner}] $y2]
    lassign [lindex $sides 1] x1 y1 x2 y2
    lappend rects [list psubdiffcont [expr {$x1 + $corner}] $y1 [expr {$x2 - $corner}] $y2]
    lassign [lindex $sides 2] x1 y1 x2 y2
    lappend rects [list psubdiffcont $x1 [expr {$y1 + $corner}] $x2 [expr {$y2 - $corner}]]
    lassign [lindex $sides 3] x1 y1 x2 y2
    lappend rects [list psubdiffcont $x1 [expr {$y1 + $corner}] $x2 [expr {$y2 - $corner}]]

    # ring metal on both sides
    set strip_y1 [draw::snap [expr {$ring_y1 + $corner - $metal1_end}]]
    set strip_y2 [draw::snap [expr {$ring_y2 - $corner + $metal1_end}]]
    set left  [list [draw::snap [expr {$ring_x1 - $overhang}]] $strip_y1 \
                   [draw::snap [expr {$ring_x1 + $tap + $overhang}]] $strip_y2]
    set right [list [draw::snap [expr {$ring_x2 - $tap - $overhang}]] $strip_y1 \
                   [draw::snap [expr {$ring_x2 + $overhang}]] $strip_y2]
    foreach strip [list $left $right] {
        lappend rects [list metal1 {*}$strip]
        lappend rects [list mcon [expr {[lindex $strip 0] + $overhang}] \
            [draw::snap [expr {$ring_y1 + $corner}]] [expr {[lindex $strip 2] - $overhang}] \
            [draw::snap [expr {$ring_y2 - $corner}]]]
    }

    # units and head metal
    for {set index 0} {$index < $total} {incr index} {
        set unit_x [draw::snap [expr {$unit_x0 + $index * $pitch}]]
        set role [expr {($index < $dummies || $index >= $dummies + $units) ? "dummy" : "active"}]
        lappend devices [list $role $unit_x $unit_y0]
        set bottom [list [draw::snap [expr {$unit_x + $inset}]] \
                        [draw::snap [expr {$unit_y0 + $head_outer}]] \
                        [draw::snap [expr {$unit_x + $w - $inset}]] \
                        [draw::snap [expr {$unit_y0 + $head - $head_inner}]]]
        set top    [list [lindex $bottom 0] \
                        [draw::snap [expr {$unit_y0 + $unit_height - $head + $head_inner}]] \
                        [lindex $bottom 2] \
                        [draw::snap [expr {$unit_y0 + $unit_height - $head_outer}]]]
        lappend heads [list $role $bottom $top]
    }

    # dummies to ring metal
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

# row in the edit cell
proc resistor_array {x y args} {
    set options [draw::options resistor_array [dict create w 1.41 l 2.0 units 1 \
        connect series dummies 1 space [draw::rule xhrpoly.space] name res labels {}] $args]
    set model [resistor_array::model [dict get $options w]]
    set name  [dict get $options name]

    # unit height from a probe device
    set saved_units [units]
    units microns
    box values 0 0 0 0
    magic::gencell sky130::$model ${name}_probe w [dict get $options w] \
        l [dict get $options l] guard 0
    select cell ${name}_probe
    lassign [box values] probe_x1 probe_y1 probe_x2 probe_y2
    delete
    set unit_height [draw::snap [expr {$probe_y2 - $probe_y1}]]

    set plan [resistor_array::plan $x $y $options $unit_height]

    # devices
    set index 0
    foreach device [dict get $plan devices] {
        lassign $device role unit_x unit_y
        box values ${unit_x}um ${unit_y}um ${unit_x}um ${unit_y}um
        magic::gencell sky130::$model ${name}_${role}$index w [dict get $options w] \
            l [dict get $options l] guard 0
        select cell ${name}_${role}$index
        move to ${unit_x}um ${unit_y}um
        incr index
    }

    # wiring and ring
    draw::paint_rects [dict get $plan rects]

    set result [dict create model $model bbox [dict get $plan bbox]]
    foreach terminal {r0 r1 substrate substrate_right} {
        dict set result $terminal [dict create layer metal1 box [dict get $plan $terminal]]
    }

    # labels
    dict for {terminal net} [dict get $options labels] {
        draw::label [dict get $result $terminal] $net
    }

    units $saved_units
    return $result
}
