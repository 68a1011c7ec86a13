# ------------------------------------------------------------------
# ci_count.test  closing count of the CI log
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set counter [file join $root .ci count.tcl]
source $counter

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ci_count_[pid]]
file mkdir $scratch

set totals "all.tcl:\tTotal\t5\tPassed\t5\tSkipped\t0\tFailed\t0"
set good "$totals\nSIGNOFF PASS primitives: 8 passed\nSIGNOFF OPEN rcdd_dac (not signed off): 3 passed"
set configurations {primitives rcdd_dac}

proc count {text status} {
    lassign [closing $text $::configurations $status] lines code
    list [lindex $lines end] $code
}

proc run_counter {text status} {
    set log [file join $::scratch log.txt]
    set channel [open $log w]
    puts $channel $text
    close $channel
    set code [catch {exec tclsh $::counter $log $status} output]
    list $code $output
}

# ------------------------------------------------------------------
# own tests
# ------------------------------------------------------------------

test count-clean {the count is that of the own tests, verdicts apart} -body {
    lassign [closing $good $configurations 0] lines code
    list $lines $code
} -result {{{signoff primitives   PASS} {signoff rcdd_dac     OPEN} {5 passed, 0 failed}} 0}

test count-failed-tests {failed and skipped tests count as failed} -body {
    count [string map {"Passed\t5\tSkipped\t0\tFailed\t0" "Passed\t2\tSkipped\t1\tFailed\t2"} $good] 0
} -result {{2 passed, 3 failed} 1}

test count-no-totals {a log without the tcltest totals fails} -body {
    count "SIGNOFF PASS primitives\nSIGNOFF OPEN rcdd_dac" 0
} -result {{0 passed, 1 failed} 1}

test count-two-totals {a log with two totals lines fails} -body {
    count "$totals\n$good" 0
} -result {{0 passed, 1 failed} 1}

test count-garbled-totals {totals that do not add up fail} -body {
    test_totals "all.tcl:\tTotal\t9\tPassed\t5\tSkipped\t0\tFailed\t0"
} -returnCodes error -match glob -result {unbalanced*}

test count-zero-tests {a run of no test fails} -body {
    list [catch {test_totals "all.tcl:\tTotal\t0\tPassed\t0\tSkipped\t0\tFailed\t0"} message] $message \
        [count [string map [list $totals "all.tcl:\tTotal\t0\tPassed\t0\tSkipped\t0\tFailed\t0"] $good] 0]
} -result {1 {the tcltest totals count no test} {{0 passed, 1 failed} 1}}

# ------------------------------------------------------------------
# verdicts
# ------------------------------------------------------------------

test count-fail-verdict {a failed sign-off adds a failure} -body {
    count [string map {"SIGNOFF OPEN rcdd_dac" "SIGNOFF FAIL rcdd_dac"} $good] 0
} -result {{5 passed, 1 failed} 1}

test count-missing-verdict {a configuration without a verdict fails} -body {
    lassign [closing $good {primitives rcdd_dac quantizer} 0] lines code
    list [lindex $lines 2] [lindex $lines end] $code
} -result {{signoff quantizer    none} {5 passed, 1 failed} 1}

test count-verdicts-not-counted {PASS and OPEN add nothing to the passed count} -body {
    list [count $good 0] [count $totals\nSIGNOFF\ OPEN\ primitives\nSIGNOFF\ OPEN\ rcdd_dac 0]
} -result {{{5 passed, 0 failed} 0} {{5 passed, 0 failed} 0}}

test count-two-verdicts {two verdicts for one configuration fail in either order} -body {
    list [count "$good\nSIGNOFF FAIL rcdd_dac" 0] [count "$totals\nSIGNOFF PASS primitives\nSIGNOFF FAIL rcdd_dac\nSIGNOFF OPEN rcdd_dac" 0]
} -result {{{5 passed, 1 failed} 1} {{5 passed, 1 failed} 1}}

# ------------------------------------------------------------------
# make status
# ------------------------------------------------------------------

test count-status-guard {a failed make with a clean log still fails} -body {
    lassign [closing $good $configurations 2] lines code
    list [lrange $lines end-1 end] $code
} -result {{{ci: make test exited with 2} {5 passed, 1 failed}} 1}

test count-status-with-failures {a failed make with failed tests adds no extra failure} -body {
    count [string map {"Passed\t5\tSkipped\t0\tFailed\t0" "Passed\t4\tSkipped\t0\tFailed\t1"} $good] 2
} -result {{4 passed, 1 failed} 1}

test count-script-status {the script exits non-zero on a failed make} -body {
    run_counter $good 2
} -result "1 {signoff primitives   PASS\nsignoff rcdd_dac     OPEN\nci: make test exited with 2\n5 passed, 1 failed\nchild process exited abnormally}"

test count-script-clean {the script exits 0 on a clean log} -body {
    run_counter $good 0
} -result "0 {signoff primitives   PASS\nsignoff rcdd_dac     OPEN\n5 passed, 0 failed}"

test count-script-missing-log {a missing log fails} -body {
    lindex [list [catch {exec tclsh $counter [file join $scratch none.txt] 0} output] $output] 0
} -result 1

test count-script-garbled-status {a status that is not a number fails} -body {
    lindex [run_counter $good abc] 0
} -result 1

# ------------------------------------------------------------------
# test runner
# ------------------------------------------------------------------

test count-all-no-match {tests/all.tcl fails when no test file matches} -body {
    set code [catch {exec tclsh [file join $root tests all.tcl] -file no_such_*.test} output]
    list $code [regexp {no test file matches} $output]
} -result {1 1}

cleanupTests
file delete -force $scratch
