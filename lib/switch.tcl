# ------------------------------------------------------------------
# switch.tcl  NMOS, PMOS or transmission gate switch
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# finger geometry of the generator
# ------------------------------------------------------------------

# Offsets in um from the device centre, as sky130::mos_draw places them.
# The pitch is rounded to the grid the same way the generator rounds the
# half width of one finger, which matters below the stretched length.
proc switch_fingers {kind w l nf} {
    set contact  [draw::rule licon.size]
    set surround [draw::rule diff.licon_enclosure_end]
    set to_cont  [draw::rule mosgen.gate_to_diffcont]
    set to_poly  [draw::rule mosgen.${kind}_gate_to_polycont]

    # finger pitch
    set half_gate [expr {$l / 2.0}]
    if {$nf > 1 && $l < [draw::rule mosgen.min_effective_l]} {
        set half_gate [expr {[draw::rule mosgen.min_effective_l] / 2.0}]
    }
    set half_finger [expr {$half_gate + $to_cont + $contact / 2.0 + $surround}]
    set half_finger [expr {ceil($half_finger / [draw::rule grid] - 1e-6) * [draw::rule grid]}]
    set pitch [expr {2.0 * $half_finger - 2.0 * $surround - $contact}]

    # stripe and gate offsets
    set stripes {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend stripes [expr {($j - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {($k - ($nf - 1) / 2.0) * $pitch}]
    }
    set alternate [expr {$nf > 1 && $l < [draw::rule mosgen.alternate_contact_l]}]

    return [dict create pitch $pitch stripes $stripes gates $gates \
        pad_y [expr {$w / 2.0 + $to_poly}] alternate $alternate]
}

# ------------------------------------------------------------------
# one multi-finger device in its tap ring
# ------------------------------------------------------------------

proc switch_measure {instance} {
    set saved_units [lindex [units] 0]
    units internal
    select cell $instance
    set bbox {}
    foreach value [box values] { lappend bbox [magic::i2u $value] }
    units $saved_units
    set ring {}
    foreach value [instance list abutment $instance] { lappend ring [magic::i2u $value] }
    select clear
    lassign $ring ring_x1 ring_y1 ring_x2 ring_y2
    return [dict create ring $ring bbox $bbox \
        centre_x [expr {($ring_x1 + $ring_x2) / 2.0}] \
        centre_y [expr {($ring_y1 + $ring_y2) / 2.0}]]
}

# device at its well edge
proc switch_device {instance kind w l nf x y align} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $instance \
        w $w l $l nf $nf guard 1 viagr 100

    set placed [switch_measure $instance]
    set bbox [dict get $placed bbox]
    if {$align eq "centre"} {
        set shift_y [expr {$y - [dict get $placed centre_y]}]
    } else {
        set shift_y [expr {$y - [lindex $bbox 1]}]
    }
    switch_shift $instance [expr {$x - [lindex $bbox 0]}] $shift_y
    return [switch_measure $instance]
}

# Moves an instance by dx and dy in um, rounded to internal units
proc switch_shift {instance dx dy} {
    set step_x [expr {round($dx / [magic::i2u 1])}]
    set step_y [expr {round($dy / [magic::i2u 1])}]
    select cell $instance
    if {$step_x > 0} { move e ${step_x}i }
    if {$step_x < 0} { move w [expr {-$step_x}]i }
    if {$step_y > 0} { move n ${step_y}i }
    if {$step_y < 0} { move s [expr {-$step_y}]i }
    select clear
}

# bounding box of the given instances
proc switch_extent {instances} {
    set extent_x1 {} ; set extent_y1 {} ; set extent_x2 {} ; set extent_y2 {}
    foreach instance $instances {
        lassign [dict get [switch_measure $instance] bbox] device_x1 device_y1 device_x2 device_y2
        if {$extent_x1 eq "" || $device_x1 < $extent_x1} { set extent_x1 $device_x1 }
        if {$extent_y1 eq "" || $device_y1 < $extent_y1} { set extent_y1 $device_y1 }
        if {$extent_x2 eq "" || $device_x2 > $extent_x2} { set extent_x2 $device_x2 }
        if {$extent_y2 eq "" || $device_y2 > $extent_y2} { set extent_y2 $device_y2 }
    }
    return [draw::box $extent_x1 $extent_y1 $extent_x2 $extent_y2]
}

# ------------------------------------------------------------------
# switch_draw
# ------------------------------------------------------------------

# switch in the edit cell
proc switch_draw {name x y args} {
    set options [draw::options switch_draw \
        [dict create nmos {} pmos {} gap 0.0 align bottom] $args]
    set devices {}
    foreach kind {nfet pfet} key {nmos pmos} {
        if {[dict get $options $key] ne ""} {
            dict set devices $kind [dict get $options $key]
        }
    }
    if {[dict size $devices] == 0} {
        error "switch_draw: give -nmos, -pmos or both"
    }
    set gap   [dict get $options gap]
    set align [dict get $options align]
    if {$align ni {bottom centre}} {
        error "switch_draw: -align is bottom or centre, not $align"
    }

    set via          [draw::rule via1.size]
    set metal1_end   [draw::rule via1.met1_enclosure_end]
    set metal2_end   [draw::rule via1.met2_enclosure_end]
    set metal1_space [draw::rule met1.space]
    set metal2_space [draw::rule met2.space]
    set mcon         [draw::rule mcon.size]
    set metal1_pad   [expr {[draw::rule mcon.size] / 2.0 + [draw::rule met1.mcon_enclosure]}]
    set metal1_side  [expr {[draw::rule mcon.size] / 2.0 + [draw::rule met1.mcon_enclosure_end]}]
    set min_w        [expr {2 * $via + $metal2_space + 2 * $metal1_end}]

    # parameter checks
    set w_min {}
    foreach kind [dict keys $devices] {
        set spec [dict get $devices $kind]
        foreach key {w l nf} {
            if {![dict exists $spec $key]} {
                error "switch_draw: $kind is missing $key"
            }
        }
        set w [dict get $spec w]
        if {![string is double -strict $w] || $w < $min_w} {
            error "switch_draw: $kind finger width $w is under $min_w um"
        }
        set nf [dict get $spec nf]
        if {![string is integer -strict $nf] || $nf < 1} {
            error "switch_draw: $kind finger count $nf is not a positive integer"
        }
        if {$w_min eq "" || $w < $w_min} { set w_min $w }
    }

    # devices side by side
    set result [dict create]
    set placed {}
    set left $x
    foreach kind {nfet pfet} suffix {n p} {
        if {![dict exists $devices $kind]} { continue }
        set spec [dict get $devices $kind]
        set device [switch_device ${name}_$suffix $kind \
            [dict get $spec w] [dict get $spec l] [dict get $spec nf] $left $y $align]
        dict set device kind $kind
        dict set device instance ${name}_$suffix
        dict set device spec $spec
        lappend placed $device
        set left [expr {[lindex [dict get $device bbox] 2] + $gap}]
    }

    # centres on one line
    if {[llength $placed] == 2} {
        lassign $placed first second
        set steps [expr {round(([dict get $first centre_y] - [dict get $second centre_y]) \
            / [magic::i2u 1])}]
        if {$steps > 0} {
            select cell ${name}_p
            move n ${steps}i
        } elseif {$steps < 0} {
            select cell ${name}_n
            move n [expr {-$steps}]i
        }
        select clear
        set placed [list [dict merge $first [switch_measure ${name}_n]] \
            [dict merge $second [switch_measure ${name}_p]]]
    }
    set centre_y [dict get [lindex $placed 0] centre_y]

    # strap rows on metal2
    set row_height [expr {($w_min - 2 * $metal1_end - $metal2_space) / 2.0}]
    set row_a [list [expr {$centre_y + $metal2_space / 2.0}] \
        [expr {$centre_y + $metal2_space / 2.0 + $row_height}]]
    set row_b [list [expr {$centre_y - $metal2_space / 2.0 - $row_height}] \
        [expr {$centre_y - $metal2_space / 2.0}]]
    set span_a {}
    set span_b {}

    foreach device $placed {
        set kind     [dict get $device kind]
        set spec     [dict get $device spec]
        set w        [dict get $spec w]
        set nf       [dict get $spec nf]
        set centre_x [dict get $device centre_x]
        lassign [dict get $device ring] ring_x1 ring_y1 ring_x2 ring_y2
        set fingers [switch_fingers $kind $w [dict get $spec l] $nf]

        # vias on the stripes
        set j 0
        foreach offset [dict get $fingers stripes] {
            set stripe_x [expr {$centre_x + $offset}]
            if {$j % 2} {
                lassign $row_a y1 y2
                lappend span_a $stripe_x
            } else {
                lassign $row_b y1 y2
                lappend span_b $stripe_x
            }
            draw::via1_column $stripe_x $y1 $y2
            incr j
        }

        # gate bars and joiner
        set gates [dict get $fingers gates]
        set pad_y [dict get $fingers pad_y]
        set first_stripe [expr {$centre_x + [lindex [dict get $fingers stripes] 0]}]
        set joiner_x2 [expr {$first_stripe - $via / 2.0 - $metal1_space}]
        set joiner_x1 [expr {$joiner_x2 - $mcon}]
        set bar_x2 [expr {$centre_x + [lindex $gates end] + $metal1_side}]
        set bar_x1 [expr {$centre_x + [lindex $gates 0] - $metal1_side}]
        set short [expr {[draw::rule met1.area] / (2 * $metal1_pad) - ($bar_x2 - $bar_x1)}]
        if {$short > 0} {
            set bar_x1 [expr {$bar_x1 - $short / 2.0 - [draw::rule grid]}]
            set bar_x2 [expr {$bar_x2 + $short / 2.0 + [draw::rule grid]}]
        }
        if {[dict get $fingers alternate]} {
            set bar_x1 $joiner_x1
            draw::paint metal1 $joiner_x1 [expr {$centre_y - $pad_y - $metal1_pad}] \
                $joiner_x2 [expr {$centre_y + $pad_y + $metal1_pad}]
        }
        set top [list $bar_x1 [expr {$centre_y + $pad_y - $metal1_pad}] \
            $bar_x2 [expr {$centre_y + $pad_y + $metal1_pad}]]
        draw::paint metal1 {*}$top
        draw::paint metal1 $bar_x1 [expr {$centre_y - $pad_y - $metal1_pad}] \
            $bar_x2 [expr {$centre_y - $pad_y + $metal1_pad}]

        # body strip of the ring
        set body [draw::box [expr {$ring_x2 - $metal1_pad}] [expr {$ring_y1 + $mcon}] \
            [expr {$ring_x2 + $metal1_pad}] [expr {$ring_y2 - $mcon}]]
        set top [draw::box {*}$top]
        if {$kind eq "nfet"} {
            dict set result gate_n [dict create layer metal1 box $top]
            dict set result vss [dict create layer metal1 box $body]
        } else {
            dict set result gate_p [dict create layer metal1 box $top]
            dict set result vdd [dict create layer metal1 box $body]
        }
    }

    # strap bars
    foreach terminal {a b} span [list $span_a $span_b] row [list $row_a $row_b] {
        set stripes [lsort -real $span]
        set x1 [expr {[lindex $stripes 0] - $via / 2.0 - $metal2_end}]
        set x2 [expr {[lindex $stripes end] + $via / 2.0 + $metal2_end}]
        set bar [draw::box $x1 [lindex $row 0] $x2 [lindex $row 1]]
        draw::paint metal2 {*}$bar
        dict set result $terminal [dict create layer metal2 box $bar]
    }

    dict set result bbox [switch_extent [lmap device $placed {dict get $device instance}]]
    box values 0 0 0 0
    return $result
}
