# ------------------------------------------------------------------
# all.tcl  runs every tcltest file in tests/
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]]
configure {*}$argv

# Each file runs in its own tclsh, and any failing or crashing file fails the run
if {[runAllTests]} {
    exit 1
}
exit 0
