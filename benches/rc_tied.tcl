#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# rc_tied.tcl  rc row with tied-terminal junctions counted once
# ------------------------------------------------------------------

# Magic 8.3 writes the whole diffusion of a net onto one terminal of a
# transistor whose source and drain are both on that net, on top of the
# per-terminal areas that the other transistors of the net already
# carry. The S1D dummy of rc_core has both terminals on X, so X gets its
# junction twice. This driver removes the double count from a copy of
# the extracted netlist and holds the rc testbench on it to the rc row.

source [file join [file dirname [file normalize [info script]]] units.tcl]

namespace eval tied {
    variable corners {tt ss ff}
    variable terminals {
        drain  0 ad pd
        source 2 as ps
    }
}

# ------------------------------------------------------------------
# correction
# ------------------------------------------------------------------

proc tied::is_transistor {device} {
    return [expr {[llength [dict get $device nodes]] == 4 &&
        [regexp {fet} [dict get $device model]]}]
}

proc tied::param {device key source} {
    set params [dict get $device params]
    if {![dict exists $params $key]} {
        error "tied: $source line [dict get $device line]: [dict get $device written] has no $key"
    }
    return [units::number [dict get $params $key] "$source line [dict get $device line]: $key"]
}

# Sums of area and perimeter of every transistor terminal on each net
proc tied::net_sums {devices source} {
    variable terminals
    set sums [dict create]
    foreach device $devices {
        if {![is_transistor $device]} continue
        foreach {side index area_key perimeter_key} $terminals {
            set net [lindex [dict get $device nodes] $index]
            foreach {kind key} [list area $area_key perimeter $perimeter_key] {
                dict set sums $net $kind [expr {[dict_value $sums $net $kind] + \
                    [param $device $key $source]}]
            }
        }
    }
    return $sums
}

proc tied::dict_value {sums net key} {
    if {[dict exists $sums $net $key]} {
        return [dict get $sums $net $key]
    }
    return 0.0
}

# Changes that count each junction once. A terminal of a tied transistor
# that carries at least as much as every other terminal of its net
# together holds the net total, and keeps only what the others lack.
# Area and perimeter are judged apart, and a value at zero is left.
proc tied::changes {devices source} {
    variable terminals
    set sums [net_sums $devices $source]
    set result {}
    foreach device $devices {
        if {![is_transistor $device]} continue
        lassign [dict get $device nodes] drain - source_net
        if {$drain ne $source_net} continue
        foreach {side index area_key perimeter_key} $terminals {
            foreach {kind key} [list area $area_key perimeter $perimeter_key] {
                set value [param $device $key $source]
                set others [expr {[dict get $sums $drain $kind] - $value}]
                if {$value <= 0.0 || $value < $others} continue
                set kept [expr {max(0.0, $value - $others)}]
                lappend result [dict create device [dict get $device written] \
                    line [dict get $device line] net $drain key $key from $value to $kept]
            }
        }
    }
    return $result
}

proc tied::describe {change} {
    format "%s on %s, %s from %.4g to %.4g" [dict get $change device] [dict get $change net] \
        [dict get $change key] [dict get $change from] [dict get $change to]
}

# Returns the corrected text and the list of changes. Only transistors
# inside subcircuits are read, as Magic writes them.
proc tied::correct {text {source netlist}} {
    set parsed [units::parse $text $source]
    set changes {}
    dict for {cell body} [dict get $parsed cells] {
        lappend changes {*}[changes [dict get $body devices] $source]
    }

    set lines [split $text \n]
    foreach change $changes {
        set index [expr {[dict get $change line] - 1}]
        set key [dict get $change key]
        set old [lindex $lines $index]
        set count [regsub -nocase "(\\s$key\\s*=\\s*)\\S+" $old \
            "\\1[format %.6g [dict get $change to]]" new]
        if {$count != 1} {
            error "tied: $source line [dict get $change line]: $key is not on the first line of\
                [dict get $change device]"
        }
        lset lines $index $new
    }
    return [list [join $lines \n] $changes]
}

# ------------------------------------------------------------------
# rc row
# ------------------------------------------------------------------

