# ------------------------------------------------------------------
# mim_array.tcl  cap_mim_m3_1 unit array with dummy ring
# ------------------------------------------------------------------

namespace eval mim_array {
    # Unit geometry of the kit generator, from the capm lower-left corner.
    # The generator always draws its own bottom-plate via3 strip 1.16 um to
    # the right of capm, so the column pitch must leave room for it.
    variable plate_inset    0.195
    variable met3_overhang  0.20
    variable strip_x1       1.16
    variable strip_x2       1.64
    variable strip_overhang 0.14
    variable met3_right     1.66
}

# ------------------------------------------------------------------
# planning (pure Tcl)
# ------------------------------------------------------------------

proc mim_array::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc mim_array::box {x1 y1 x2 y2} {
    return [list [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

# Orders the nets of a map bottom-up and checks that every column holds
# the first net below the second, which is what the two buses can reach.
proc mim_array::nets {map rows cols} {
    if {[llength $map] != $rows} {
        error "mim_array: map has [llength $map] rows, expected $rows"
    }
    set nets {}
    foreach row $map {
        if {[llength $row] != $cols} {
            error "mim_array: map row '$row' has [llength $row] entries, expected $cols"
        }
        foreach net $row {
            if {$net eq "" || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
                error "mim_array: '$net' is not a net name"
            }
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    if {[llength $nets] > 2} {
        error "mim_array: at most two top-plate nets, map has [llength $nets] ($nets)"
    }
    for {set col 0} {$col < $cols} {incr col} {
        set seen_upper 0
        for {set row 0} {$row < $rows} {incr row} {
            set net [lindex $map $row $col]
            if {$net eq [lindex $nets 1]} {
                set seen_upper 1
            } elseif {$seen_upper} {
                error "mim_array: column $col has [lindex $nets 0] above [lindex $nets 1]"
            }
        }
    }
    return $nets
}

proc mim_array::plan {x y options} {
    variable plate_inset
    variable met3_overhang
    variable strip_x1
    variable strip_x2
    variable strip_overhang
    variable met3_right

    set w      [dict get $options w]
    set l      [dict get $options l]
    set rows   [dict get $options rows]
    set cols   [dict get $options cols]
    set gap_x  [dict get $options gap_x]
    set gap_y  [dict get $options gap_y]
    set frame  [dict get $options frame]
    set cover  [dict get $options cover]
    set bus    [dict get $options bus]
    set rules  $::rules

    foreach key {rows cols} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "mim_array: $key must be a positive integer, got '$value'"
        }
    }
    foreach key {w l} {
        set value [dict get $options $key]
        if {![string is double -strict $value] || $value < [dict get $rules capm.width]} {
            error "mim_array: $key must be at least capm.width, got '$value'"
        }
    }
    set map [dict get $options map]
    if {$map eq ""} {
        set map [lrepeat $rows [lrepeat $cols top]]
    }
    set nets [nets $map $rows $cols]

    # The column gap must clear the unit's own via3 strip. The row gap holds
    # one bus clear of the strip ends.
    set m4_space [dict get $rules met4.space]
    set min_gap_x [expr {$strip_x2 + [dict get $rules capm.via3_space]}]
    set min_gap_y [expr {2 * ($strip_overhang + $m4_space) + $bus}]
    if {$gap_x < $min_gap_x - 1e-9} {
        error "mim_array: gap_x $gap_x is below [snap $min_gap_x]"
    }
    if {$gap_y < $min_gap_y - 1e-9} {
        error "mim_array: gap_y $gap_y is below [snap $min_gap_y]"
    }

    if {![string is double -strict $cover] || $cover < 0 || $cover > 100} {
        error "mim_array: cover must be a percentage, got '$cover'"
    }
    set contact [expr {max([dict get $rules mimcc.size], ($w - 2 * $plate_inset - 0.01) * $cover / 100.0)}]
    set half_plate [snap [expr {$contact / 2.0 + [dict get $rules mimcc.met4_enclosure_end]}]]

    set pitch_x [snap [expr {$w + $gap_x}]]
    set pitch_y [snap [expr {$l + $gap_y}]]
    set base_x  [snap [expr {$x + $frame + $met3_overhang}]]
    set base_y  [snap [expr {$y + $frame + $met3_overhang}]]

    # grid with the ring at index -1 and rows or cols
    set units {}
    set corners [dict create]
    for {set row -1} {$row <= $rows} {incr row} {
        for {set col -1} {$col <= $cols} {incr col} {
            set x0 [snap [expr {$base_x + ($col + 1) * $pitch_x}]]
            set y0 [snap [expr {$base_y + ($row + 1) * $pitch_y}]]
            dict set corners $row,$col [list $x0 $y0]
            if {$row < 0 || $row >= $rows || $col < 0 || $col >= $cols} {
                set net ""
            } else {
                set net [lindex $map $row $col]
            }
            lappend units [list $row $col $x0 $y0 $net]
        }
    }

    lassign [dict get $corners $rows,$cols] last_x last_y
    set x2 [snap [expr {$last_x + $w + $met3_right + $frame}]]
    set y2 [snap [expr {$last_y + $l + $met3_overhang + $frame}]]

    set rects {}

    # bottom-plate rows
    lassign [dict get $corners -1,-1] first_x
    for {set row -1} {$row <= $rows} {incr row} {
        lassign [dict get $corners $row,-1] x0 y0
        lappend rects [list metal3 {*}[box [expr {$first_x - $met3_overhang}] \
            [expr {$y0 - $met3_overhang}] [expr {$last_x + $w + $met3_right}] \
            [expr {$y0 + $l + $met3_overhang}]]]
    }

    # bottom-plate frame
    set inner_x1 [expr {$x + $frame + 0.1}]
    set inner_x2 [expr {$x2 - $frame - 0.1}]
    set inner_y1 [expr {$y + $frame + 0.1}]
    set inner_y2 [expr {$y2 - $frame - 0.1}]
    set frame_boxes [list \
        [box $x $y $x2 $inner_y1] \
        [box $x $inner_y2 $x2 $y2] \
        [box $x $y $inner_x1 $y2] \
        [box $inner_x2 $y $x2 $y2]]
    foreach side $frame_boxes {
        lappend rects [list metal3 {*}$side]
    }

    # dummy ring, plates shorted
    set via [dict get $rules via3.size]
    set via_gap [dict get $rules capm.via3_space]
    set m4_enclosure [dict get $rules via3.met4_enclosure]
    foreach unit $units {
        lassign $unit row col x0 y0 net
        if {$net ne ""} {
            continue
        }
        set cx [expr {$x0 + $w / 2.0}]
        set cy [expr {$y0 + $l / 2.0}]
        set half [expr {min(1.0, $w / 2.0 - $plate_inset)}]
        if {$col < 0 || $col >= $cols} {
            set half_y [expr {min(0.5, $l / 2.0 - $plate_inset)}]
            lappend rects [list metal4 {*}[box $cx [expr {$cy - $half_y}] \
                [expr {$x0 + $w + $strip_x1 + 0.1}] [expr {$cy + $half_y}]]]
        } elseif {$row < 0} {
            set via_y2 [expr {$y0 - $via_gap}]
            set via_y1 [expr {$via_y2 - $via}]
            lappend rects [list via3 {*}[box [expr {$cx - $half}] $via_y1 [expr {$cx + $half}] $via_y2]]
            lappend rects [list metal4 {*}[box [expr {$cx - $half - $m4_enclosure}] \
                [expr {$via_y1 - $m4_enclosure}] [expr {$cx + $half + $m4_enclosure}] \
                [expr {$y0 + $plate_inset + 0.1}]]]
        } else {
            set via_y1 [expr {$y0 + $l + $via_gap}]
            set via_y2 [expr {$via_y1 + $via}]
            lappend rects [list via3 {*}[box [expr {$cx - $half}] $via_y1 [expr {$cx + $half}] $via_y2]]
            lappend rects [list metal4 {*}[box [expr {$cx - $half - $m4_enclosure}] \
                [expr {$y0 + $l - $plate_inset - 0.1}] [expr {$cx + $half + $m4_enclosure}] \
                [expr {$via_y2 + $m4_enclosure}]]]
        }
    }

    # bridges between stacked units of one net
    set half_strap $half_plate
    for {set row 0} {$row < $rows - 1} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            if {[lindex $map $row $col] ne [lindex $map [expr {$row + 1}] $col]} {
                continue
            }
            lassign [dict get $corners $row,$col] x0 y0
            set cx [expr {$x0 + $w / 2.0}]
            lappend rects [list metal4 {*}[box [expr {$cx - $half_strap}] \
                [expr {$y0 + $l - $plate_inset - 0.1}] [expr {$cx + $half_strap}] \
                [expr {$y0 + $pitch_y + $plate_inset + 0.1}]]]
        }
    }

    # buses, stubs and exits
    set tops [dict create]
    foreach net $nets side {bottom top} {
        if {$net eq ""} {
            continue
        }
        set row [expr {$side eq "bottom" ? 0 : $rows - 1}]
        set columns {}
        for {set col 0} {$col < $cols} {incr col} {
            if {[lindex $map $row $col] eq $net} {
                lappend columns $col
            }
        }
        if {$columns eq ""} {
            error "mim_array: net $net has no unit in row $row, so it cannot reach the $side bus"
        }
        lassign [dict get $corners $row,[lindex $columns 0]] first_x y0
        lassign [dict get $corners $row,[lindex $columns end]] last_x
        set exit_col [lindex $columns [expr {([llength $columns] - 1) / 2}]]
        lassign [dict get $corners $row,$exit_col] exit_x
        set exit_x2 [expr {$exit_x + $w + $strip_x1 - $m4_space}]
        set exit_x1 [expr {$exit_x2 - $bus}]
        if {$side eq "bottom"} {
            set bus_y [expr {$y0 - $gap_y / 2.0}]
        } else {
            set bus_y [expr {$y0 + $l + $gap_y / 2.0}]
        }
        set bus_x1 [expr {$first_x + $w / 2.0 - $half_plate}]
        set bus_x2 [expr {max($last_x + $w / 2.0 + $half_plate, $exit_x2)}]
        lappend rects [list metal4 {*}[box $bus_x1 [expr {$bus_y - $bus / 2.0}] \
            $bus_x2 [expr {$bus_y + $bus / 2.0}]]]

        foreach col $columns {
            lassign [dict get $corners $row,$col] x0
            set cx [expr {$x0 + $w / 2.0}]
            if {$side eq "bottom"} {
                set stub [box [expr {$cx - $half_strap}] $bus_y [expr {$cx + $half_strap}] \
                    [expr {$y0 + $plate_inset + 0.1}]]
            } else {
                set stub [box [expr {$cx - $half_strap}] [expr {$y0 + $l - $plate_inset - 0.1}] \
                    [expr {$cx + $half_strap}] $bus_y]
            }
            lappend rects [list metal4 {*}$stub]
        }

        if {$side eq "bottom"} {
            set exit [box $exit_x1 $y $exit_x2 $bus_y]
            set terminal [box $exit_x1 $y $exit_x2 [expr {$y + $frame}]]
        } else {
            set exit [box $exit_x1 $bus_y $exit_x2 $y2]
            set terminal [box $exit_x1 [expr {$y2 - $frame}] $exit_x2 $y2]
        }
        lappend rects [list metal4 {*}$exit]
        dict set tops $net [dict create layer metal4 box $terminal side $side]
    }

    return [dict create rects $rects units $units nets $nets tops $tops cover $cover \
        frame $frame_boxes bbox [box $x $y $x2 $y2]]
}

# ------------------------------------------------------------------
# mim_array
# ------------------------------------------------------------------

# Draws rows x cols cap_mim_m3_1 units at (x, y) in the current cell inside
# a ring of dummy units. Every bottom plate (met3) joins one met3 frame.
# Dummy top plates are tied to that frame, so the dummies drop out of LVS.
# Top plates are joined on met4 and leave the array through a column gap,
# the first net of the map at the bottom edge and the second at the top.
#
# Options: -w -l (unit capm size) -rows -cols
#          -map (list of rows, bottom row first, each a list of net names;
#                default all "top"; at most two nets, first below second
#                in every column)
#          -gap_x -gap_y (capm to capm) -frame (met3 frame width)
#          -cover (capm contact width in percent, 0 for the narrowest)
#          -bus (met4 width) -name (instance prefix)
#          -labels {NET LABEL ... bottom LABEL}
#
# Returns a dict, terminals as {layer LAYER box {x1 y1 x2 y2}} in um:
#   tops      dict of map net -> metal4 exit at the array edge (with side)
#   bottom    metal3 frame, left side (full height)
#   frame     the four metal3 frame boxes (bottom, top, left, right)
#   nets      top-plate nets, bottom exit first
#   bbox      {x1 y1 x2 y2} of everything drawn
proc mim_array {x y args} {
    set options [dict merge [dict create -w 5.42 -l 5.42 -rows 1 -cols 1 -map {} \
        -gap_x 1.8 -gap_y 1.6 -frame 1.0 -cover 0 -bus 0.6 -name cap -labels {}] $args]
    set plain {}
    dict for {key value} $options {
        dict set plain [string range $key 1 end] $value
    }
    set plan [mim_array::plan $x $y $plain]
    set w    [dict get $plain w]
    set l    [dict get $plain l]
    set name [dict get $plain name]

    set saved_units [units]
    units microns

    # devices
    set overhang $mim_array::met3_overhang
    foreach unit [dict get $plan units] {
        lassign $unit row col x0 y0 net
        set role [expr {$net eq "" ? "dummy" : "unit"}]
        set instance ${name}_${role}_[expr {$row + 1}]_[expr {$col + 1}]
        set bx [mim_array::snap [expr {$x0 - $overhang}]]
        set by [mim_array::snap [expr {$y0 - $overhang}]]
        box values ${bx}um ${by}um ${bx}um ${by}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $w l $l \
            ccov [expr {max(1, round([dict get $plain cover]))}]
        select cell $instance
        move to ${bx}um ${by}um
        select cell $instance
        lassign [box values] ix1 iy1 ix2 iy2
        if {abs($ix1 - $bx) > 0.001 || abs($iy1 - $by) > 0.001
                || abs(($iy2 - $iy1) - ($l + 2 * $overhang)) > 0.001} {
            units $saved_units
            error "mim_array: generator placed $instance at {$ix1 $iy1 $ix2 $iy2}, expected corner {$bx $by}"
        }
    }

    # wiring
    select clear
    foreach rect [dict get $plan rects] {
        lassign $rect layer x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }

    set result [dict create tops [dict get $plan tops] nets [dict get $plan nets] \
        bottom [dict create layer metal3 box [lindex [dict get $plan frame] 2]] \
        frame [dict get $plan frame] bbox [dict get $plan bbox]]

    # labels
    dict for {terminal net} [dict get $plain labels] {
        if {$terminal eq "bottom"} {
            set target [dict get $result bottom]
        } else {
            set target [dict get $result tops $terminal]
        }
        lassign [dict get $target box] x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $net c [dict get $target layer]
    }

    units $saved_units
    return $result
}
