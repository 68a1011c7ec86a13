# ------------------------------------------------------------------
# cc_pair.tcl  common-centroid differential pair
# ------------------------------------------------------------------

namespace eval cc_pair {}

# ------------------------------------------------------------------
# finger plan (pure Tcl)
# ------------------------------------------------------------------

# Owners of the fingers of one row. Each unit is two fingers around a
# drain stripe, and a dummy (X) stands between units and at both ends, so
# every source stripe carries the current of exactly one finger and every
# finger sees the same neighbours.
proc cc_pair::sequence {pattern fingers} {
    if {![string is integer -strict $fingers] || $fingers < 4 || $fingers % 4} {
        error "cc_pair: fingers per device '$fingers' is not a positive multiple of 4"
    }
    switch -- $pattern {
        abba {
            set owners X
            for {set repeat 0} {$repeat < $fingers / 4} {incr repeat} {
                lappend owners A A X B B X B B X A A X
            }
        }
        default {
            error "cc_pair: pattern is abba, not '$pattern'"
        }
    }
    return $owners
}

# Net of every stripe: the drain inside a unit, S elsewhere
proc cc_pair::stripe_nets {owners} {
    set count [llength $owners]
    set nets {}
    for {set j 0} {$j <= $count} {incr j} {
        set left  [lindex $owners [expr {$j - 1}]]
        set right [lindex $owners $j]
        if {$j > 0 && $j < $count && $left eq $right && $left ne "X"} {
            lappend nets D$left
        } else {
            lappend nets S
        }
    }
    return $nets
}

# Sides of the poly contact of every finger, as sky130::mos_draw puts
# them: alternating from the bottom below the stretched length.
proc cc_pair::pad_sides {owners alternate} {
    set sides {}
    set index 0
    foreach owner $owners {
        if {!$alternate} {
            lappend sides {top bottom}
        } elseif {$index % 2} {
            lappend sides top
        } else {
            lappend sides bottom
        }
        incr index
    }
    return $sides
}

# Heights of the tracks from the diffusion centre: the drain tracks
# nearest the row, the source tracks next and the gate tracks outermost.
proc cc_pair::tracks {pad_y} {
    set via2     [draw::rule via2.size]
    set via2_end [draw::rule via2.met2_enclosure_end]
    set metal3_h [expr {max([draw::rule met3.width], $via2 + 2 * [draw::rule via2.met3_enclosure])}]
    set metal2_h [draw::rule via1.size]

    set drain      [expr {$pad_y + [draw::rule ccpair.track_gap]}]
    set source     [expr {$drain + $metal3_h + [draw::rule met3.space]}]
    set inner_gate [expr {$source + $via2 / 2.0 + $via2_end + [draw::rule met2.space] + $metal2_h / 2.0}]
    set outer_gate [expr {$inner_gate + $metal2_h + [draw::rule met2.space]}]
    return [dict create metal3_h $metal3_h metal2_h $metal2_h \
        drain $drain source $source inner_gate $inner_gate outer_gate $outer_gate]
}

# Signed height of every track. DA runs above the row and DB below, each
# with a source track outside it, and the gate tracks are mirrored the
# same way, so that A above the row is B below it: each drain has one
# riser length, one via count and the same crossings, and meets the inner
# track of its own gate.
proc cc_pair::track_heights {tracks} {
    set heights [dict create]
    foreach {top bottom level} {
        DA        DB        drain
        S_top     S_bottom  source
        GA_top    GB_bottom inner_gate
        GB_top    GA_bottom outer_gate
    } {
        dict set heights $top    [dict get $tracks $level]
        dict set heights $bottom [expr {-[dict get $tracks $level]}]
    }
    return $heights
}

