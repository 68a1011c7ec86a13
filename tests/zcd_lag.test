# ------------------------------------------------------------------
# zcd_lag.test  preamplifier ramp lag against its group delay
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches studies zcd_preamp_lag.tcl]
source [file join $root tests kit_header.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] zcd_lag_test_[pid]]
file mkdir $scratch

test lag-agree-inside {a ratio just inside the tolerance agrees} -body {
    list [zcdlag::agrees 200.0 249.0 0.25] [zcdlag::agrees 200.0 151.0 0.25]
} -result {1 1}

test lag-agree-past {a ratio just past the tolerance on either side fails} -body {
    list [zcdlag::agrees 200.0 251.0 0.25] [zcdlag::agrees 200.0 149.0 0.25]
} -result {0 0}

test lag-agree-garbled {a figure that is no positive number fails} -body {
    zcdlag::agrees 200.0 nan 0.25
} -returnCodes error -match glob -result {*not a positive number}

# Second simulation of the zcd_delay figures. The ramp lag of the
# preamplifier is a transient figure and the group delay an ac one, and
# a factor of 2 between them, or a lag of the wrong sign, fails.
test lag-tt {the ramp lag at tt matches the sum of the stage time constants within 25 %} -body {
    set header [file join $scratch tt.spice]
    set channel [open $header w]
    puts $channel [kit_corner_header tt]
    close $channel
    set result [zcdlag::measure $header [file join $root cells zcd.spice] [file join $scratch tt] 1.8]
    list [zcdlag::agrees [dict get $result group_delay_ps] [dict get $result ramp_lag_ps] 0.25] \
        [expr {[dict get $result group_delay_ps] > 100 && [dict get $result group_delay_ps] < 400}]
} -result {1 1}

file delete -force $scratch
cleanupTests
