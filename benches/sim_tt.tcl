#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# sim_tt.tcl  typical-corner bench run for make
# ------------------------------------------------------------------

namespace eval sim_tt {}

# ------------------------------------------------------------------
# output of signoff sim
# ------------------------------------------------------------------

# signoff sim exits 1 both for a missed row and for a run that gave no
# value, so the verdict is read from its row lines. Returns a dict of
# rows (name -> met, missed or a reason) and problems (a list).
proc sim_tt::classify {text status} {
    set rows [dict create]
    set problems {}
    foreach line [split $text \n] {
        if {[regexp {^SIGNOFF ERROR} $line]} {
            lappend problems [string trim $line]
            continue
        }
        if {![regexp {^row (\S+), ([^:]+):(.*)$} $line -> name state detail]} {
            continue
        }
        switch -- $state {
            met      { dict set rows $name met }
            missed   { dict set rows $name "missed:$detail" }
            default  {
                dict set rows $name "$state:$detail"
                lappend problems "row $name $state:$detail"
            }
        }
    }
    if {[dict size $rows] == 0 && [llength $problems] == 0} {
        lappend problems "signoff sim printed no row"
    }

    set missed 0
    dict for {name state} $rows {
        if {[string match missed:* $state]} {
            incr missed
        }
    }
    if {$status ni {0 1}} {
        lappend problems "signoff sim exited with $status"
    } elseif {$status == 0 && $missed > 0} {
        lappend problems "signoff sim exited with 0 although $missed row(s) missed"
    } elseif {$status == 1 && $missed == 0 && [llength $problems] == 0} {
        lappend problems "signoff sim exited with 1 although no row missed"
    }
    return [dict create rows $rows problems $problems]
}

# ------------------------------------------------------------------
# main
# ------------------------------------------------------------------

proc sim_tt::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh benches/sim_tt.tcl CONFIG BENCH"
        return 2
    }
    lassign $arguments config bench
    if {[auto_execok signoff] eq ""} {
        puts stderr "sim_tt: signoff is not on PATH"
        return 1
    }

    set status [catch {exec signoff sim $config $bench --corner tt 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            puts stderr "sim_tt: signoff sim did not run: $output"
            return 1
        }
        set status [lindex $code 2]
    }
    puts $output

    set result [classify $output $status]
    dict for {name state} [dict get $result rows] {
        if {$state eq "met"} {
            puts "sim_tt: row $name met at tt"
        } elseif {[string match missed:* $state]} {
            puts "sim_tt: row $name MISSED at tt:[string range $state 7 end]"
        }
    }
    foreach problem [dict get $result problems] {
        puts stderr "sim_tt: $problem"
    }
    return [expr {[llength [dict get $result problems]] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [sim_tt::main $argv]
}
