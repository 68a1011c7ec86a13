#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# count.tcl  closing count of the CI log
# ------------------------------------------------------------------

set configurations {primitives rcdd_dac}

# ------------------------------------------------------------------
# own tests
# ------------------------------------------------------------------

proc test_totals {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^all\.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> total pass skip fail]} {
            if {$pass + $skip + $fail != $total} {
                error "unbalanced tcltest totals: $line"
            }
            lappend found [list $total $pass $skip $fail]
        }
    }
    if {[llength $found] != 1} {
        error "expected one tcltest totals line, found [llength $found]"
    }
    lassign [lindex $found 0] total pass skip fail
    if {$total == 0} {
        error "the tcltest totals count no test"
    }
    return [list $pass [expr {$skip + $fail}]]
}

# ------------------------------------------------------------------
# sign-off verdicts
# ------------------------------------------------------------------

# Verdict of each configuration: none, or several when the log holds
# more than one, which counts as a failure as none does
proc verdicts {text configurations} {
    set result {}
    foreach name $configurations {
        set verdicts [lmap {line verdict} [regexp -all -inline -line "^SIGNOFF (\\w+) $name\\M" $text] {
            set verdict
        }]
        switch -- [llength $verdicts] {
            0       { set verdict none }
            1       { set verdict [lindex $verdicts 0] }
            default { set verdict "several ([join $verdicts {, }])" }
        }
        lappend result $name $verdict
    }
    return $result
}

# ------------------------------------------------------------------
# closing lines
# ------------------------------------------------------------------

# Returns the lines to print and the exit status. The count is that of
# the project's own tests; a configuration that is neither PASS nor OPEN
# and a make that failed each add one failure, so that a failing CI never
# closes on "0 failed".
proc closing {text configurations status} {
    set lines {}
    set extra 0
    if {[catch {test_totals $text} totals]} {
        lappend lines "ci: $totals"
        set totals {0 0}
        incr extra
    }
    lassign $totals passed failed

    foreach {name verdict} [verdicts $text $configurations] {
        lappend lines [format "signoff %-12s %s" $name $verdict]
        if {$verdict ni {PASS OPEN}} {
            incr extra
        }
    }
    if {$status != 0 && $failed + $extra == 0} {
        lappend lines "ci: make test exited with $status"
        incr extra
    }
    incr failed $extra
    lappend lines "$passed passed, $failed failed"
    return [list $lines [expr {$failed > 0 || $status != 0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv log status
    if {[catch {
        set channel [open $log]
        set text [read $channel]
        close $channel
    } message]} {
        puts "ci: $message"
        puts "0 passed, 1 failed"
        exit 1
    }
    if {![string is integer -strict $status]} {
        puts "ci: make status '$status' is not a number"
        puts "0 passed, 1 failed"
        exit 1
    }
    lassign [closing $text $configurations $status] lines code
    puts [join $lines \n]
    exit $code
}
