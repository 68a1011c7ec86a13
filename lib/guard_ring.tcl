# ------------------------------------------------------------------
# guard_ring.tcl  closed tap ring with li1 and met1
# ------------------------------------------------------------------

namespace eval guard_ring {}

# ------------------------------------------------------------------
# planning (pure Tcl)
# ------------------------------------------------------------------

# Rectangles of a ring whose inner edge is the box x1 y1 x2 y2. Tap and li1
# share one band, met1 is centred on it, and the contact strips of each side
# stop short of the corners, because the tap must extend past a contact row
# by licon.7 and li1 must extend past it by li.5.
proc guard_ring::plan {x1 y1 x2 y2 options} {
    set type  [dict get $options type]
    set width [dict get $options width]

    # parameter checks
    if {$type ni {p n}} {
        error "guard_ring: type is p or n, not '$type'"
    }
    if {![string is double -strict $width] || $width < [draw::rule guardring.min_width] - 1e-9} {
        error "guard_ring: width '$width' is under [draw::rule guardring.min_width] um"
    }
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![string is double -strict $value]} {
            error "guard_ring: box corner '$value' is not a number"
        }
    }
    set side_min [expr {2 * [draw::rule guardring.corner_gap] + [draw::rule licon.size]}]
    if {$x2 - $x1 < $side_min || $y2 - $y1 < $side_min} {
        error "guard_ring: box $x1 $y1 $x2 $y2 is smaller than $side_min um on a side"
    }

    set given [list $x1 $y1 $x2 $y2]
    set width [draw::snap $width]
    set x1 [draw::snap $x1] ; set y1 [draw::snap $y1]
    set x2 [draw::snap $x2] ; set y2 [draw::snap $y2]
    set outer_x1 [expr {$x1 - $width}] ; set outer_y1 [expr {$y1 - $width}]
    set outer_x2 [expr {$x2 + $width}] ; set outer_y2 [expr {$y2 + $width}]

    # bands of the four sides
    set sides [dict create \
        bottom [list $outer_x1 $outer_y1 $outer_x2 $y1] \
        top    [list $outer_x1 $y2 $outer_x2 $outer_y2] \
        left   [list $outer_x1 $outer_y1 $x1 $outer_y2] \
        right  [list $x2 $outer_y1 $outer_x2 $outer_y2]]

    set diffusion [expr {$type eq "p" ? "psubdiff" : "nsubdiff"}]
    set rects {}
    foreach layer [list $diffusion locali metal1] {
        dict for {side band} $sides {
            lappend rects [list $layer {*}$band]
        }
    }

    # contact strips along every side
    set corner [expr {$width + [draw::rule guardring.corner_gap]}]
    set half   [expr {[draw::rule licon.size] / 2.0}]
    set contact [expr {$type eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    foreach layer [list $contact mcon] {
        foreach {side horizontal} {bottom 1 top 1 left 0 right 0} {
            lassign [dict get $sides $side] band_x1 band_y1 band_x2 band_y2
            if {$horizontal} {
                set centre [expr {($band_y1 + $band_y2) / 2.0}]
                lappend rects [list $layer [expr {$band_x1 + $corner}] [expr {$centre - $half}] \
                    [expr {$band_x2 - $corner}] [expr {$centre + $half}]]
            } else {
                set centre [expr {($band_x1 + $band_x2) / 2.0}]
                lappend rects [list $layer [expr {$centre - $half}] [expr {$band_y1 + $corner}] \
                    [expr {$centre + $half}] [expr {$band_y2 - $corner}]]
            }
        }
    }

    # n-well under an n ring
    set well {}
    if {$type eq "n"} {
        set enclosure [expr {max([draw::rule nwell.nsd_enclosure], ([draw::rule nwell.width] - $width) / 2.0)}]
        set enclosure [expr {ceil($enclosure / [draw::rule grid] - 1e-6) * [draw::rule grid]}]
        set well [draw::box [expr {$outer_x1 - $enclosure}] [expr {$outer_y1 - $enclosure}] \
            [expr {$outer_x2 + $enclosure}] [expr {$outer_y2 + $enclosure}]]
        set inner [list [expr {$x1 + $enclosure}] [expr {$y1 + $enclosure}] \
            [expr {$x2 - $enclosure}] [expr {$y2 - $enclosure}]]
        if {[dict get $options well] eq "fill"} {
            set rects [linsert $rects 0 [list nwell {*}$well]]
        } elseif {[lindex $inner 2] - [lindex $inner 0] < [draw::rule nwell.space]
                  || [lindex $inner 3] - [lindex $inner 1] < [draw::rule nwell.space]} {
            error "guard_ring: the well opening of box $given is under nwell.space, use -well fill"
        } else {
            lassign $well well_x1 well_y1 well_x2 well_y2
            lassign $inner inner_x1 inner_y1 inner_x2 inner_y2
            set rects [linsert $rects 0 \
                [list nwell $well_x1 $well_y1 $well_x2 $inner_y1] \
                [list nwell $well_x1 $inner_y2 $well_x2 $well_y2] \
                [list nwell $well_x1 $well_y1 $inner_x1 $well_y2] \
                [list nwell $inner_x2 $well_y1 $well_x2 $well_y2]]
        }
    }

    set bbox [draw::box $outer_x1 $outer_y1 $outer_x2 $outer_y2]
    if {$well ne ""} {
        set bbox $well
    }
    return [dict create rects $rects sides $sides bbox $bbox \
        ring [list $outer_x1 $outer_y1 $outer_x2 $outer_y2] well $well]
}

# ------------------------------------------------------------------
# guard_ring_draw
# ------------------------------------------------------------------

# ring around the box x1 y1 x2 y2 of the edit cell
proc guard_ring_draw {x1 y1 x2 y2 args} {
    set options [draw::options guard_ring_draw \
        [dict create type p width [draw::rule guardring.width] well ring] $args]
    if {[dict get $options well] ni {ring fill}} {
        error "guard_ring_draw: -well is ring or fill, not [dict get $options well]"
    }
    set plan [guard_ring::plan $x1 $y1 $x2 $y2 $options]
    draw::paint_rects [dict get $plan rects]

    set result [dict create bbox [dict get $plan bbox]]
    dict for {side band} [dict get $plan sides] {
        dict set result $side [dict create layer metal1 box [draw::box {*}$band]]
    }
    magic::box values 0 0 0 0
    return $result
}
