#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# count.tcl  closing count of the CI log
# ------------------------------------------------------------------

set configurations {primitives rcdd_dac}

proc count_log {text configurations} {
    set passed 0
    set failed 0
    set totals 0

    foreach line [split $text \n] {
        if {[regexp {^all\.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> total pass skip fail]} {
            if {$pass + $skip + $fail != $total} {
                error "unbalanced tcltest totals: $line"
            }
            incr passed $pass
            incr failed [expr {$fail + $skip}]
            incr totals
        }
    }
    if {$totals != 1} {
        error "expected one tcltest totals line, found $totals"
    }

    foreach name $configurations {
        set verdicts [regexp -all -inline -line "^SIGNOFF (\\w+) $name\\M" $text]
        if {[llength $verdicts] == 0} {
            incr failed
            puts "no verdict for signoff/$name.toml"
            continue
        }
        set verdict [lindex $verdicts end]
        if {$verdict in {PASS OPEN}} {
            incr passed
        } else {
            incr failed
        }
    }
    return [list $passed $failed]
}

if {[info script] eq $::argv0} {
    lassign $argv log status
    if {[catch {
        set channel [open $log]
        set text [read $channel]
        close $channel
        lassign [count_log $text $configurations] passed failed
    } message]} {
        puts "ci: $message"
        puts "0 passed, 1 failed"
        exit 1
    }
    if {$status != 0 && $failed == 0} {
        incr failed
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0 || $status != 0}]
}
