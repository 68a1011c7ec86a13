#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# rc_crossings.tcl  rc testbench at the transistor and passive crossings
# ------------------------------------------------------------------

# Run from the project root after a sign-off run of rcdd_dac, which
# leaves the extracted rc_core and the header of each locked corner. The
# netlist is read with the tied-junction double count removed. Rows with
# passives "-" keep the locked header and scale every extracted wiring
# capacitor by the MiM factor of that corner against tt.

set benches [file dirname [file dirname [file normalize [info script]]]]
source [file join $benches rc.tcl]
source [file join $benches rc_tied.tcl]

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

# Every capacitor of the netlist's subcircuits scaled by factor, found by
# the unit parser of the testbench
proc crossings::scale_wiring {text factor} {
    set parsed [units::parse $text netlist]
    set lines [split $text \n]
    set count 0
    dict for {cell body} [dict get $parsed cells] {
        foreach capacitor [dict get $body capacitors] {
            set index [expr {[dict get $capacitor line] - 1}]
            set fields [regexp -all -inline {\S+} [lindex $lines $index]]
            if {[llength $fields] != 4} {
                error "netlist line [dict get $capacitor line]: capacitor is continued on the next line"
            }
            lset fields 3 [format %.6g [expr {[dict get $capacitor farads] * $factor}]]
            lset lines $index [join $fields]
            incr count
        }
    }
    if {$count == 0} {
        error "the netlist has no wiring capacitor to scale"
    }
    return [join $lines \n]
}

# C_d unit of the netlist at the corner of header, from the unit run of
# the testbench
proc crossings::cd_unit_ff {root netlist header folder} {
    file delete -force $folder
    file mkdir $folder
    rc::spiceinit $folder
    set sizing [rc::load_sizing [file join $root build sizing params.tcl]]
    lassign [rc::drawn_units [units::read_file $netlist] $sizing] rd cd
    return [dict get [rc::unit_values $folder $header $rd $cd] c_ff]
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
        puts "corrected [tied::describe $change]"
    }

    set tt_unit [cd_unit_ff $root $netlist [file join $signoff_dir spec rc tt header.spice] \
        [file join $out_dir tt]]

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
            set factor [expr {[cd_unit_ff $root $netlist $header [file join $folder units]] / $tt_unit}]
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
