#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# rc_crossings.tcl  rc testbench at the transistor and passive crossings
# ------------------------------------------------------------------

# Run from the project root after a sign-off run of rcdd_dac, which
# leaves the extracted rc_core and the header of each locked corner.

namespace eval crossings {
    #   name         from  passives  temp  vdd
    variable table {
        ss_fastpass  ss    low       85    1.62
        ff_slowpass  ff    high     -40    1.98
    }
}

proc crossings::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path, run signoff run signoff/rcdd_dac.toml first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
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

proc crossings::main {root} {
    variable table
    global env
    set signoff_dir [file join $root build signoff rcdd_dac]
    set out_dir     [file join $root build studies crossings]

    set netlist [file join $signoff_dir netlists rc_core.spice]
    read_text $netlist
    file mkdir $out_dir

    puts [format "%-12s %4s %-5s %5s %5s  %10s %10s %10s" \
        crossing fet res,cap temp vdd td_ns expected_ns error_pct]
    foreach {name from passives temp vdd} $table {
        set header [header [read_text [file join $signoff_dir spec rc $from header.spice]] \
            $passives $temp $vdd]
        set folder [file join $out_dir $name]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder header.spice] w]
        puts $channel $header
        close $channel

        set env(SIGNOFF_HEADER)  [file join $folder header.spice]
        set env(SIGNOFF_NETLIST) $netlist
        set env(SIGNOFF_DIR)     $folder
        set env(SIGNOFF_VDD)     $vdd
        if {[catch {exec tclsh [file join $root benches rc.tcl] 2>@1} output]} {
            error "rc testbench failed at $name: $output"
        }
        set figures [dict create]
        foreach key {td_ns expected_ns td_error_pct} {
            if {![regexp -line "^$key\\s*=\\s*(\\S+)$" $output -> value]} {
                error "rc testbench printed no $key at $name"
            }
            dict set figures $key $value
        }
        puts [format "%-12s %4s %-5s %5s %5s  %10.4f %10.4f %+10.3f" $name $from $passives $temp $vdd \
            [dict get $figures td_ns] [dict get $figures expected_ns] [dict get $figures td_error_pct]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main [pwd]} message]} {
        puts stderr "rc_crossings: $message"
        exit 1
    }
}
