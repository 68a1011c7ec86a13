#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# rc_crossings.tcl  rc testbench at the transistor and passive crossings
# ------------------------------------------------------------------

# Run from the project root after a sign-off run of rcdd_dac, which
# leaves the extracted rc_core and the header of each locked corner. The
# netlist is read with the tied-junction double count removed. Rows with
# passives "-" keep the locked header and scale every extracted wiring
# capacitor by the MiM factor of that corner against tt.

source [file join [file dirname [file dirname [file normalize [info script]]]] rc_tied.tcl]

namespace eval crossings {
    #   name         from  passives  temp  vdd   wiring
    variable table {
        ss_fastpass  ss    low       85    1.62  extracted
        ff_slowpass  ff    high     -40    1.98  extracted
        ss_wiring    ss    -         85    1.62  mim
        ff_wiring    ff    -        -40    1.98  mim
    }
}

# Header of a locked corner with its passive files swapped
proc crossings::header {text passives temp vdd} {
    set swapped 0
    foreach kind {res cap} {
        foreach level {high low} {
            if {$level eq $passives} continue
            set count [regsub -all "parameters_${kind}_$level" $text "parameters_${kind}_$passives" text]
            incr swapped $count
        }
    }
    set other [expr {$passives eq "high" ? "low" : "high"}]
    incr swapped [regsub -all "res_${other}__cap_${other}" $text "res_${passives}__cap_${passives}" text]
    if {$swapped != 4} {
        error "expected four passive includes to swap in the header, found $swapped"
    }
    if {![regsub -line {^\.temp\s+\S+$} $text ".temp $temp" text] ||
        ![regsub -line {^\.param vdd=\S+$} $text ".param vdd=$vdd" text]} {
        error "the header has no .temp or no vdd parameter line"
    }
    return $text
}

# Every plain capacitor of the netlist scaled by factor
proc crossings::scale_wiring {text factor} {
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^c\S*\s} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 4} {
                error "capacitor line is not name, two nets and a value: $line"
            }
            set farads [units::number [lindex $fields 3] "capacitor [lindex $fields 0]"]
            set line [join [lreplace $fields 3 3 [format %.6g [expr {$farads * $factor}]]]]
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "the netlist has no wiring capacitor to scale"
    }
    return [join $lines \n]
}

proc crossings::main {root} {
    variable table
    set signoff_dir [file join $root build signoff rcdd_dac]
    set out_dir     [file join $root build studies crossings]

    set extracted [file join $signoff_dir netlists rc_core.spice]
    lassign [tied::correct [tied::read_text $extracted] $extracted] text changes
    file mkdir $out_dir
    set netlist [file join $out_dir rc_core.spice]
    tied::write_text $netlist $text
    foreach change $changes {
        puts [format "corrected %s on %s, %s from %.4g to %.4g" [dict get $change device] \
            [dict get $change net] [dict get $change key] [dict get $change from] [dict get $change to]]
    }

    set tt_header [file join $signoff_dir spec rc tt header.spice]
    set tt [tied::rc_run $root $netlist $tt_header [file join $out_dir tt]]

    puts [format "%-12s %4s %-5s %5s %5s %7s  %10s %10s %10s" \
        crossing fet res,cap temp vdd wiring td_ns expected_ns error_pct]
    foreach {name from passives temp vdd wiring} $table {
        set locked [tied::read_text [file join $signoff_dir spec rc $from header.spice]]
        set folder [file join $out_dir $name]
        file delete -force $folder
        file mkdir $folder
        set header [file join $folder header.spice]
        if {$passives eq "-"} {
            tied::write_text $header $locked
        } else {
            tied::write_text $header [header $locked $passives $temp $vdd]
        }

        set factor 1.0
        set deck_netlist $netlist
        if {$wiring eq "mim"} {
            set plain [tied::rc_run $root $netlist $header [file join $folder plain]]
            set factor [expr {[dict get $plain c_unit_ff] / [dict get $tt c_unit_ff]}]
            set deck_netlist [file join $folder rc_core.spice]
            tied::write_text $deck_netlist [scale_wiring $text $factor]
        }
        set figures [tied::rc_run $root $deck_netlist $header [file join $folder run]]
        puts [format "%-12s %4s %-5s %5s %5s %7.4f  %10.4f %10.4f %+10.3f" $name $from $passives \
            $temp $vdd $factor [dict get $figures td_ns] [dict get $figures expected_ns] \
            [dict get $figures td_error_pct]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main [pwd]} message]} {
        puts stderr "rc_crossings: $message"
        exit 1
    }
}
