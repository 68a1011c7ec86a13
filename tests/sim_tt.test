# ------------------------------------------------------------------
# sim_tt.test  typical-corner bench run for make
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set driver  [file join $root benches sim_tt.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sim_tt_[pid]]
file mkdir $scratch
source $driver

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------

set figures "rc tt: td_error_pct=6.6468, td_ns=5.3366, expected_ns=5.004"
set met     "row rc, met: 1.2 % (at least -3.23, at most 3.23) at tt"
set missed  "row rc, missed: 6.64677 % (at least -3.23, at most 3.23) at tt"
set void    "row rc, not measured: 1 of 1 runs gave no value: at tt, the command of bench rc exited with 3"
set other   "row tau, missed: 70 ps (at most 60) at tt"

proc verdict {status args} {
    set result [sim_tt::classify [join $args \n] $status]
    list [llength [dict get $result problems]] [dict keys [dict get $result rows]]
}

# A stand-in for signoff that prints text and exits with status
proc stub {text status} {
    global scratch
    set bin [file join $scratch bin]
    file mkdir $bin
    set channel [open [file join $bin signoff] w]
    puts $channel "#!/bin/sh"
    puts $channel "cat <<'END'"
    puts $channel $text
    puts $channel "END"
    puts $channel "exit $status"
    close $channel
    file attributes [file join $bin signoff] -permissions 0755
    return $bin
}

proc run_driver {bin} {
    global driver env
    set saved $env(PATH)
    set env(PATH) "$bin:$saved"
    set status [catch {exec tclsh $driver signoff/rcdd_dac.toml rc 2>@1} output]
    set env(PATH) $saved
    return [list $status $output]
}

# ------------------------------------------------------------------
# classification
# ------------------------------------------------------------------

test sim-met {a met row is no problem} -body {
    verdict 0 $figures $met
} -result {0 rc}

test sim-missed {a missed row is reported, not a failure} -body {
    verdict 1 $figures $missed
} -result {0 rc}

test sim-not-measured {a row without a value fails} -body {
    verdict 1 $figures $void
} -result {1 rc}

test sim-error {a configuration that cannot be read fails} -body {
    verdict 2 "SIGNOFF ERROR: there is no bench nosuch; there are: rc"
} -result {2 {}}

test sim-no-row {output without a row line fails} -body {
    verdict 0 $figures
} -result {1 {}}

test sim-missed-then-void {a void row after a missed one fails} -body {
    verdict 1 $figures $other $void
} -result {1 {tau rc}}

test sim-void-then-missed {a void row before a missed one fails} -body {
    verdict 1 $figures $void $other
} -result {1 {rc tau}}

test sim-met-and-missed {met and missed rows in either order pass} -body {
    list [verdict 1 $met $other] [verdict 1 $other $met]
} -result {{0 {rc tau}} {0 {tau rc}}}

test sim-status-zero-with-miss {exit 0 beside a missed row is contradictory} -body {
    verdict 0 $figures $missed
} -result {1 rc}

test sim-status-one-all-met {exit 1 with every row met is contradictory} -body {
    verdict 1 $figures $met
} -result {1 rc}

# ------------------------------------------------------------------
# driver
# ------------------------------------------------------------------

test sim-driver-miss {the driver exits 0 and names the missed row} -body {
    lassign [run_driver [stub "$figures\n$missed" 1]] status output
    list $status [regexp {sim_tt: row rc MISSED at tt: 6.64677 %} $output] [regexp {td_error_pct=6.6468} $output]
} -result {0 1 1}

test sim-driver-void {the driver fails when the bench gave no value} -body {
    lassign [run_driver [stub "$void" 1]] status output
    list $status [regexp {sim_tt: row rc not measured} $output]
} -result {1 1}

test sim-driver-usage {the driver fails without its arguments} -body {
    catch {exec tclsh $driver 2>@1} output
} -result 1

cleanupTests
file delete -force $scratch
