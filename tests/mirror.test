# ------------------------------------------------------------------
# mirror.test  cascode mirror bench, hand check and options
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set pdk     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mirror_test_[pid]]

source [file join $root benches rc.tcl]
source [file join $root tests kit_header.tcl]
source [file join $root lib rules_sky130.tcl]
source [file join $root lib draw.tcl]
source [file join $root lib switch.tcl]
source [file join $root lib cascode_mirror.tcl]

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A missing simulator or kit fails the simulation tests instead of
# skipping them.
proc require_ngspice {} {
    global pdk
    if {[auto_execok ngspice] eq "" || ![file isdirectory $pdk/sky130A]} {
        error "ngspice and $pdk/sky130A are needed for this test"
    }
}

# The bench deck on the given cell files, with more control lines before
# its .endc and each edit pair applied once, run at tt. Returns the log.
proc run_bench {name cells {extra {}} {edits {}}} {
    global root scratch
    require_ngspice
    set folder [file join $scratch $name]
    file mkdir $folder
    rc::spiceinit $folder
    set bench [split [read_text [file join $root benches prim_mirror.sp]] \n]
    set body [join [lrange $bench 1 end] \n]
    if {[string first ".endc" $body] < 0} {
        error "benches/prim_mirror.sp has no .endc"
    }
    foreach {old new} $edits {
        set at [string first $old $body]
        if {$at < 0 || [string first $old $body [expr {$at + 1}]] >= 0} {
            error "benches/prim_mirror.sp holds '$old' other than once"
        }
        set body [string map [list $old $new] $body]
    }
    set body [string map [list ".endc" "[join $extra \n]\n.endc"] $body]
    set includes [lmap path $cells {format ".include %s" $path}]
    set deck [join [list "* [lindex $bench 0] ($name)" [kit_corner_header tt] {*}$includes $body] \n]
    return [rc::ngspice $folder $name $deck]
}

proc figure {log name} {
    return [rc::log_value $log $name "the mirror bench"]
}

# Error of a primitive call, or "checked" when the parameter checks pass
# and the first Magic command fails instead
proc draw_error {args} {
    if {[catch {cascode_mirror_draw test 0 0 {*}$args} message]} {
        if {[string match "cascode_mirror_draw:*" $message]} {
            return $message
        }
        return checked
    }
    return drawn
}

set tail_cell [file join $root cells prim_cm_tail.spice]
set sink_cell [file join $root cells prim_cm_sink.spice]

# ------------------------------------------------------------------
# output resistance against g_m r_o r_o
# ------------------------------------------------------------------

# Operating point of the first output cascode and mirror device of one
# bench instance, printed under names that start with the instance
proc rout_probes {instance device} {
    set lines {}
    set probes {
        cascode_gm   xco1  gm
        cascode_gmb  xco1  gmbs
        cascode_gds  xco1  gds
        mirror_gds   xmo1  gds
    }
    foreach {name element value} $probes {
        lappend lines "let ${instance}_$name = @m.$instance.$element.$device\[$value\]" \
            "echo \"${instance}_$name = \$&${instance}_$name\""
    }
    return $lines
}

# Every output finger is a cascode over a mirror device, and the cascode
# source moves against a body held on the rail, so a row of fingers gives
# R = ((g_mc + g_mbc) r_oc r_om + r_oc + r_om) / fingers.
proc rout_hand_mohm {log instance fingers} {
    set cascode_ro [expr {1.0 / [figure $log ${instance}_cascode_gds]}]
    set mirror_ro  [expr {1.0 / [figure $log ${instance}_mirror_gds]}]
    set gain [expr {([figure $log ${instance}_cascode_gm] + [figure $log ${instance}_cascode_gmb]) * $cascode_ro}]
    return [expr {(($gain + 1.0) * $mirror_ro + $cascode_ro) / $fingers / 1e6}]
}

