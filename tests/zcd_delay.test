# ------------------------------------------------------------------
# zcd_delay.test  tests of the zcd_delay testbench figures
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches zcd_delay.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] zcd_delay_test_[pid]]
file mkdir $scratch

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------

# Samples every 10 ps from 0 to 10 ns, in seconds
proc times {} {
    set times {}
    for {set i 0} {$i <= 1000} {incr i} {
        lappend times [expr {$i * 1e-11}]
    }
    return $times
}

# Piecewise-linear wave through breakpoints given in ns and V
proc wave {breakpoints} {
    set values {}
    foreach t [times] {
        set t [expr {$t * 1e9}]
        set value [lindex $breakpoints end]
        foreach {t0 v0} [lrange $breakpoints 0 end-2] {t1 v1} [lrange $breakpoints 2 end] {
            if {$t <= $t1} {
                set value [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
        }
        lappend values $value
    }
    return $values
}

# Z rises through 0.2 V at 2.25 ns and falls through it at 6.0 ns
set z [wave {0 0 2.2 0 2.3 0.4 6.0 0.2 10 0.0}]

proc pulse {vc} {
    global z
    set figures [zcd_delay::cycle_figures [times] $z [wave $vc] 1.8 0.2 2.1e-9 10e-9]
    lmap name {step_ps ramp_ps skew_pct pulses start_before_step} {
        format %.4g [dict get $figures $name]
    }
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------
# cycle figures
# ------------------------------------------------------------------

test cycle-normal {a start 300 ps and an end 400 ps after the crossings} -body {
    pulse {0 0 2.5 0 2.6 1.8 6.35 1.8 6.45 0 10 0}
} -result {300 400 2.667 1 0}

test cycle-sense {an end earlier than the start gives a negative skew} -body {
    pulse {0 0 2.6 0 2.7 1.8 6.15 1.8 6.25 0 10 0}
} -result {400 200 -5.333 1 0}

test cycle-no-start {a cycle without a start is taken at the window end and fails} -body {
    pulse {0 0 10 0}
} -result {7750 4000 -100 0 0}

test cycle-no-end {a pulse that never ends runs to the window end} -body {
    pulse {0 0 2.5 0 2.6 1.8 10 1.8}
} -result {300 4000 98.67 1 0}

test cycle-two-pulses {two pulses report the last end and both rises} -body {
    pulse {0 0 2.5 0 2.6 1.8 3.0 1.8 3.1 0 5.0 0 5.1 1.8 6.35 1.8 6.45 0 10 0}
} -result {300 400 2.667 2 0}

test cycle-early-start {a start before the step is flagged} -body {
    pulse {0 0 2.15 0 2.2 1.8 6.35 1.8 6.45 0 10 0}
} -result {-75 400 12.67 1 1}

test cycle-carried-over {VC high at the master edge counts as an early start there} -body {
    pulse {0 1.8 6.35 1.8 6.45 0 10 0}
} -result {-150 400 14.67 1 1}

test cycle-no-step {Z that never rises fails the bench} -body {
    zcd_delay::cycle_figures [times] [wave {0 0 10 0}] [wave {0 0 10 0}] 1.8 0.2 2.1e-9 10e-9
} -returnCodes error -match glob -result {Z never rises through 0.2 V*}

# ------------------------------------------------------------------
# run folder
# ------------------------------------------------------------------

test sample-past-end {a sample after the run fails} -body {
    zcd_delay::sample [times] [wave {0 0 10 1}] 11e-9
} -returnCodes error -match glob -result {no sample at 11*}

test sample-value {a sample between points is interpolated} -body {
    format %.4f [zcd_delay::sample [times] [wave {0 0 10 1}] 5.005e-9]
} -result {0.5005}

test figures-short-run {a run that stopped before the last cycle fails} -setup {
    set folder [file join $scratch short]
    file mkdir $folder
    set text "time v(z) v(vc) v(ibias) margin1 margin2 margin3\n"
    foreach t {0 1e-9 2e-9} {
        append text "$t 0 0 1.2 0.4 0.4 0.4\n"
    }
    write_text [file join $folder zcd_wave.txt] $text
} -body {
    zcd_delay::figures $folder 1.8
} -returnCodes error -match glob -result {the run ended at 2.0 ns, before the last cycle}

test figures-garbled {a garbled waveform fails} -setup {
    set folder [file join $scratch garbled]
    file mkdir $folder
    write_text [file join $folder zcd_wave.txt] "time v(z) v(vc) v(ibias) margin1 margin2 margin3\n0 0 x 1 1 1 1\n1 0 0 1 1 1 1\n"
} -body {
    zcd_delay::figures $folder 1.8
} -returnCodes error -match glob -result {*not a number: x}

test figures-missing {a missing waveform fails} -body {
    zcd_delay::figures [file join $scratch nowhere] 1.8
} -returnCodes error -match glob -result {waveform * was not written}

test header-missing-include {a run deck without its cells include fails} -setup {
    set folder [file join $scratch header]
    file mkdir $folder
    write_text [file join $folder run.sp] "* run\n.temp 27\nVDD vdd 0 1.8\n"
} -body {
    zcd_delay::run_header $folder
} -returnCodes error -match glob -result {*does not include cells.spice*}

test header-lines {the header is every line above the cells include} -setup {
    set folder [file join $scratch header_ok]
    file mkdir $folder
    write_text [file join $folder run.sp] "* run\n.temp 27\n.include cells.spice\nVDD vdd 0 1.8\n"
} -body {
    set channel [open [zcd_delay::run_header $folder] r]
    set text [read $channel]
    close $channel
    string trim $text
} -result "* run\n.temp 27"

# ------------------------------------------------------------------
# deck and shared stimulus
# ------------------------------------------------------------------

test deck-sources {the deck's sources are those of zcd_stimulus.tcl} -body {
    set channel [open [file join $root benches zcd_delay.sp] r]
    set deck [read $channel]
    close $channel
    set expected [zcd::sources {{vdd}}]
    set found [lmap line $expected {expr {[string first $line $deck] >= 0}}]
    list [llength $expected] [lsort -unique $found]
} -result {8 1}

test stimulus-storage-margin {the storage ends 0.5 ns before clk1 falls} -body {
    format %.3f [expr {$zcd::clk1_fall_ns - $zcd::store_fall_ns}]
} -result {0.500}

file delete -force $scratch
cleanupTests