# Metal2 riser of a stripe of net: from the ends of its contact column
# to the far side of each of its via2s. Returns {y1 y2 tracks}.
proc cc_pair::riser {net heights contact_low contact_high} {
    set margin [expr {[draw::rule via2.size] / 2.0 + [draw::rule via2.met2_enclosure_end]}]
    set names [lsort [dict keys $heights $net]]
    lappend names {*}[lsort [dict keys $heights ${net}_*]]
    if {![llength $names]} {
        error "cc_pair: no track for net '$net'"
    }
    set y1 $contact_low
    set y2 $contact_high
    foreach name $names {
        set height [dict get $heights $name]
        set y1 [expr {min($y1, $height - $margin)}]
        set y2 [expr {max($y2, $height + $margin)}]
    }
    return [list $y1 $y2 $names]
}

# ------------------------------------------------------------------
# cc_pair_draw
# ------------------------------------------------------------------

# pair in the edit cell, lower left corner of its extent at x y
proc cc_pair_draw {name x y args} {
    set options [draw::options cc_pair_draw \
        [dict create type pfet w 1.0 l 0.18 fingers 4 pattern abba body source] $args]
    set kind [dict get $options type]
    set w    [dict get $options w]
    set l    [dict get $options l]
    set body [dict get $options body]

    # parameter checks
    if {$kind ni {nfet pfet}} {
        error "cc_pair_draw: -type is nfet or pfet, not '$kind'"
    }
    if {$body ni {source rail}} {
        error "cc_pair_draw: -body is source or rail, not '$body'"
    }
    if {$kind eq "nfet" && $body eq "source"} {
        error "cc_pair_draw: an nfet pair sits in the substrate, give -body rail"
    }
    set min_w [draw::rule ccpair.min_w]
    if {![string is double -strict $w] || $w < $min_w} {
        error "cc_pair_draw: finger width '$w' is under $min_w um"
    }
    if {![string is double -strict $l] || $l < 0.15} {
        error "cc_pair_draw: length '$l' is under 0.15 um"
    }
    set owners [cc_pair::sequence [dict get $options pattern] [dict get $options fingers]]
    set count  [llength $owners]

    set via1       [draw::rule via1.size]
    set via1_end   [draw::rule via1.met1_enclosure_end]
    set via2       [draw::rule via2.size]
    set via2_end   [draw::rule via2.met2_enclosure_end]
    set metal3_end [draw::rule via2.met3_enclosure]
    set pad_half   [expr {[draw::rule mcon.size] / 2.0 + [draw::rule met1.mcon_enclosure]}]
    set fingers    [switch_fingers $kind $w $l $count]
    set pad_y      [dict get $fingers pad_y]
    set tracks     [cc_pair::tracks $pad_y]
    set nets       [cc_pair::stripe_nets $owners]
    set sides      [cc_pair::pad_sides $owners [dict get $fingers alternate]]

    # device at the origin
    set instance ${name}_[dict get $options pattern]
    box values 0 0 0 0
    set ring_vias [expr {$body eq "rail" ? 100 : 0}]
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $instance \
        w $w l $l nf $count guard 1 viagl $ring_vias viagr $ring_vias
    set placed [switch_measure $instance]

    # extent around the device centre
    set joiner_half [expr {$via1 / 2.0}]
    lassign [dict get $placed ring] ring_x1 ring_y1 ring_x2 ring_y2
    set centre_x [dict get $placed centre_x]
    set centre_y [dict get $placed centre_y]
    set ring_half [expr {[draw::rule licon.size] / 2.0}]
    set inner_offset [expr {($ring_x2 - $ring_x1) / 2.0 + $ring_half \
        + [draw::rule ccpair.joiner_gap] + $joiner_half}]
    set outer_offset [expr {$inner_offset + $via1 + [draw::rule ccpair.joiner_space]}]
    set track_end [expr {[dict get $tracks outer_gate] + [dict get $tracks metal2_h] / 2.0}]
    lassign [dict get $placed bbox] device_x1 device_y1 device_x2 device_y2
    set extent_x1 [expr {min($device_x1 - $centre_x, -$outer_offset - $joiner_half)}]
    set extent_y1 [expr {min($device_y1 - $centre_y, -$track_end)}]
    set extent_x2 [expr {max($device_x2 - $centre_x, $outer_offset + $joiner_half)}]
    set extent_y2 [expr {max($device_y2 - $centre_y, $track_end)}]

    # device to its place
    set target_x [draw::snap [expr {$x - $extent_x1}]]
    set target_y [draw::snap [expr {$y - $extent_y1}]]
    switch_shift $instance [expr {$target_x - $centre_x}] [expr {$target_y - $centre_y}]
    set placed [switch_measure $instance]
    set cx [dict get $placed centre_x]
    set cy [dict get $placed centre_y]
    lassign [dict get $placed ring] ring_x1 ring_y1 ring_x2 ring_y2

    set stripes [lmap offset [dict get $fingers stripes] {expr {$cx + $offset}}]
    set gates   [lmap offset [dict get $fingers gates] {expr {$cx + $offset}}]
    set via_top [expr {$cy + $w / 2.0 - $via1_end - [draw::rule ccpair.stripe_inset]}]
    set via_bottom [expr {$cy - $w / 2.0 + $via1_end + [draw::rule ccpair.stripe_inset]}]

    set heights [cc_pair::track_heights $tracks]
    set y_of [dict map {track height} $heights {expr {$cy + $height}}]

    # stripes up or down to their metal3 tracks
    set metal2_half [expr {$via2 / 2.0}]
    foreach stripe_x $stripes net $nets {
        draw::via1_column $stripe_x $via_bottom $via_top
        lassign [cc_pair::riser $net $heights [expr {$via_bottom - $via1_end - $cy}] \
            [expr {$via_top + $via1_end - $cy}]] y1 y2 names
        draw::paint metal2 [expr {$stripe_x - $metal2_half}] [expr {$cy + $y1}] \
            [expr {$stripe_x + $metal2_half}] [expr {$cy + $y2}]
        foreach name $names {
            set track_y [dict get $y_of $name]
            draw::paint via2 [expr {$stripe_x - $metal2_half}] [expr {$track_y - $metal2_half}] \
                [expr {$stripe_x + $metal2_half}] [expr {$track_y + $metal2_half}]
        }
    }

    # metal3 tracks, all over the whole row
    set result [dict create]
    set metal3_half [expr {[dict get $tracks metal3_h] / 2.0}]
    set track_x1 [expr {[lindex $stripes 0] - $metal2_half - $metal3_end}]
    set track_x2 [expr {[lindex $stripes end] + $metal2_half + $metal3_end}]
    foreach {name terminal} {DA da DB db S_top {} S_bottom s} {
        set track_y [dict get $y_of $name]
        set track [draw::box $track_x1 [expr {$track_y - $metal3_half}] \
            $track_x2 [expr {$track_y + $metal3_half}]]
        draw::paint metal3 {*}$track
        if {$terminal ne ""} {
            dict set result $terminal [dict create layer metal3 box $track]
        }
    }

    # gate stubs, and dummy gates to the source stripes on either side
    set pad_offset [dict create top $pad_y bottom [expr {-$pad_y}]]
    set index -1
    foreach owner $owners gate_x $gates finger_sides $sides {
        incr index
        foreach side $finger_sides {
            set pad_centre [expr {$cy + [dict get $pad_offset $side]}]
            set sense [expr {$side eq "top" ? 1 : -1}]
            if {$owner eq "X"} {
                set left_x  [lindex $stripes $index]
                set right_x [lindex $stripes [expr {$index + 1}]]
                # The enclosure runs along the row, because the stripe ends are
                # too close below an nfet pad.
                draw::paint metal1 [expr {$gate_x - $joiner_half - $via1_end}] \
                    [expr {$pad_centre - $via1 / 2.0}] \
                    [expr {$gate_x + $joiner_half + $via1_end}] [expr {$pad_centre + $via1 / 2.0}]
                draw::paint via1 [expr {$gate_x - $joiner_half}] [expr {$pad_centre - $via1 / 2.0}] \
                    [expr {$gate_x + $joiner_half}] [expr {$pad_centre + $via1 / 2.0}]
                set bridge_y1 [expr {$pad_centre - $via1 / 2.0}]
                set bridge_y2 [expr {$pad_centre + $via1 / 2.0}]
                draw::paint metal2 [expr {$left_x - $metal2_half}] $bridge_y1 \
                    [expr {$right_x + $metal2_half}] $bridge_y2
                continue
            }
            set track_y [dict get $y_of G${owner}_$side]
            draw::paint metal1 [expr {$gate_x - $joiner_half}] \
                [expr {min($pad_centre, $track_y + $sense * ($via1 / 2.0 + $via1_end))}] \
                [expr {$gate_x + $joiner_half}] \
                [expr {max($pad_centre, $track_y + $sense * ($via1 / 2.0 + $via1_end))}]
            draw::paint via1 [expr {$gate_x - $joiner_half}] [expr {$track_y - $via1 / 2.0}] \
                [expr {$gate_x + $joiner_half}] [expr {$track_y + $via1 / 2.0}]
        }
    }

    # Joiners at both ends, GA outermost on the left and GB on the right,
    # so that the gate tracks of the two devices have one length.
    set joiners [dict create \
        GA [list [expr {$cx - $outer_offset}] [expr {$cx + $inner_offset}]] \
        GB [list [expr {$cx - $inner_offset}] [expr {$cx + $outer_offset}]]]
    set metal2_h [dict get $tracks metal2_h]
    dict for {net ends} $joiners {
        lassign $ends left right
        set low  [expr {min([dict get $y_of ${net}_top], [dict get $y_of ${net}_bottom])}]
        set high [expr {max([dict get $y_of ${net}_top], [dict get $y_of ${net}_bottom])}]
        foreach joiner_x $ends {
            draw::via1_column $joiner_x [expr {$low - $via1 / 2.0}] [expr {$low + $via1 / 2.0}]
            draw::via1_column $joiner_x [expr {$high - $via1 / 2.0}] [expr {$high + $via1 / 2.0}]
            draw::paint metal1 [expr {$joiner_x - $joiner_half}] $low [expr {$joiner_x + $joiner_half}] $high
        }
        foreach side {top bottom} {
            set track_y [dict get $y_of ${net}_$side]
            set track [draw::box [expr {$left - $joiner_half - $via1_end}] \
                [expr {$track_y - $metal2_h / 2.0}] \
                [expr {$right + $joiner_half + $via1_end}] [expr {$track_y + $metal2_h / 2.0}]]
            draw::paint metal2 {*}$track
            if {$side eq "top"} {
                dict set result [string tolower $net] [dict create layer metal2 box $track]
            }
        }
    }

    # body tie
    set li_half [expr {[draw::rule li1.width] / 2.0}]
    if {$body eq "source"} {
        draw::paint locali $ring_x1 [expr {$cy - $li_half}] [lindex $stripes 0] [expr {$cy + $li_half}]
        draw::paint locali [lindex $stripes end] [expr {$cy - $li_half}] $ring_x2 [expr {$cy + $li_half}]
    } else {
        dict set result body [dict create layer metal1 box [draw::box \
            [expr {$ring_x2 - $pad_half}] [expr {$ring_y1 + [draw::rule mcon.size]}] \
            [expr {$ring_x2 + $pad_half}] [expr {$ring_y2 - [draw::rule mcon.size]}]]]
    }

    dict set result instance $instance
    dict set result bbox [draw::box $x $y [expr {$x + $extent_x2 - $extent_x1}] \
        [expr {$y + $extent_y2 - $extent_y1}]]
    box values 0 0 0 0
    return $result
}