proc rout_agrees {row bench_mohm hand_mohm} {
    if {![string is double -strict $bench_mohm] || ![string is double -strict $hand_mohm] || $hand_mohm <= 0} {
        error "$row: no output resistance to compare ($bench_mohm against $hand_mohm)"
    }
    set ratio [expr {$bench_mohm / $hand_mohm}]
    if {$ratio < 0.8 || $ratio > 1.25} {
        error "$row bench gives $bench_mohm Mohm, hand [format %.3f $hand_mohm] Mohm"
    }
    return ok
}

# Bench instance, device and output fingers of each row
set rout_rows {
    tail  xta  msky130_fd_pr__pfet_01v8  20
    sink  xsa  msky130_fd_pr__nfet_01v8  4
}

# The 10 mV step is written out in the control lines of the bench, so a
# step changed on one row only shows against the hand figure.
proc rout_check {row edits} {
    global tail_cell sink_cell rout_rows
    foreach {name instance device fingers} $rout_rows {
        if {$name ne $row} continue
        set log [run_bench ${row}_rout [list $tail_cell $sink_cell] [rout_probes $instance $device] $edits]
        return [rout_agrees $row [figure $log ${row}_rout_mohm] [rout_hand_mohm $log $instance $fingers]]
    }
    error "no mirror row $row"
}

test mirror-rout-hand {tail output resistance at tt within 20 % of g_m r_o r_o} -body {
    rout_check tail {}
} -result ok

test mirror-rout-hand-sink {sink output resistance at tt within 20 % of g_m r_o r_o} -body {
    rout_check sink {}
} -result ok

test mirror-rout-hand-tail-step {a 20 mV step in the tail row fails the hand check} -body {
    rout_check tail {"let tail_rout  = 0.01 /" "let tail_rout  = 0.02 /"}
} -returnCodes error -match glob -result {tail bench gives * Mohm, hand * Mohm}

test mirror-rout-hand-sink-step {a 20 mV step in the sink row fails the hand check} -body {
    rout_check sink {"let sink_rout  = 0.01 /" "let sink_rout  = 0.02 /"}
} -returnCodes error -match glob -result {sink bench gives * Mohm, hand * Mohm}

test mirror-rout-band {bench against hand just inside and just past 0.8 and 1.25} -body {
    lmap ratio {0.79 0.81 1.24 1.26} {
        expr {[catch {rout_agrees sink $ratio 1.0}] ? "fail" : "pass"}
    }
} -result {fail pass pass fail}

test mirror-rout-band-garbled {a hand figure of zero or a garbled figure fails} -body {
    lmap pair {{5.0 0} {5.0 -4.9} {nan 5.0} {5.0 x}} {
        expr {[catch {rout_agrees sink {*}$pair}] ? "fail" : "pass"}
    }
} -result {fail fail fail fail}

test mirror-rout-hand-missing {a log without the operating point fails} -body {
    rout_hand_mohm "xsa_cascode_gm = 6.1e-05\nxsa_cascode_gmb = 1.3e-05\nxsa_mirror_gds = 2.9e-06" xsa 4
} -returnCodes error -result {the mirror bench printed no xsa_cascode_gds}

# ------------------------------------------------------------------
# ratio error against a unit count
# ------------------------------------------------------------------

# One output finger of twenty taken out must read 19 / 20 - 1, so a
# swapped sign or a wrong nominal ratio in the bench shows here.
test mirror-ratio-missing-finger {tail with 19 output fingers reads -5 % at tt} -body {
    set log [run_bench missing_finger [list [file join $cases mirror_tail_19.spice] $sink_cell]]
    set error_pct [figure $log tail_ratio_error_pct]
    expr {abs($error_pct + 5.0) < 0.3}
} -result 1

test mirror-ratio-full {full tail and sink read within the rows at tt} -body {
    set log [run_bench full [list $tail_cell $sink_cell]]
    list [expr {abs([figure $log tail_ratio_error_pct]) < 0.5}] \
        [expr {abs([figure $log sink_ratio_error_pct]) < 0.5}] \
        [expr {[figure $log tail_rout_mohm] > 3}] [expr {[figure $log sink_rout_mohm] > 2}]
} -result {1 1 1 1}

