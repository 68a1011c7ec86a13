# ------------------------------------------------------------------
# all.tcl  runs every tcltest file in tests/
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]]
configure {*}$argv

# An empty selection is a failure, never a pass of no test
if {[llength [::tcltest::getMatchingFiles]] == 0} {
    puts stderr "all.tcl: no test file matches [configure -file] in [configure -testdir]"
    exit 1
}

# Each file runs in its own tclsh, and any failing or crashing file fails the run
if {[runAllTests]} {
    exit 1
}
exit 0
