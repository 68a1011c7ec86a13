#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# zcd_crossings.tcl  zcd_delay testbench at the four corner crossings
# ------------------------------------------------------------------

# Run from the project root after a sign-off run of rcdd_dac, which
# leaves the extracted rc_core and zcd and the header of each locked
# corner. Each crossing takes the header of the locked corner with the
# same transistors, its passives swapped where they differ, and its own
# temperature and supply. The extracted netlists are used as written.

set benches [file dirname [file dirname [file normalize [info script]]]]
source [file join $benches zcd_delay.tcl]
source [file join $benches studies rc_crossings.tcl]

namespace eval zcdcross {
    #   name         from  passives  temp  vdd
    variable table {
        ss_cold      ss    high     -40    1.62
        ff_hot       ff    low       85    1.62
        ss_fastpass  ss    low       85    1.62
        ff_slowpass  ff    high     -40    1.98
    }
    variable figures {step_ps ramp_ps width_ns skew_pct pulses start_before_step z_width_error_pct}
}

# Header of the locked corner from, with passives, temperature and supply
# of the crossing
proc zcdcross::header {text from passives temp vdd} {
    set locked [expr {$from eq "ss" ? "high" : "low"}]
    if {$passives ne $locked} {
        return [crossings::header $text $passives $temp $vdd]
    }
    if {![regsub -line {^\.temp\s+\S+$} $text ".temp $temp" text] ||
        ![regsub -line {^\.param vdd=\S+$} $text ".param vdd=$vdd" text]} {
        error "the header has no .temp or no vdd parameter line"
    }
    return $text
}

proc zcdcross::main {root} {
    variable table
    variable figures
    set signoff_dir [file join $root build signoff rcdd_dac]
    set out_dir     [file join $root build studies zcd_crossings]
    set cells [file join $out_dir cells.spice]
    file mkdir $out_dir
    set text ""
    foreach cell {rc_core zcd} {
        append text [tied::read_text [file join $signoff_dir netlists $cell.spice]] \n
    }
    tied::write_text $cells $text

    set channel [open [file join $root benches zcd_delay.sp] r]
    set deck [lrange [split [read $channel] \n] 1 end]
    close $channel

    puts [format "%-12s %4s %-5s %5s %5s  %s" crossing fet res,cap temp vdd $figures]
    foreach {name from passives temp vdd} $table {
        set locked [tied::read_text [file join $signoff_dir spec rc $from header.spice]]
        set folder [file join $out_dir $name]
        file delete -force $folder
        file mkdir $folder
        file copy $cells [file join $folder cells.spice]
        set lines [list "* zcd_delay at $name" [header $locked $from $passives $temp $vdd] \
            ".include cells.spice" {*}$deck]
        set body [string map [list "{vdd}" $vdd] [join $lines \n]]
        rc::spiceinit $folder
        rc::ngspice $folder run $body
        set values [zcd_delay::figures $folder $vdd]
        lappend values z_width_error_pct [zcd_delay::loaded_width_error $folder [dict get $values width_ns]]
        puts [format "%-12s %4s %-5s %5s %5s  %s" $name $from $passives $temp $vdd \
            [lmap figure $figures {format %.4g [dict get $values $figure]}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {zcdcross::main [pwd]} message]} {
        puts stderr "zcd_crossings: $message"
        exit 1
    }
}