# An edit that does not match the deck exactly once must stop the run
test mirror-bench-edit-missing {an edit of text missing from the bench fails} -body {
    run_bench edit_missing [list $tail_cell $sink_cell] {} {"let sink_rout  = 0.03 /" "x"}
} -returnCodes error -result {benches/prim_mirror.sp holds 'let sink_rout  = 0.03 /' other than once}

# A bench without its cells must void the run, never print figures
test mirror-bench-no-cell {the bench fails when a cell is missing} -body {
    run_bench no_cell [list $tail_cell]
} -returnCodes error -match glob -result {ngspice*}

test mirror-bench-garbled-cell {the bench fails on a garbled cell} -body {
    run_bench garbled [list [file join $cases mirror_garbled.spice] $sink_cell]
} -returnCodes error -match glob -result {ngspice*}

# ------------------------------------------------------------------
# primitive options
# ------------------------------------------------------------------

set base {-type pfet -w 4 -l 1 -ratio 5 -ref_units 2 -cascode_w 4 -cascode_l 1}

test mirror-option-unknown {an unknown option is an error} -body {
    draw_error {*}$base -widths 4
} -result {cascode_mirror_draw: unknown option -widths}

test mirror-option-type {the device type is nfet or pfet} -body {
    draw_error {*}[dict replace $base -type nokit]
} -result {cascode_mirror_draw: -type is nfet or pfet, not nokit}

test mirror-option-symmetric {an odd count of output units is refused} -body {
    list [draw_error {*}[dict replace $base -ref_units 1]] [draw_error {*}$base]
} -result {{cascode_mirror_draw: ratio 5 with 1 reference units cannot be placed symmetrically} checked}

test mirror-option-fingers {fingers per unit must be even and positive} -body {
    list [draw_error {*}$base -fingers 3] [draw_error {*}$base -fingers 0] \
        [draw_error {*}$base -fingers x] [draw_error {*}$base -fingers 4]
} -result {{cascode_mirror_draw: -fingers 3 must be even, so every unit shares its drain} {cascode_mirror_draw: -fingers 0 is not a positive integer} {cascode_mirror_draw: -fingers x is not a positive integer} checked}

# Three strap rows of 0.28 um with 0.14 um between and 0.03 um ends need
# 1.18 um on a mirror finger, four rows need 1.60 um on a cascode finger.
test mirror-option-width {finger widths at and just under the strap rows} -body {
    list [draw_error {*}[dict replace $base -w 1.175]] [draw_error {*}[dict replace $base -w 1.18]] \
        [draw_error {*}$base -cascode_w 1.595] [draw_error {*}$base -cascode_w 1.6] \
        [draw_error {*}[dict replace $base -w wide]]
} -result {{cascode_mirror_draw: -w 1.175 is under the 1.18 um that 3 strap rows need} checked {cascode_mirror_draw: -cascode_w 1.595 is under the 1.60 um that 4 strap rows need} checked {cascode_mirror_draw: -w wide is under the 1.18 um that 3 strap rows need}}

test mirror-option-length {gate lengths at and just under the alternate contact length} -body {
    list [draw_error {*}[dict replace $base -l 0.255]] [draw_error {*}[dict replace $base -l 0.26]] \
        [draw_error {*}$base -cascode_l 0.255]
} -result {{cascode_mirror_draw: -l 0.255 is under 0.26 um} checked {cascode_mirror_draw: -cascode_l 0.255 is under 0.26 um}}

test mirror-order {reference units sit in the middle of the row} -body {
    list [cascode_mirror_order 2 1] [cascode_mirror_order 5 2]
} -result {{out ref out} {out out out out out ref ref out out out out out}}

test mirror-nearest {candidates sort by distance from the centre, ties to the left} -body {
    list [lsort -command [list cascode_mirror_nearest 0.0] {3.0 -1.0 1.0 -2.5}] \
        [lsort -command [list cascode_mirror_nearest 0.0] {1.0 -1.0}]
} -result {{-1.0 1.0 -2.5 3.0} {-1.0 1.0}}

file delete -force $scratch
cleanupTests
