# ------------------------------------------------------------------
# mim_array.tcl  cap_mim_m3_1 unit array with dummy ring
# ------------------------------------------------------------------

# overlaps and ring strap limits
namespace eval mim_array {
    variable overlap        0.1
    variable ring_via_half  1.0
    variable ring_tie_half  0.5

    variable defaults {
        w 5.42  l 5.42  rows 1  cols 1  map {}  gap_x 1.8  gap_y 1.6  frame 1.0
        cover 0  bus 0.6  exit bottom  name cap  labels {}
    }
}

# ------------------------------------------------------------------
# planning (pure Tcl)
# ------------------------------------------------------------------

# Nets bottom-up, first net below second in every column, because each
# bus can only reach the row next to it.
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
    variable overlap
    variable ring_via_half
    variable ring_tie_half

    set plate_inset    [draw::rule mimgen.plate_inset]
    set met3_overhang  [draw::rule mimgen.met3_overhang]
    set met3_right     [draw::rule mimgen.met3_right]
    set strip_x1       [draw::rule mimgen.strip_x1]
    set strip_x2       [draw::rule mimgen.strip_x2]
    set strip_overhang [draw::rule mimgen.strip_overhang]

    set w      [dict get $options w]
    set l      [dict get $options l]
    set rows   [dict get $options rows]
    set cols   [dict get $options cols]
    set gap_x  [dict get $options gap_x]
    set gap_y  [dict get $options gap_y]
    set frame  [dict get $options frame]
    set cover  [dict get $options cover]
    set bus    [dict get $options bus]

    # parameter checks
    foreach key {rows cols} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "mim_array: $key must be a positive integer, got '$value'"
        }
    }
    foreach key {w l} {
        set value [dict get $options $key]
        if {![string is double -strict $value] || $value < [draw::rule capm.width]} {
            error "mim_array: $key must be at least capm.width, got '$value'"
        }
    }
    set map [dict get $options map]
    if {$map eq ""} {
        set map [lrepeat $rows [lrepeat $cols top]]
    }
    set nets [nets $map $rows $cols]

    # exit side of a single top-plate net
    set exit [dict get $options exit]
    if {$exit ni {bottom top}} {
        error "mim_array: exit must be bottom or top, got '$exit'"
    }
    if {$exit eq "top" && [llength $nets] > 1} {
        error "mim_array: exit top needs a map of one net, map has [llength $nets] ($nets)"
    }
    set sides [expr {$exit eq "top" ? {top} : {bottom top}}]

    # The generator always draws its own bottom-plate via3 strip to the
    # right of capm, so the column gap must clear that strip. The row gap
    # holds one bus clear of the strip ends.
    set metal4_space [draw::rule met4.space]
    set min_gap_x [expr {$strip_x2 + [draw::rule capm.via3_space]}]
    set min_gap_y [expr {2 * ($strip_overhang + $metal4_space) + $bus}]
    if {$gap_x < $min_gap_x - 1e-9} {
        error "mim_array: gap_x $gap_x is below [draw::snap $min_gap_x]"
    }
    if {$gap_y < $min_gap_y - 1e-9} {
        error "mim_array: gap_y $gap_y is below [draw::snap $min_gap_y]"
    }

    # contact and strap width
    if {![string is double -strict $cover] || $cover < 0 || $cover > 100} {
        error "mim_array: cover must be a percentage, got '$cover'"
    }
    set contact_inset [draw::rule mimgen.contact_inset]
    set contact [expr {max([draw::rule mimcc.size], ($w - 2 * $contact_inset) * $cover / 100.0)}]
    set half_plate [draw::snap [expr {$contact / 2.0 + [draw::rule mimcc.met4_enclosure_end]}]]

    # unit grid and ring
    set pitch_x [draw::snap [expr {$w + $gap_x}]]
    set pitch_y [draw::snap [expr {$l + $gap_y}]]
    set base_x  [draw::snap [expr {$x + $frame + $met3_overhang}]]
    set base_y  [draw::snap [expr {$y + $frame + $met3_overhang}]]
    set units {}
    set corners [dict create]
    for {set row -1} {$row <= $rows} {incr row} {
        for {set col -1} {$col <= $cols} {incr col} {
            set x0 [draw::snap [expr {$base_x + ($col + 1) * $pitch_x}]]
            set y0 [draw::snap [expr {$base_y + ($row + 1) * $pitch_y}]]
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
    set x2 [draw::snap [expr {$last_x + $w + $met3_right + $frame}]]
    set y2 [draw::snap [expr {$last_y + $l + $met3_overhang + $frame}]]

    set rects {}

    # bottom-plate rows
    lassign [dict get $corners -1,-1] first_x
    for {set row -1} {$row <= $rows} {incr row} {
        lassign [dict get $corners $row,-1] x0 y0
        lappend rects [list metal3 {*}[draw::box [expr {$first_x - $met3_overhang}] \
            [expr {$y0 - $met3_overhang}] [expr {$last_x + $w + $met3_right}] \
            [expr {$y0 + $l + $met3_overhang}]]]
    }

    # bottom-plate frame
    set inner_x1 [expr {$x + $frame + $overlap}]
    set inner_x2 [expr {$x2 - $frame - $overlap}]
    set inner_y1 [expr {$y + $frame + $overlap}]
    set inner_y2 [expr {$y2 - $frame - $overlap}]
    set frame_boxes [list \
        [draw::box $x $y $x2 $inner_y1] \
        [draw::box $x $inner_y2 $x2 $y2] \
        [draw::box $x $y $inner_x1 $y2] \
        [draw::box $inner_x2 $y $x2 $y2]]
    foreach side $frame_boxes {
        lappend rects [list metal3 {*}$side]
    }

    # dummy ring, plates shorted
    set via [draw::rule via3.size]
    set via_gap [draw::rule capm.via3_space]
    set metal4_enclosure [draw::rule via3.met4_enclosure]
    foreach unit $units {
        lassign $unit row col x0 y0 net
        if {$net ne ""} {
            continue
        }
        set centre_x [expr {$x0 + $w / 2.0}]
        set centre_y [expr {$y0 + $l / 2.0}]
        set half_width [expr {min($ring_via_half, $w / 2.0 - $plate_inset)}]
        if {$col < 0 || $col >= $cols} {
            set half_height [expr {min($ring_tie_half, $l / 2.0 - $plate_inset)}]
            lappend rects [list metal4 {*}[draw::box $centre_x [expr {$centre_y - $half_height}] \
                [expr {$x0 + $w + $strip_x1 + $overlap}] [expr {$centre_y + $half_height}]]]
        } elseif {$row < 0} {
            set via_y2 [expr {$y0 - $via_gap}]
            set via_y1 [expr {$via_y2 - $via}]
            lappend rects [list via3 {*}[draw::box [expr {$centre_x - $half_width}] $via_y1 \
                [expr {$centre_x + $half_width}] $via_y2]]
            lappend rects [list metal4 {*}[draw::box \
                [expr {$centre_x - $half_width - $metal4_enclosure}] \
                [expr {$via_y1 - $metal4_enclosure}] \
                [expr {$centre_x + $half_width + $metal4_enclosure}] \
                [expr {$y0 + $plate_inset + $overlap}]]]
        } else {
            set via_y1 [expr {$y0 + $l + $via_gap}]
            set via_y2 [expr {$via_y1 + $via}]
            lappend rects [list via3 {*}[draw::box [expr {$centre_x - $half_width}] $via_y1 \
                [expr {$centre_x + $half_width}] $via_y2]]
            lappend rects [list metal4 {*}[draw::box \
                [expr {$centre_x - $half_width - $metal4_enclosure}] \
                [expr {$y0 + $l - $plate_inset - $overlap}] \
                [expr {$centre_x + $half_width + $metal4_enclosure}] \
                [expr {$via_y2 + $metal4_enclosure}]]]
        }
    }

    # bridges between stacked units
    for {set row 0} {$row < $rows - 1} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            if {[lindex $map $row $col] ne [lindex $map [expr {$row + 1}] $col]} {
                continue
            }
            lassign [dict get $corners $row,$col] x0 y0
            set centre_x [expr {$x0 + $w / 2.0}]
            lappend rects [list metal4 {*}[draw::box [expr {$centre_x - $half_plate}] \
                [expr {$y0 + $l - $plate_inset - $overlap}] [expr {$centre_x + $half_plate}] \
                [expr {$y0 + $pitch_y + $plate_inset + $overlap}]]]
        }
    }

    # buses, stubs and exits
    set tops [dict create]
    foreach net $nets side $sides {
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
        set exit_x2 [expr {$exit_x + $w + $strip_x1 - $metal4_space}]
        set exit_x1 [expr {$exit_x2 - $bus}]
        if {$side eq "bottom"} {
            set bus_y [expr {$y0 - $gap_y / 2.0}]
        } else {
            set bus_y [expr {$y0 + $l + $gap_y / 2.0}]
        }
        set bus_x1 [expr {$first_x + $w / 2.0 - $half_plate}]
        set bus_x2 [expr {max($last_x + $w / 2.0 + $half_plate, $exit_x2)}]
        lappend rects [list metal4 {*}[draw::box $bus_x1 [expr {$bus_y - $bus / 2.0}] \
            $bus_x2 [expr {$bus_y + $bus / 2.0}]]]

        foreach col $columns {
            lassign [dict get $corners $row,$col] x0
            set centre_x [expr {$x0 + $w / 2.0}]
            if {$side eq "bottom"} {
                set stub [draw::box [expr {$centre_x - $half_plate}] $bus_y \
                    [expr {$centre_x + $half_plate}] [expr {$y0 + $plate_inset + $overlap}]]
            } else {
                set stub [draw::box [expr {$centre_x - $half_plate}] \
                    [expr {$y0 + $l - $plate_inset - $overlap}] [expr {$centre_x + $half_plate}] $bus_y]
            }
            lappend rects [list metal4 {*}$stub]
        }

        if {$side eq "bottom"} {
            set exit [draw::box $exit_x1 $y $exit_x2 $bus_y]
            set terminal [draw::box $exit_x1 $y $exit_x2 [expr {$y + $frame}]]
        } else {
            set exit [draw::box $exit_x1 $bus_y $exit_x2 $y2]
            set terminal [draw::box $exit_x1 [expr {$y2 - $frame}] $exit_x2 $y2]
        }
        lappend rects [list metal4 {*}$exit]
        dict set tops $net [dict create layer metal4 box $terminal side $side]
    }

    return [dict create rects $rects units $units nets $nets tops $tops cover $cover \
        frame $frame_boxes bbox [draw::box $x $y $x2 $y2]]
}

