# ------------------------------------------------------------------
# units.tcl  finds passive units in a SPICE netlist
# ------------------------------------------------------------------

package provide units 1.0

namespace eval units {
    # Relative size tolerance, the same as the LVS size match. Magic
    # writes a 4.885 um resistor as l=4.89, so an exact compare fails.
    variable tolerance 0.01

    variable suffixes {
        meg 1e6  mil 25.4e-6  t 1e12  g 1e9  k 1e3
        m 1e-3  u 1e-6  n 1e-9  p 1e-12  f 1e-15
    }

    # Element letters understood, with the fewest fields each can have.
    # Magic writes x, m, r, c, d, q and v, and the project's own
    # netlists add l and i. Any other letter fails.
    variable elements {
        x 2  m 6  r 4  c 4  l 4  d 4  q 4  v 3  i 3
    }
}

# ------------------------------------------------------------------
# reading
# ------------------------------------------------------------------

proc units::read_file {path} {
    if {![file exists $path]} {
        error "units: netlist $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [parse $text $path]
}

# Returns a dict with keys scale (metres per unit, or "" when the
# netlist sets none), top (devices outside any subcircuit), cells
# (name -> dict of ports, devices and capacitors) and spelling (net
# name in lower case -> its first spelling). A device is a dict of
# name, nodes, model, params, line and written (the name as written),
# and a capacitor of name, nodes, farads, line and written.
proc units::parse {text {source netlist}} {
    set scale ""
    set cells [dict create]
    set top {}
    set current ""
    set ports {}
    set devices {}
    set capacitors {}
    set spelling [dict create]

    foreach {number line} [logical_lines $text $source] {
        set lower [string tolower $line]
        set word [lindex [split $lower] 0]

        # control cards
        if {[string index $word 0] eq "."} {
            switch -- $word {
                .subckt {
                    if {$current ne ""} {
                        error "units: $source line $number: .subckt inside $current"
                    }
                    set fields [tokens $line]
                    if {[llength $fields] < 2} {
                        error "units: $source line $number: .subckt without a name"
                    }
                    set current [string tolower [lindex $fields 1]]
                    set ports {}
                    foreach field [lrange $fields 2 end] {
                        if {[string first = $field] >= 0} break
                        lappend ports [string tolower $field]
                        spell spelling $field
                    }
                    set devices {}
                    set capacitors {}
                }
                .ends {
                    if {$current eq ""} {
                        error "units: $source line $number: .ends without .subckt"
                    }
                    dict set cells $current [dict create ports $ports devices $devices \
                        capacitors $capacitors]
                    set current ""
                }
                .option - .options - .opt {
                    foreach field [tokens $line] {
                        if {[regexp -nocase {^scale=(.+)$} $field -> value]} {
                            set scale [number $value "$source line $number: scale"]
                        }
                    }
                }
                .end {
                    # ngspice drops .end in an included file and reads on,
                    # so the lines after it are parsed and counted as well.
                    if {$current ne ""} {
                        error "units: $source line $number: .end inside $current"
                    }
                }
                .param - .global {}
                .include - .inc - .lib {
                    error "units: $source line $number: $word is not followed,\
                        units in the file it names would go uncounted"
                }
                default {
                    error "units: $source line $number: unknown card $word"
                }
            }
            continue
        }

        # elements
        set device [element $line $number $source]
        if {$device eq ""} continue
        foreach node [dict get $device spelled] {
            spell spelling $node
        }
        set device [dict remove $device spelled]
        if {[dict exists $device farads]} {
            if {$current ne ""} {
                lappend capacitors $device
            }
        } elseif {$current eq ""} {
            lappend top $device
        } else {
            lappend devices $device
        }
    }

    if {$current ne ""} {
        error "units: $source: subcircuit $current has no .ends (netlist cut short?)"
    }

    # A line cut before its model leaves a net in the model's place
    dict for {name cell} $cells {
        check_models $cells [dict get $cell ports] [dict get $cell devices] $source
    }
    check_models $cells {} $top $source

    return [dict create scale $scale top $top cells $cells spelling $spelling]
}

proc units::spell {variable name} {
    upvar 1 $variable spelling
    set key [string tolower $name]
    if {![dict exists $spelling $key]} {
        dict set spelling $key $name
    }
}

proc units::check_models {cells ports devices source} {
    set nets [dict create]
    foreach net $ports {
        dict set nets $net 1
    }
    foreach device $devices {
        foreach net [dict get $device nodes] {
            dict set nets $net 1
        }
    }
    foreach device $devices {
        set model [dict get $device model]
        if {[dict exists $cells $model]} {
            set expected [llength [dict get $cells $model ports]]
            if {[llength [dict get $device nodes]] != $expected} {
                error "units: $source line [dict get $device line]: [dict get $device name]\
                    has [llength [dict get $device nodes]] nodes, $model has $expected ports"
            }
            continue
        }
        if {[dict exists $nets $model] || [llength [dict get $device nodes]] == 0} {
            error "units: $source line [dict get $device line]: device line cut short,\
                [dict get $device name] has no model after its nodes"
        }
    }
}

# Joins continuation lines and drops comments, returning line numbers
# with the logical lines.
proc units::logical_lines {text source} {
    set result {}
    set number 0
    set start 0
    set pending ""
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s+[$;].*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {$pending eq ""} {
                error "units: $source line $number: continuation with no line before it"
            }
            append pending " " [string range $line 1 end]
            continue
        }
        if {$pending ne ""} {
            lappend result $start $pending
        }
        set pending $line
        set start $number
    }
    if {$pending ne ""} {
        lappend result $start $pending
    }
    return $result
}

