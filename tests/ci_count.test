# ------------------------------------------------------------------
# ci_count.test  closing count of the CI log
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set argv0 test
source [file join [file dirname [file normalize [info script]]] .. .ci count.tcl]

set good "all.tcl:\tTotal\t5\tPassed\t5\tSkipped\t0\tFailed\t0\nSIGNOFF PASS primitives: 8 passed\nSIGNOFF OPEN rcdd_dac (not signed off): 3 passed"

test count-clean {tests and both verdicts count as passed} -body {
    count_log $good {primitives rcdd_dac}
} -result {7 0}

test count-fail-verdict {a failed sign-off counts as failed} -body {
    count_log [string map {"SIGNOFF OPEN rcdd_dac" "SIGNOFF FAIL rcdd_dac"} $good] {primitives rcdd_dac}
} -result {6 1}

test count-missing-verdict {a configuration without a verdict counts as failed} -body {
    count_log $good {primitives rcdd_dac quantizer}
} -result {7 1}

test count-failed-tests {failed and skipped tests count as failed} -body {
    count_log [string map {"Passed\t5\tSkipped\t0\tFailed\t0" "Passed\t2\tSkipped\t1\tFailed\t2"} $good] {primitives rcdd_dac}
} -result {4 3}

test count-no-totals {a log without the tcltest totals fails} -body {
    count_log "SIGNOFF PASS primitives" {primitives}
} -returnCodes error -match glob -result {expected one tcltest totals line*}

test count-garbled-totals {totals that do not add up fail} -body {
    count_log "all.tcl:\tTotal\t9\tPassed\t5\tSkipped\t0\tFailed\t0" {}
} -returnCodes error -match glob -result {unbalanced*}

cleanupTests
