# ------------------------------------------------------------------
# draw.tcl  shared grid, option and paint helpers
# ------------------------------------------------------------------

namespace eval draw {}

# ------------------------------------------------------------------
# rules and grid (pure Tcl)
# ------------------------------------------------------------------

proc draw::rule {key} {
    global rules
    if {![info exists rules] || ![dict exists $rules $key]} {
        error "draw: rule $key is missing from the rule table"
    }
    return [dict get $rules $key]
}

proc draw::snap {value} {
    set grid [rule grid]
    return [expr {round($value / $grid) * $grid}]
}

proc draw::box {x1 y1 x2 y2} {
    set coords {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coords [format %.3f [snap $value]]
    }
    return $coords
}

# Unknown options are an error, so a misspelt option cannot fall back to
# its default without notice.
proc draw::options {caller defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$caller: options come in -key value pairs, got '$arguments'"
    }
    set plain $defaults
    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $defaults $key]} {
            error "$caller: unknown option $option"
        }
        dict set plain $key $value
    }
    return $plain
}

# ------------------------------------------------------------------
# painting and labels
# ------------------------------------------------------------------

# Magic commands are called by their magic:: names, because inside draw
# the bare names resolve to its own procs. Magic rejects a call spelled
# with a leading :: and gives no error message.
proc draw::paint {layer x1 y1 x2 y2} {
    set coords {}
    foreach value [box $x1 $y1 $x2 $y2] {
        lappend coords ${value}um
    }
    magic::box values {*}$coords
    magic::paint $layer
}

proc draw::paint_rects {rects} {
    foreach rect $rects {
        paint {*}$rect
    }
}

proc draw::via1_column {x y1 y2} {
    set half [expr {[rule via1.size] / 2.0}]
    set end  [rule via1.met1_enclosure_end]
    paint metal1 [expr {$x - $half}] [expr {$y1 - $end}] [expr {$x + $half}] [expr {$y2 + $end}]
    paint via1   [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# square via with both metals, centred on x y
proc draw::square_via {type lower upper x y} {
    set half [expr {[rule $type.square_size] / 2.0}]
    set pad  [expr {$half + [rule $type.square_margin]}]
    paint $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint $type  [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc draw::centre_x {box} {
    return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
}

proc draw::centre_y {box} {
    return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
}

proc draw::label {terminal text} {
    set coords {}
    foreach value [dict get $terminal box] {
        lappend coords ${value}um
    }
    magic::box values {*}$coords
    magic::label $text c [dict get $terminal layer]
}

proc draw::port {terminal text} {
    label $terminal $text
    magic::port make
    magic::box values 0 0 0 0
}
