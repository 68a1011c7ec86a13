# ------------------------------------------------------------------
# zcd_offset.test  tests of the zcd offset testbench driver
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
source [file join $root benches zcd_offset.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] zcd_offset_test_[pid]]
file mkdir $scratch

set pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------

# Times every 10 ps over the two cycles of the bench
proc times {} {
    set stop [offset::cycle_start 2]
    set times {}
    for {set i 0} {$i * 0.01 <= $stop} {incr i} {
        lappend times [expr {$i * 0.01}]
    }
    return $times
}

# Waveform through breakpoints, held at the last one
proc sampled {breakpoints} {
    set values {}
    foreach t [times] {
        set value [lindex $breakpoints end]
        foreach {t0 v0} [lrange $breakpoints 0 end-2] {t1 v1} [lrange $breakpoints 2 end] {
            if {$t <= $t1} {
                set value [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
        }
        lappend values $value
    }
    return $values
}

# Z of one cycle: held at 0, steps at 2.10 ns to 0.37 V, falls 10 mV/ns
proc z_cycle {base} {
    list [expr {$base + 2.10}] 0 [expr {$base + 2.15}] 0.37 [expr {$base + 20.15}] 0.19
}

# VC pulse of one cycle from rise to fall, with 20 ps edges, "" for none
proc vc_cycle {base rise fall} {
    set points [list $base 0]
    if {$rise ne ""} {
        lappend points [expr {$base + $rise - 0.01}] 0 [expr {$base + $rise + 0.01}] 1.8
        if {$fall ne ""} {
            lappend points [expr {$base + $fall - 0.01}] 1.8 [expr {$base + $fall + 0.01}] 0
        }
    }
    return $points
}

proc waveforms {rise1 fall1 rise2 fall2} {
    set period $offset::period_ns
    set z  [sampled [list 0 0 {*}[z_cycle 0] $period 0 {*}[z_cycle $period]]]
    set vc [sampled [list {*}[vc_cycle 0 $rise1 $fall1] {*}[vc_cycle $period $rise2 $fall2]]]
    return [list $z $vc]
}

proc events {rise1 fall1 rise2 fall2} {
    lassign [waveforms $rise1 $fall1 $rise2 $fall2] z vc
    set times [times]
    set result {}
    foreach index {0 1} {
        lappend result [offset::cycle_events $times $z $vc 1.8 0.2 \
            [offset::cycle_start $index] [offset::cycle_start [expr {$index + 1}]]]
    }
    return $result
}

proc run {cycles} {
    dict create cycles $cycles charge_ns_a 1e-6
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Waveform file as wrdata writes it, from rows of time, z, vc and i(vr2)
proc wave_file {name rows} {
    global scratch
    set lines [list [format "%-16s%-16s%-16s%-16s" time v(z) v(vc) i(vr2)]]
    foreach row $rows {
        lappend lines [join [lmap value $row {
            if {[regexp {^[-+0-9.eE]+$} $value]} {format "%.8e" $value} else {set value}
        }] "  "]
    }
    write_text [file join $scratch $name] [join $lines \n]\n
}

proc good_rows {} {
    set rows {}
    lassign [waveforms 0.6 7.0 0.6 16.0] z vc
    foreach t [times] zv $z vv $vc {
        lappend rows [list [expr {$t * 1e-9}] $zv $vv -1e-6]
    }
    return $rows
}

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

# ------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------

test z-source-knee {the slow cycle steps, reaches the knee and then falls at the slow rate} -body {
    set card [offset::z_source 0.003]
    regexp {PWL\((.*)\)} $card -> points
    set points [string map {n ""} $points]
    rounded [lrange $points end-7 end]
} -result {26.1000 0.0000 26.1500 0.3700 30.2676 0.2300 48.1500 0.1764}

test z-source-too-long {a decay that does not fit the period fails} -setup {
    set saved $offset::period_ns
    set offset::period_ns 10.0
} -body {
    offset::z_source 0.003
} -cleanup {
    set offset::period_ns $saved
} -returnCodes error -match glob -result {*does not fit*}

test deck-probes {the deck writes the nets the driver reads} -body {
    set deck [offset::deck header.spice zcd.spice 1.8 0.003]
    list [regexp {wrdata zcd_offset_wave.txt v\(z\) v\(vc\) i\(vr2\)} $deck] \
        [regexp -line {^XZCD z vref2 clk1 clk2 store ibias vc vdd 0 zcd$} $deck] \
        [regexp -line {^\.tran 1p 48.15n 0 5p$} $deck]
} -result {1 1 1}

# ------------------------------------------------------------------
# events
# ------------------------------------------------------------------

test events-normal {start, end and the level of Z at the end} -body {
    lassign [events 0.6 7.0 0.6 16.0] first second
    list [format %.3f [dict get $second rise]] [format %.3f [dict get $second fall]] \
        [format %.4f [dict get $second z_at_fall]] [format %.4f [dict get $first z_up]]
} -result {24.600 40.000 0.2315 2.1270}

test events-no-end {a pulse that never ends has no fall and no level} -body {
    lassign [events 0.6 7.0 0.6 ""] first second
    list [dict get $second fall] [dict get $second z_at_fall] [offset::complete $second] \
        [offset::complete $first]
} -result {{} {} 0 1}

test events-no-start {a cycle without a rise on vc has no start} -body {
    lassign [events "" "" 0.6 16.0] first second
    list [dict get $first rise] [offset::complete $first] [offset::early $first]
} -result {{} 0 1}

# Z rises through VREF2 at 2.127 ns in each cycle
test early-just-before {vc rising 10 ps before Z crosses VREF2 is early} -body {
    offset::early [lindex [events 1.95 7.0 0.6 16.0] 0]
} -result 1

test early-just-after {vc rising 10 ps after Z crosses VREF2 is not early} -body {
    offset::early [lindex [events 2.15 7.0 0.6 16.0] 0]
} -result 0

test value-outside {a level asked for outside the waveform fails} -body {
    offset::value_at {0 1 2} {0 1 2} 2.5
} -returnCodes error -result {time 2.5 is outside the waveform}

test drawn-charge {1 uA drawn for 24 ns is 24 fC} -body {
    set times [times]
    set current [lrepeat [llength $times] -1e-6]
    format %.4f [expr {1e6 * [offset::drawn_charge $times $current 24.15 48.15]}]
} -result 24.0000

# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------

proc two_runs {z_slow z_fast} {
    set first [dict create z_up 2.127 rise 2.5 fall 7.5 z_at_fall 0.19]
    set slow  [dict create z_up 26.127 rise 26.5 fall 40.0 z_at_fall $z_slow]
    set fast  [dict create z_up 26.127 rise 26.5 fall 36.0 z_at_fall $z_fast]
    list [run [list $first $slow]] [run [list $first $fast]]
}

proc figure {figures name} {
    format %.4f [dict get $figures $name]
}

test figures-static {the square-root extrapolation and the straight line} -body {
    lassign [two_runs 0.201 0.199] slow fast
    set figures [offset::figures $slow $fast 0.003 0.2 24.0]
    list [figure $figures offset_mv] [figure $figures offset_linear_mv] \
        [figure $figures start_before_step] [figure $figures ramp_lag_ps] \
        [figure $figures vref2_charge_fc] [figure $figures vref2_current_ua]
} -result {5.8284 3.0000 0.0000 1609.4757 1.0000 0.0417}

test figures-static-swapped {z_fast above z_slow gives a static level below both} -body {
    lassign [two_runs 0.199 0.201] slow fast
    figure [offset::figures $slow $fast 0.003 0.2 24.0] offset_mv
} -result -5.8284

test figures-no-end {no end in the second cycle sets the offset to 1000 mV} -body {
    lassign [two_runs 0.201 0.199] slow fast
    dict set slow cycles [lreplace [dict get $slow cycles] 1 1 \
        [dict create z_up 26.127 rise 26.5 fall "" z_at_fall ""]]
    set figures [offset::figures $slow $fast 0.003 0.2 24.0]
    list [figure $figures offset_mv] [figure $figures start_before_step]
} -result {1000.0000 0.0000}

test figures-no-end-first {no end in the first cycle of the fast run sets the offset to 1000 mV} -body {
    lassign [two_runs 0.201 0.199] slow fast
    dict set fast cycles [lreplace [dict get $fast cycles] 0 0 \
        [dict create z_up 2.127 rise 2.5 fall "" z_at_fall ""]]
    figure [offset::figures $slow $fast 0.003 0.2 24.0] offset_mv
} -result 1000.0000

test figures-no-start {a cycle without a start fails both rows} -body {
    lassign [two_runs 0.201 0.199] slow fast
    dict set fast cycles [lreplace [dict get $fast cycles] 1 1 \
        [dict create z_up 26.127 rise "" fall "" z_at_fall ""]]
    set figures [offset::figures $slow $fast 0.003 0.2 24.0]
    list [figure $figures offset_mv] [figure $figures start_before_step]
} -result {1000.0000 1.0000}

test figures-early-first {an early start in the first cycle alone is reported} -body {
    lassign [two_runs 0.201 0.199] slow fast
    foreach name {slow fast} {
        dict set $name cycles [lreplace [dict get [set $name] cycles] 0 0 \
            [dict create z_up 2.127 rise 2.0 fall 7.5 z_at_fall 0.19]]
    }
    figure [offset::figures $slow $fast 0.003 0.2 24.0] start_before_step
} -result 1.0000

test figures-early-second {an early start in the second cycle alone is reported} -body {
    lassign [two_runs 0.201 0.199] slow fast
    dict set fast cycles [lreplace [dict get $fast cycles] 1 1 \
        [dict create z_up 26.127 rise 26.0 fall 36.0 z_at_fall 0.199]]
    figure [offset::figures $slow $fast 0.003 0.2 24.0] start_before_step
} -result 1.0000

test figures-shared-inside {first cycles 0.9 ps apart are one sample} -body {
    lassign [two_runs 0.201 0.199] slow fast
    dict set fast cycles [lreplace [dict get $fast cycles] 0 0 \
        [dict create z_up 2.127 rise 2.5009 fall 7.5 z_at_fall 0.19]]
    figure [offset::figures $slow $fast 0.003 0.2 24.0] offset_mv
} -result 5.8284

test figures-shared-past {first cycles 1.1 ps apart are not one sample} -body {
    lassign [two_runs 0.201 0.199] slow fast
    dict set fast cycles [lreplace [dict get $fast cycles] 0 0 \
        [dict create z_up 2.127 rise 2.5 fall 7.5011 z_at_fall 0.19]]
    offset::figures $slow $fast 0.003 0.2 24.0
} -returnCodes error -match glob -result {*did not draw the same sample}

# ------------------------------------------------------------------
# waveform files
# ------------------------------------------------------------------

test read-good {both cycles are read from a wrdata file} -body {
    set run [offset::read_run [wave_file good.txt [good_rows]] 1.8 0.2]
    lassign [dict get $run cycles] first second
    list [format %.3f [dict get $first fall]] [format %.4f [dict get $second z_at_fall]] \
        [format %.3f [expr {1e6 * [dict get $run charge_ns_a]}]]
} -result {7.000 0.2315 24.000}

test read-missing {a waveform that was not written fails} -body {
    offset::read_run [file join $scratch absent.txt] 1.8 0.2
} -returnCodes error -match glob -result {*was not written}

test read-garbled {a value that is not a number fails} -body {
    set rows [good_rows]
    lset rows 100 1 nan
    offset::read_run [wave_file garbled.txt $rows] 1.8 0.2
} -returnCodes error -match glob -result {*not a number*}

test read-short-row {a row with a field missing fails} -body {
    set rows [good_rows]
    lset rows 100 [lrange [lindex $rows 100] 0 2]
    offset::read_run [wave_file short.txt $rows] 1.8 0.2
} -returnCodes error -match glob -result {*short row*}

test read-no-current {a waveform without the VREF2 current fails} -body {
    write_text [file join $scratch nocurrent.txt] "time v(z) v(vc)\n0 0 0\n1e-9 0 0\n"
    offset::read_run [file join $scratch nocurrent.txt] 1.8 0.2
} -returnCodes error -match glob -result {*no column i(vr2)}

test read-cut-short {a waveform that stops before the second cycle ends fails} -body {
    offset::read_run [wave_file cut.txt [lrange [good_rows] 0 3000]] 1.8 0.2
} -returnCodes error -match glob -result {*before 48.15 ns}

# ------------------------------------------------------------------
# first pair against Pelgrom
# ------------------------------------------------------------------

namespace eval pelgrom {
    variable copies 40
    variable groups {bias XRB bias XMB pair XM1 tail XT1 load XR1}

    # Bounds of the ratio of the pair's offset sigma to A_VT / sqrt(W L).
    # Two sigmas of 40 draws each lie within 0.73 to 1.37 of one another
    # in 95 % of draws (F distribution, 39 and 39 degrees of freedom), and
    # the high side is widened to 1.50 for the current-factor and load
    # mismatch that the pair adds to the threshold term.
    variable ratio_low  0.73
    variable ratio_high 1.50
}

# Lines of the first stage and its bias in the zcd subcircuit
proc pelgrom::stage_lines {text} {
    variable groups
    if {![regexp {(?w)^\.subckt zcd .*?^\.ends} $text body]} {
        error "no subcircuit zcd"
    }
    set lines {}
    foreach {group prefix} $groups {
        set found [regexp -all -inline -line "^${prefix}\\S*\\s.*$" $body]
        if {[llength $found] == 0} {
            error "zcd has no $group device $prefix*"
        }
        lappend lines {*}$found
    }
    return $lines
}

# Width of one side of the pair and the finger W and L
proc pelgrom::pair_size {lines} {
    set total 0.0
    set fingers {}
    foreach line $lines {
        if {![regexp {^XM1A\S*\s.*\sw=(\S+)\s+l=(\S+)} $line -> w l]} continue
        set total [expr {$total + $w}]
        lappend fingers [list $w $l]
    }
    if {[llength $fingers] == 0 || [llength [lsort -unique $fingers]] != 1} {
        error "the A side of the first pair has no fingers or unequal ones: $fingers"
    }
    lassign [lindex $fingers 0] w l
    return [dict create side_w_um $total finger_w_um $w l_um $l]
}

# Copies of the first stage, each nulled by a VCVS on its GP so that its
# loads carry equal currents, with GN at VB + VREF2, and copies of two
# devices of one finger for the threshold mismatch
proc pelgrom::deck {header lines size} {
    variable copies
    set cards [list "* zcd first pair and threshold mismatch" ".include $header" \
        ".subckt first_stage IBIAS GP GN o1n o1p VDD VSS" {*}$lines ".ends first_stage" \
        "VDD vdd 0 1.8"]
    set prints {}
    set w [dict get $size finger_w_um]
    set l [dict get $size l_um]
    for {set k 1} {$k <= $copies} {incr k} {
        lappend cards \
            "IB$k vdd ib$k 10u" \
            "XS$k ib$k gp$k gn$k on$k op$k vdd 0 first_stage" \
            "VN$k gn$k ib$k 0.2" \
            "EP$k gp$k gn$k on$k op$k 1e4" \
            "XA$k d$k d$k 0 0 sky130_fd_pr__nfet_01v8 w=$w l=$l" \
            "XB$k d$k d$k 0 0 sky130_fd_pr__nfet_01v8 w=$w l=$l" \
            "VD$k d$k 0 0.9"
        lappend prints \
            "let pair_mv_$k = 1000 * (v(gp$k) - v(gn$k))" \
            "print pair_mv_$k" \
            "let vth_mv_$k = 1000 * (@m.xa$k.msky130_fd_pr__nfet_01v8\[vth\] - @m.xb$k.msky130_fd_pr__nfet_01v8\[vth\])" \
            "print vth_mv_$k"
    }
    return [join [list {*}$cards ".control" "set num_threads=1" "op" {*}$prints ".endc" ".end"] \n]
}

# rc::log_value takes nan and inf for numbers, so they are refused here
proc pelgrom::values {log name} {
    variable copies
    set values {}
    for {set k 1} {$k <= $copies} {incr k} {
        set value [rc::log_value $log ${name}_$k "the first pair deck"]
        if {[regexp -nocase {nan|inf} $value]} {
            error "the first pair deck printed $value for ${name}_$k"
        }
        lappend values $value
    }
    return $values
}

proc pelgrom::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sigma of fewer than two values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

proc pelgrom::compare {root pdk folder} {
    variable copies
    if {[auto_execok ngspice] eq "" || ![file isdirectory $pdk/sky130A]} {
        error "ngspice and $pdk/sky130A are needed for this test"
    }
    file mkdir $folder
    rc::spiceinit $folder
    set header [write_text [file join $folder header.spice] [join [list \
        ".lib [file join $pdk sky130A libs.tech combined sky130.lib.spice] tt_mm" \
        ".option seed=1" ".temp 27"] \n]\n]
    set channel [open [file join $root cells zcd.spice] r]
    set lines [stage_lines [read $channel]]
    close $channel
    set size [pair_size $lines]
    set log [rc::ngspice $folder first_pair [deck $header $lines $size]]

    set pair [sigma [values $log pair_mv]]
    set avt [expr {[sigma [values $log vth_mv]] * sqrt([dict get $size finger_w_um] * [dict get $size l_um])}]
    set estimate [expr {$avt / sqrt([dict get $size side_w_um] * [dict get $size l_um])}]
    return [dict create copies $copies pair_sigma_mv $pair avt_mv_um $avt pelgrom_mv $estimate]
}

test pelgrom-stage-lines {the first stage and its bias are taken from the cell} -body {
    set lines [pelgrom::stage_lines "* x\n.subckt zcd Z VSS\nXRB1 a b VSS r l=1\nXMBa NB NB VSS VSS n w=2 l=0.5\nXM1Aa o1n GP t1 VSS n w=2 l=0.25\nXM1Ab o1n GP t1 VSS n w=2 l=0.25\nXT1a t1 NB VSS VSS n w=2 l=0.5\nXR1A VDD o1n VSS r l=3\nXM2A o2n o1p t2 VSS n w=2 l=0.15\n.ends zcd\n"]
    list [llength $lines] [pelgrom::pair_size $lines]
} -result {6 {side_w_um 4.0 finger_w_um 2 l_um 0.25}}

test pelgrom-no-tail {a cell without the first tail fails} -body {
    pelgrom::stage_lines "* x\n.subckt zcd Z VSS\nXRB1 a b VSS r l=1\nXMBa NB NB VSS VSS n w=2 l=0.5\nXM1Aa o1n GP t1 VSS n w=2 l=0.25\nXR1A VDD o1n VSS r l=3\n.ends zcd\n"
} -returnCodes error -result {zcd has no tail device XT1*}

test pelgrom-unequal-fingers {fingers of unequal size fail} -body {
    pelgrom::pair_size {{XM1Aa o1n GP t1 VSS n w=2 l=0.25} {XM1Ab o1n GP t1 VSS n w=1 l=0.25}}
} -returnCodes error -match glob -result {*unequal ones*}

test pelgrom-missing-value {a copy that printed nothing fails} -body {
    pelgrom::values "pair_mv_1 = 0.5\npair_mv_2 = 0.1\n" pair_mv
} -returnCodes error -result {the first pair deck printed no pair_mv_3}

test pelgrom-garbled-value {a value that is not a number fails} -body {
    set log ""
    for {set k 1} {$k <= 40} {incr k} {
        append log "vth_mv_$k = [if {$k == 7} {list nan} else {list 0.5}]\n"
    }
    pelgrom::values $log vth_mv
} -returnCodes error -result {the first pair deck printed nan for vth_mv_7}

test pelgrom-sigma {sample sigma of known values} -body {
    format %.4f [pelgrom::sigma {1 2 3 4}]
} -result 1.2910

test pelgrom-pair {the first pair without storage against A_VT / sqrt(W L)} -body {
    set result [pelgrom::compare $root $pdk [file join $scratch pelgrom]]
    puts [format "first pair: sigma %.3f mV over %d copies, Pelgrom %.3f mV (A_VT %.3f mV um)" \
        [dict get $result pair_sigma_mv] [dict get $result copies] \
        [dict get $result pelgrom_mv] [dict get $result avt_mv_um]]
    set ratio [expr {[dict get $result pair_sigma_mv] / [dict get $result pelgrom_mv]}]
    expr {$ratio >= $pelgrom::ratio_low && $ratio <= $pelgrom::ratio_high}
} -result 1

file delete -force $scratch
cleanupTests