proc tied::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc tied::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Bounds of a project row of a sign-off configuration
proc tied::row_limits {text row} {
    set blocks [regexp -all -inline -line {^\[\[spec\]\](?:\n(?!\[).*)*} $text]
    foreach block $blocks {
        if {![regexp -line "^name\\s*=\\s*\"$row\"\\s*$" $block]} continue
        if {![regexp -line {^min\s*=\s*(\S+)\s*$} $block -> low] ||
            ![regexp -line {^max\s*=\s*(\S+)\s*$} $block -> high] ||
            ![string is double -strict $low] || ![string is double -strict $high]} {
            error "row $row has no numeric min and max"
        }
        return [list $low $high]
    }
    error "no row named $row"
}

# Figures of a row at each corner from the values table of a sign-off run
proc tied::signoff_figures {text row corners} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "the values table does not start with its header line"
    }
    set figures [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "unparsed line of the values table: $line"
        }
        lassign $fields name where value
        if {$name ne $row} continue
        if {![string is double -strict $value]} {
            error "row $row at $where is not a number: $value"
        }
        dict set figures $where $value
    }
    foreach corner $corners {
        if {![dict exists $figures $corner]} {
            error "the values table has no row $row at $corner"
        }
    }
    return $figures
}

proc tied::status {figure low high} {
    return [expr {$figure >= $low && $figure <= $high ? "met" : "missed"}]
}

proc tied::header_vdd {text path} {
    if {![regexp -line {^\.param vdd=(\S+)\s*$} $text -> vdd] || ![string is double -strict $vdd]} {
        error "$path has no vdd parameter line"
    }
    return $vdd
}

# Runs the rc testbench on netlist with a header of a sign-off run and
# returns every figure it prints. The supply is read from the header.
proc tied::rc_run {root netlist header folder} {
    global env
    file delete -force $folder
    file mkdir $folder
    set env(SIGNOFF_HEADER)  $header
    set env(SIGNOFF_NETLIST) $netlist
    set env(SIGNOFF_DIR)     $folder
    set env(SIGNOFF_VDD)     [header_vdd [read_text $header] $header]
    if {[catch {exec tclsh [file join $root benches rc.tcl] 2>@1} output]} {
        error "rc testbench failed on $netlist: $output"
    }
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)$} $output] {
        dict set figures $name $value
    }
    foreach name {td_error_pct td_ns expected_ns c_unit_ff} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "rc testbench printed no $name on $netlist"
        }
    }
    return $figures
}

proc tied::main {root} {
    variable corners
    set signoff_dir [file join $root build signoff rcdd_dac]
    set out_dir     [file join $root build tied]
    set extracted   [file join $signoff_dir netlists rc_core.spice]
    lassign [row_limits [read_text [file join $root signoff rcdd_dac.toml]] rc] low high
    set extracted_figures [signoff_figures [read_text [file join $signoff_dir spec values.csv]] rc $corners]

    lassign [correct [read_text $extracted] $extracted] text changes
    file mkdir $out_dir
    set corrected [file join $out_dir rc_core.spice]
    write_text $corrected $text
    if {[llength $changes] == 0} {
        puts "tied: no tied-terminal junction is counted twice in $extracted"
    }
    foreach change $changes {
        puts "tied: [describe $change]"
    }

    puts [format "%-6s %12s %12s  %s" corner signoff_pct corrected_pct row]
    set failed 0
    foreach corner $corners {
        set header [file join $signoff_dir spec rc $corner header.spice]
        set as_extracted [dict get $extracted_figures $corner]
        set figure [dict get [rc_run $root $corrected $header \
            [file join $out_dir $corner corrected]] td_error_pct]
        set status [status $figure $low $high]
        if {$status eq "missed"} {
            set failed 1
        }
        puts [format "%-6s %+12.4f %+12.4f  %s (%g to %g %%)" $corner $as_extracted $figure \
            $status $low $high]
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tied::main [pwd]} failed]} {
        puts stderr "rc_tied: $failed"
        exit 1
    }
    exit $failed
}