# Splits a card into fields, with "key = value" joined to key=value
proc units::tokens {line} {
    regsub -all {\s*=\s*} $line = line
    return [regexp -all -inline {\S+} $line]
}

# Parses one element line. Subcircuit instances become devices, plain
# capacitors (name, two nets, value) keep their value, and the other
# kinds are only checked for length.
proc units::element {line number source} {
    variable elements
    set fields [tokens $line]
    set kind [string tolower [string index [lindex $fields 0] 0]]
    if {![dict exists $elements $kind]} {
        error "units: $source line $number: unknown card [lindex $fields 0]"
    }
    if {[llength $fields] < [dict get $elements $kind]} {
        error "units: $source line $number: device line cut short: $line"
    }
    if {$kind eq "c"} {
        if {[llength $fields] != 4 || [string first = $line] >= 0} {
            error "units: $source line $number: capacitor line is not name, two nets and a value: $line"
        }
        lassign $fields name first second value
        return [dict create \
            name    [string tolower $name] \
            nodes   [string tolower [list $first $second]] \
            farads  [number $value "$source line $number"] \
            line    $number \
            written $name \
            spelled [list $first $second]]
    }
    if {$kind ne "x"} {
        return ""
    }

    set positional {}
    set params [dict create]
    foreach field $fields {
        if {[regexp {^([^=]+)=(.*)$} $field -> key value]} {
            if {$value eq ""} {
                error "units: $source line $number: $key has no value: $line"
            }
            dict set params [string tolower $key] $value
        } elseif {[dict size $params] > 0} {
            error "units: $source line $number: node after a parameter: $line"
        } else {
            lappend positional $field
        }
    }
    if {[llength $positional] < 2} {
        error "units: $source line $number: device line cut short: $line"
    }
    return [dict create \
        name    [string tolower [lindex $positional 0]] \
        nodes   [string tolower [lrange $positional 1 end-1]] \
        model   [string tolower [lindex $positional end]] \
        params  $params \
        line    $number \
        written [lindex $positional 0] \
        spelled [lrange $positional 1 end-1]]
}

# ------------------------------------------------------------------
# numbers and sizes
# ------------------------------------------------------------------

# A SPICE number with an optional scale suffix, as a plain double
proc units::number {text context} {
    variable suffixes
    set text [string trim [string tolower $text] "{}' "]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "units: $context: '$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix eq ""} {
        return $value
    }
    foreach {name factor} $suffixes {
        if {[string match $name* $suffix]} {
            return [expr {$value * $factor}]
        }
    }
    error "units: $context: '$text' has an unknown suffix"
}

# A device size in um. With .option scale the value is in units of the
# scale. Without it a suffixed value is in metres, and a plain one is
# in um (the kit's own convention) unless it is below 1e-3, which can
# only be metres.
proc units::size_um {text scale context} {
    set value [number $text $context]
    set plain [regexp {^[-+0-9.e]+$} [string trim [string tolower $text] "{}' "]]
    if {$scale ne ""} {
        return [expr {$value * $scale * 1e6}]
    }
    if {!$plain || abs($value) < 1e-3} {
        return [expr {$value * 1e6}]
    }
    return $value
}