# ------------------------------------------------------------------
# mim_array
# ------------------------------------------------------------------

# Plan of the array that mim_array would draw with the same options,
# so that a caller can place it before drawing
proc mim_array::preview {x y args} {
    variable defaults
    return [plan $x $y [draw::options mim_array $defaults $args]]
}

# array in the edit cell
proc mim_array {x y args} {
    set options [draw::options mim_array $mim_array::defaults $args]
    set plan [mim_array::plan $x $y $options]
    set w    [dict get $options w]
    set l    [dict get $options l]
    set name [dict get $options name]

    set saved_units [units]
    units microns

    # devices
    set overhang [draw::rule mimgen.met3_overhang]
    foreach unit [dict get $plan units] {
        lassign $unit row col x0 y0 net
        set role [expr {$net eq "" ? "dummy" : "unit"}]
        set instance ${name}_${role}_[expr {$row + 1}]_[expr {$col + 1}]
        set corner_x [draw::snap [expr {$x0 - $overhang}]]
        set corner_y [draw::snap [expr {$y0 - $overhang}]]
        box values ${corner_x}um ${corner_y}um ${corner_x}um ${corner_y}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $w l $l \
            ccov [expr {max(1, round([dict get $options cover]))}]
        select cell $instance
        move to ${corner_x}um ${corner_y}um

        # placement check
        select cell $instance
        lassign [box values] placed_x1 placed_y1 placed_x2 placed_y2
        if {abs($placed_x1 - $corner_x) > 0.001 || abs($placed_y1 - $corner_y) > 0.001
                || abs(($placed_y2 - $placed_y1) - ($l + 2 * $overhang)) > 0.001} {
            units $saved_units
            error "mim_array: generator placed $instance at\
                {$placed_x1 $placed_y1 $placed_x2 $placed_y2}, expected corner {$corner_x $corner_y}"
        }
    }

    # wiring
    select clear
    draw::paint_rects [dict get $plan rects]

    set result [dict create tops [dict get $plan tops] nets [dict get $plan nets] \
        bottom [dict create layer metal3 box [lindex [dict get $plan frame] 2]] \
        frame [dict get $plan frame] bbox [dict get $plan bbox]]

    # labels
    dict for {terminal net} [dict get $options labels] {
        if {$terminal eq "bottom"} {
            draw::label [dict get $result bottom] $net
        } else {
            draw::label [dict get $result tops $terminal] $net
        }
    }

    units $saved_units
    return $result
}
