# ------------------------------------------------------------------
# switch.tcl  NMOS, PMOS or transmission gate switch
# ------------------------------------------------------------------

proc switch_rule {key} {
    global rules
    if {![info exists rules] || ![dict exists $rules $key]} {
        error "switch: rule $key is missing from the rule table"
    }
    return [dict get $rules $key]
}

proc switch_snap {value} {
    set grid [switch_rule grid]
    return [expr {round($value / $grid) * $grid}]
}

proc switch_box {x1 y1 x2 y2} {
    set coords {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coords [format %.3f [switch_snap $value]]
    }
    return $coords
}

proc switch_paint {layer x1 y1 x2 y2} {
    set coords {}
    foreach value [switch_box $x1 $y1 $x2 $y2] {
        lappend coords ${value}um
    }
    box values {*}$coords
    paint $layer
}

# ------------------------------------------------------------------
# finger geometry of the generator
# ------------------------------------------------------------------

# Offsets in um from the device centre, as sky130::mos_draw places them.
# The pitch is rounded to the grid the same way the generator rounds the
# half width of one finger, which matters below the stretched length.
proc switch_fingers {kind w l nf} {
    set contact  [switch_rule licon.size]
    set surround [switch_rule diff.licon_enclosure_end]
    set to_cont  [switch_rule mosgen.gate_to_diffcont]
    set to_poly  [switch_rule mosgen.${kind}_gate_to_polycont]

    set half_gate [expr {$l / 2.0}]
    if {$nf > 1 && $l < [switch_rule mosgen.min_effective_l]} {
        set half_gate [expr {[switch_rule mosgen.min_effective_l] / 2.0}]
    }
    set half_finger [expr {$half_gate + $to_cont + $contact / 2.0 + $surround}]
    set half_finger [expr {ceil($half_finger / [switch_rule grid] - 1e-6) * [switch_rule grid]}]
    set pitch [expr {2.0 * $half_finger - 2.0 * $surround - $contact}]

    set stripes {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend stripes [expr {($j - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {($k - ($nf - 1) / 2.0) * $pitch}]
    }
    set alternate [expr {$nf > 1 && $l < [switch_rule mosgen.alternate_contact_l]}]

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
    lassign $ring rx1 ry1 rx2 ry2
    return [dict create ring $ring bbox $bbox \
        cx [expr {($rx1 + $rx2) / 2.0}] cy [expr {($ry1 + $ry2) / 2.0}]]
}

# Places the generator device with the left edge of its wells at x and
# either the bottom of its wells or its centre line at y.
proc switch_device {instance kind w l nf x y align} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $instance \
        w $w l $l nf $nf guard 1 viagr 100

    set placed [switch_measure $instance]
    set bbox [dict get $placed bbox]
    set dx [expr {round(($x - [lindex $bbox 0]) / [magic::i2u 1])}]
    if {$align eq "centre"} {
        set dy [expr {round(($y - [dict get $placed cy]) / [magic::i2u 1])}]
    } else {
        set dy [expr {round(($y - [lindex $bbox 1]) / [magic::i2u 1])}]
    }
    select cell $instance
    if {$dx > 0} { move e ${dx}i }
    if {$dx < 0} { move w [expr {-$dx}]i }
    if {$dy > 0} { move n ${dy}i }
    if {$dy < 0} { move s [expr {-$dy}]i }
    select clear
    return [switch_measure $instance]
}

# ------------------------------------------------------------------
# switch_draw
# ------------------------------------------------------------------

# switch_draw NAME X Y ?-nmos {w W l L nf N}? ?-pmos {w W l L nf N}?
#             ?-gap G? ?-align bottom|centre?
#
# Draws an NMOS, a PMOS or both (a transmission gate, NMOS on the left)
# into the edit cell. X is the left edge of the wells and Y their bottom
# edge, or with -align centre the centre line of the diffusion (um). G is
# extra space between the wells of the two devices.
# Each device is one generator instance (NAME_n, NAME_p) with shared
# diffusion between its fingers and its own tap ring, p-tap for the NMOS
# and n-tap in the n-well for the PMOS. Finger widths must be at least
# 0.72 um so that both strap rows fit on the source and drain stripes.
#
# The result is a dict with one entry per terminal, each {layer L box
# {x1 y1 x2 y2}} in um, plus bbox {x1 y1 x2 y2}:
#   a       metal2  strap on the odd (inner) stripes of both devices
#   b       metal2  strap on the even (outer) stripes of both devices
#   gate_n  metal1  NMOS gate bar above the diffusion
#   gate_p  metal1  PMOS gate bar above the diffusion
#   vss     metal1  right side of the NMOS p-tap ring
#   vdd     metal1  right side of the PMOS n-tap ring
# Terminals of an absent device are left out. With an even finger count
# b has one stripe more than a, so a is the side to give a sensitive node.
proc switch_draw {name x y args} {
    set devices {}
    set gap 0.0
    set align bottom
    foreach {option value} $args {
        switch -- $option {
            -nmos   { dict set devices nfet $value }
            -pmos   { dict set devices pfet $value }
            -gap    { set gap $value }
            -align  {
                if {$value ni {bottom centre}} {
                    error "switch_draw: -align is bottom or centre, not $value"
                }
                set align $value
            }
            default { error "switch_draw: unknown option $option" }
        }
    }
    if {[dict size $devices] == 0} {
        error "switch_draw: give -nmos, -pmos or both"
    }

    set via      [switch_rule via1.size]
    set via_end  [switch_rule via1.met1_enclosure_end]
    set m2_end   [switch_rule via1.met2_enclosure_end]
    set m1_space [switch_rule met1.space]
    set m2_space [switch_rule met2.space]
    set mcon     [switch_rule mcon.size]
    set m1_pad   [expr {[switch_rule mcon.size] / 2.0 + [switch_rule met1.mcon_enclosure]}]
    set m1_side  [expr {[switch_rule mcon.size] / 2.0 + [switch_rule met1.mcon_enclosure_end]}]
    set min_w    [expr {2 * $via + $m2_space + 2 * $via_end}]

    # parameters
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

    # devices side by side, centres on one line
    set result [dict create]
    set placed {}
    set left $x
    foreach kind {nfet pfet} suffix {n p} {
        if {![dict exists $devices $kind]} { continue }
        set spec [dict get $devices $kind]
        set device [switch_device ${name}_$suffix $kind \
            [dict get $spec w] [dict get $spec l] [dict get $spec nf] $left $y $align]
        dict set device kind $kind
        dict set device spec $spec
        lappend placed $device
        set left [expr {[lindex [dict get $device bbox] 2] + $gap}]
    }
    if {[llength $placed] == 2} {
        lassign $placed first second
        set steps [expr {round(([dict get $first cy] - [dict get $second cy]) / [magic::i2u 1])}]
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
    set cy [dict get [lindex $placed 0] cy]

    # strap rows on metal2
    set row_height [expr {($w_min - 2 * $via_end - $m2_space) / 2.0}]
    set row_a [list [expr {$cy + $m2_space / 2.0}] [expr {$cy + $m2_space / 2.0 + $row_height}]]
    set row_b [list [expr {$cy - $m2_space / 2.0 - $row_height}] [expr {$cy - $m2_space / 2.0}]]
    set span_a {}
    set span_b {}

    foreach device $placed {
        set kind [dict get $device kind]
        set spec [dict get $device spec]
        set w    [dict get $spec w]
        set nf   [dict get $spec nf]
        set cx   [dict get $device cx]
        lassign [dict get $device ring] rx1 ry1 rx2 ry2
        set fingers [switch_fingers $kind $w [dict get $spec l] $nf]

        # vias on the stripes
        set j 0
        foreach offset [dict get $fingers stripes] {
            set xs [expr {$cx + $offset}]
            if {$j % 2} {
                lassign $row_a y1 y2
                lappend span_a $xs
            } else {
                lassign $row_b y1 y2
                lappend span_b $xs
            }
            switch_paint metal1 [expr {$xs - $via / 2.0}] [expr {$y1 - $via_end}] \
                [expr {$xs + $via / 2.0}] [expr {$y2 + $via_end}]
            switch_paint via1 [expr {$xs - $via / 2.0}] $y1 [expr {$xs + $via / 2.0}] $y2
            incr j
        }

        # gate bars and the joiner
        set gates [dict get $fingers gates]
        set pad_y [dict get $fingers pad_y]
        set first_stripe [expr {$cx + [lindex [dict get $fingers stripes] 0]}]
        set joiner_x2 [expr {$first_stripe - $via / 2.0 - $m1_space}]
        set joiner_x1 [expr {$joiner_x2 - $mcon}]
        set bar_x2 [expr {$cx + [lindex $gates end] + $m1_side}]
        set bar_x1 [expr {$cx + [lindex $gates 0] - $m1_side}]
        set short [expr {[switch_rule met1.area] / (2 * $m1_pad) - ($bar_x2 - $bar_x1)}]
        if {$short > 0} {
            set bar_x1 [expr {$bar_x1 - $short / 2.0 - [switch_rule grid]}]
            set bar_x2 [expr {$bar_x2 + $short / 2.0 + [switch_rule grid]}]
        }
        if {[dict get $fingers alternate]} {
            set bar_x1 $joiner_x1
            switch_paint metal1 $joiner_x1 [expr {$cy - $pad_y - $m1_pad}] \
                $joiner_x2 [expr {$cy + $pad_y + $m1_pad}]
        }
        set top [list $bar_x1 [expr {$cy + $pad_y - $m1_pad}] $bar_x2 [expr {$cy + $pad_y + $m1_pad}]]
        switch_paint metal1 {*}$top
        switch_paint metal1 $bar_x1 [expr {$cy - $pad_y - $m1_pad}] \
            $bar_x2 [expr {$cy - $pad_y + $m1_pad}]

        # body strip of the ring
        set body [switch_box [expr {$rx2 - $m1_pad}] [expr {$ry1 + $mcon}] \
            [expr {$rx2 + $m1_pad}] [expr {$ry2 - $mcon}]]
        set top [switch_box {*}$top]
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
        set xs [lsort -real $span]
        set x1 [expr {[lindex $xs 0] - $via / 2.0 - $m2_end}]
        set x2 [expr {[lindex $xs end] + $via / 2.0 + $m2_end}]
        set bar [switch_box $x1 [lindex $row 0] $x2 [lindex $row 1]]
        switch_paint metal2 {*}$bar
        dict set result $terminal [dict create layer metal2 box $bar]
    }

    # extent
    set bx1 {} ; set by1 {} ; set bx2 {} ; set by2 {}
    foreach device $placed {
        lassign [dict get $device bbox] dx1 dy1 dx2 dy2
        if {$bx1 eq "" || $dx1 < $bx1} { set bx1 $dx1 }
        if {$by1 eq "" || $dy1 < $by1} { set by1 $dy1 }
        if {$bx2 eq "" || $dx2 > $bx2} { set bx2 $dx2 }
        if {$by2 eq "" || $dy2 > $by2} { set by2 $dy2 }
    }
    dict set result bbox [switch_box $bx1 $by1 $bx2 $by2]
    box values 0 0 0 0
    return $result
}

# Labels a terminal of the result as a port of the edit cell.
proc switch_label {terminal text} {
    set coords {}
    foreach value [dict get $terminal box] { lappend coords ${value}um }
    box values {*}$coords
    label $text c [dict get $terminal layer]
    port make
    box values 0 0 0 0
}