# Width fixed by the model name, as in res_xhigh_po_1p41
proc units::model_width {model} {
    if {[regexp {_([0-9]+)p([0-9]+)$} $model -> whole fraction]} {
        return [expr {double("$whole.$fraction")}]
    }
    return ""
}

proc units::near {value target} {
    variable tolerance
    return [expr {abs($value - $target) <= $tolerance * abs($target)}]
}

# ------------------------------------------------------------------
# searching
# ------------------------------------------------------------------

# Devices of one cell, with the devices of its subcircuit instances
# flattened in, each with its size in um and its multiplicity.
proc units::flat_devices {netlist cell {depth 0}} {
    if {$depth > 50} {
        error "units: subcircuits nest too deep below $cell"
    }
    set cells [dict get $netlist cells]
    set scale [dict get $netlist scale]
    set cell [string tolower $cell]
    if {$cell eq ""} {
        set devices [dict get $netlist top]
    } elseif {[dict exists $cells $cell]} {
        set devices [dict get $cells $cell devices]
    } else {
        error "units: no subcircuit $cell in the netlist"
    }

    set result {}
    foreach device $devices {
        set model [dict get $device model]
        set params [dict get $device params]
        set context "device [dict get $device name] (line [dict get $device line])"
        set count 1
        foreach key {m mult} {
            if {[dict exists $params $key]} {
                set count [expr {$count * [number [dict get $params $key] "$context: $key"]}]
            }
        }
        if {[dict exists $cells $model]} {
            foreach child [flat_devices $netlist $model [expr {$depth + 1}]] {
                dict set child count [expr {[dict get $child count] * $count}]
                lappend result $child
            }
            continue
        }
        foreach key {w l} {
            dict set device ${key}_um ""
            if {[dict exists $params $key]} {
                dict set device ${key}_um [size_um [dict get $params $key] $scale "$context: $key"]
            }
        }
        dict set device count $count
        lappend result $device
    }
    return $result
}

# Units of one model and drawn size. A unit with both terminals on one
# net is a shorted dummy and is left out, as LVS leaves it out.
proc units::find {netlist cell model w_um l_um} {
    set model [string tolower $model]
    set units {}
    foreach device [flat_devices $netlist $cell] {
        if {[dict get $device model] ne $model} continue
        set context "device [dict get $device name] (line [dict get $device line])"
        set w [dict get $device w_um]
        if {$w eq ""} {
            set w [model_width $model]
        }
        set l [dict get $device l_um]
        if {$w eq "" || $l eq ""} {
            error "units: $context of $model has no [expr {$l eq "" ? "l" : "w"}]"
        }
        set nodes [dict get $device nodes]
        if {[lindex $nodes 0] eq [lindex $nodes 1]} continue
        if {![near $w $w_um] || ![near $l $l_um]} continue
        dict set device w_um $w
        dict set device l_um $l
        lappend units $device
    }
    return $units
}

# Count and mean size of the units, failing when there are none
proc units::summary {netlist cell role model w_um l_um} {
    set units [find $netlist $cell $model $w_um $l_um]
    set count 0
    set w_sum 0.0
    set l_sum 0.0
    foreach unit $units {
        set n [dict get $unit count]
        incr count [expr {int($n)}]
        set w_sum [expr {$w_sum + $n * [dict get $unit w_um]}]
        set l_sum [expr {$l_sum + $n * [dict get $unit l_um]}]
    }
    if {$count == 0} {
        error [format "units: no %s unit (%s, w %g um, l %g um) in %s" \
            $role $model $w_um $l_um [expr {$cell eq "" ? "the netlist" : $cell}]]
    }
    return [dict create count $count model $model \
        w_um [expr {$w_sum / $count}] l_um [expr {$l_sum / $count}]]
}

# Ports of a subcircuit, in order
proc units::ports {netlist cell} {
    set cell [string tolower $cell]
    if {![dict exists $netlist cells $cell]} {
        error "units: no subcircuit $cell in the netlist"
    }
    return [dict get $netlist cells $cell ports]
}
