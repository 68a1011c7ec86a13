# ------------------------------------------------------------------
# ci_run.test  the CI driver script
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set channel [open [file join $root .ci run] r]
set script [read $channel]
close $channel

# ------------------------------------------------------------------
# tests
# ------------------------------------------------------------------

# signoff compares the committed copy with the lock, so CI must not
# refresh the copy from the shared folder first
test ci-run-no-shared {CI names no shared folder and copies no lock} -body {
    list [string first ../shared $script] [regexp {\mrsync\M} $script]
} -result {-1 0}

test ci-run-probes {the apt probes are the packages that the project calls} -body {
    lsort [lmap {line name} [regexp -all -inline {packages="\$packages (\S+)"} $script] {set name}]
} -result {make patch python3-docutils}

test ci-run-closing {CI prints the pending list and closes with the count} -body {
    list [regexp {cat signoff/pending} $script] \
        [regexp {tclsh \.ci/count\.tcl build/ci/make_test\.out \$status\s*$} $script]
} -result {1 1}

cleanupTests
