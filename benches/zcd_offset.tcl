#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# zcd_offset.tcl  zcd trip point after the offset storage
# ------------------------------------------------------------------

set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir rc.tcl]
source [file join $bench_dir zcd_stimulus.tcl]

namespace eval offset {
    # The second cycle reaches the knee at the fast rate and then crosses
    # VREF2 on the slow ramp. The period is stretched from the clkgen
    # 10 ns to hold that ramp, and VREF2 charge is printed with the mean
    # current for that reason.
    variable period_ns      24.0
    variable step_v         0.37
    variable decay_v_per_ns 0.034
    variable knee_above_v   0.030
    variable ramp_v_per_ns  0.003
    variable max_step_ps    5
    variable reltol         1e-4

    # Runs must agree on the first cycle, which they share
    variable shared_tolerance_ps 1.0

    # Figures of a cycle without a start or an end
    variable missing_mv 1000.0
}

# ------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------

proc offset::cycle_start {index} {
    variable period_ns
    return [expr {$index * $period_ns + $zcd::clk1_rise_ns}]
}

# PWL card of Z for the two cycles. Z is held at VSS until clk2 rises,
# steps to step_v over one clock edge, and decays at decay_v_per_ns. In
# the second cycle the decay stops knee_above_v over VREF2 and Z carries
# on at the slow rate.
proc offset::z_source {rate} {
    variable period_ns
    variable step_v
    variable decay_v_per_ns
    variable knee_above_v
    set edge $zcd::edge_ns
    set points {0 0}

    # normal cycle
    set rise [expr {$zcd::clk2_rise_ns}]
    set top [expr {$rise + $edge}]
    set floor [expr {$top + $step_v / $decay_v_per_ns}]
    lappend points $rise 0 $top $step_v $floor 0

    # slow cycle
    set rise [expr {$period_ns + $zcd::clk2_rise_ns}]
    set top [expr {$rise + $edge}]
    set knee_v [expr {$zcd::vref2_v + $knee_above_v}]
    set knee [expr {$top + ($step_v - $knee_v) / $decay_v_per_ns}]
    set stop [expr {2 * $period_ns + $zcd::clk1_rise_ns}]
    set end_v [expr {max(0.0, $knee_v - $rate * ($stop - $knee))}]
    lappend points $rise 0 $top $step_v $knee $knee_v $stop $end_v

    if {$floor >= $rise || $knee >= $stop} {
        error "the z waveform does not fit the $period_ns ns period"
    }
    set cards {}
    foreach {t v} $points {
        lappend cards [format "%.6gn %.6g" $t $v]
    }
    return "VZ    z     0 PWL([join $cards { }])"
}

proc offset::deck {header netlist vdd rate} {
    variable max_step_ps
    variable reltol
    set stop [cycle_start 2]
    return [join [list \
        "* zcd offset, slow ramp [expr {1000.0 * $rate}] mV/ns" \
        ".include $header" \
        ".include $netlist" \
        {*}[zcd::sources $vdd] \
        [z_source $rate] \
        {*}[zcd::instance] \
        ".options reltol=$reltol" \
        ".tran 1p ${stop}n 0 ${max_step_ps}p" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run" \
        "wrdata zcd_offset_wave.txt v(z) v(vc) i(vr2)" \
        ".endc" \
        ".end"] \n]
}

# ------------------------------------------------------------------
# waveforms
# ------------------------------------------------------------------

# Value of a waveform at time t, interpolated between samples
proc offset::value_at {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t is outside the waveform"
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $t} continue
        set t0 [lindex $times $i-1]
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {$t1 == $t0} {
            return $v1
        }
        return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return [lindex $values end]
}

# Start and end of the pulse on VC within one cycle, from its first
# rise through VDD/2 to the next fall, with the instant Z rises through
# VREF2 and the level of Z at the end. A missing event is "".
proc offset::cycle_events {times z vc vdd vref2 start stop} {
    set half [expr {$vdd / 2.0}]
    set events [dict create z_up "" rise "" fall "" z_at_fall ""]
    dict set events z_up [rc::crossing $times $z $vref2 rise $start $stop]
    set rise [rc::crossing $times $vc $half rise $start $stop]
    if {$rise eq ""} {
        return $events
    }
    dict set events rise $rise
    set fall [rc::crossing $times $vc $half fall $rise $stop]
    if {$fall eq ""} {
        return $events
    }
    dict set events fall $fall
    dict set events z_at_fall [value_at $times $z $fall]
    return $events
}

# Charge drawn from a source between start and stop, trapezoidal, from
# ngspice branch current (positive into the + node)
proc offset::drawn_charge {times current start stop} {
    set charge 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [expr {max($start, [lindex $times $i-1])}]
        set t1 [expr {min($stop, [lindex $times $i])}]
        if {$t1 <= $t0} continue
        set i0 [value_at $times $current $t0]
        set i1 [value_at $times $current $t1]
        set charge [expr {$charge - 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
    }
    return $charge
}

# Events of both cycles and the VREF2 charge of the second, times in ns
proc offset::read_run {path vdd vref2} {
    lassign [rc::read_waveform $path {v(z) v(vc) i(vr2)}] times z vc current
    set times_ns [lmap t $times {expr {$t * 1e9}}]
    set stop [cycle_start 2]
    if {[lindex $times_ns end] < $stop - 1e-3} {
        error "waveform $path ends at [lindex $times_ns end] ns, before $stop ns"
    }
    set cycles {}
    foreach index {0 1} {
        lappend cycles [cycle_events $times_ns $z $vc $vdd $vref2 \
            [cycle_start $index] [cycle_start [expr {$index + 1}]]]
    }
    set charge [drawn_charge $times_ns $current [cycle_start 1] $stop]
    return [dict create cycles $cycles charge_ns_a $charge]
}

# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------

proc offset::complete {events} {
    return [expr {[dict get $events rise] ne "" && [dict get $events fall] ne ""}]
}

# A start that comes before Z rises through VREF2, or no start at all
proc offset::early {events} {
    set rise [dict get $events rise]
    set z_up [dict get $events z_up]
    if {$rise eq "" || $z_up eq ""} {
        return 1
    }
    return [expr {$rise < $z_up}]
}

# Figures from the run at the slow rate and the run at twice that rate.
# The trip level falls with the square root of the rate, as for a slicer
# limited by its gain-bandwidth product (from runs at 1.5, 3 and 6 mV/ns),
# so the static trip level is (sqrt(2) z_slow - z_fast) / (sqrt(2) - 1).
# A straight-line extrapolation is printed beside it. A cycle of either
# run without a start or an end sets both to missing_mv.
proc offset::figures {slow fast rate vref2 period_ns} {
    variable missing_mv
    variable shared_tolerance_ps

    set early 0
    set whole 1
    foreach run [list $slow $fast] {
        foreach events [dict get $run cycles] {
            set early [expr {$early || [early $events]}]
            set whole [expr {$whole && [complete $events]}]
        }
    }

    set offset  $missing_mv
    set linear  $missing_mv
    set slow_mv $missing_mv
    set fast_mv $missing_mv
    set lag_ps  0.0
    if {$whole} {
        foreach key {rise fall} {
            set a [dict get [lindex [dict get $slow cycles] 0] $key]
            set b [dict get [lindex [dict get $fast cycles] 0] $key]
            if {abs($a - $b) * 1000.0 > $shared_tolerance_ps} {
                error "the two runs differ by [format %.3g [expr {($a - $b) * 1000.0}]] ps at the\
                    first-cycle $key, so they did not draw the same sample"
            }
        }
        set z_slow [dict get [lindex [dict get $slow cycles] 1] z_at_fall]
        set z_fast [dict get [lindex [dict get $fast cycles] 1] z_at_fall]
        set root2  [expr {sqrt(2.0)}]
        set static [expr {($root2 * $z_slow - $z_fast) / ($root2 - 1.0)}]
        set offset  [expr {1000.0 * ($static - $vref2)}]
        set linear  [expr {1000.0 * (2.0 * $z_slow - $z_fast - $vref2)}]
        set slow_mv [expr {1000.0 * ($z_slow - $vref2)}]
        set fast_mv [expr {1000.0 * ($z_fast - $vref2)}]
        set lag_ps  [expr {1000.0 * ($static - $z_slow) / $rate}]
    }

    set charge [dict get $slow charge_ns_a]
    return [list \
        offset_mv          $offset \
        start_before_step  $early \
        offset_linear_mv   $linear \
        vref2_current_ua   [expr {1e6 * $charge / $period_ns}] \
        vref2_charge_fc    [expr {1e6 * $charge}] \
        trip_slow_mv       $slow_mv \
        trip_fast_mv       $fast_mv \
        ramp_lag_ps        $lag_ps]
}

# ------------------------------------------------------------------
# bench
# ------------------------------------------------------------------

proc offset::main {} {
    variable period_ns
    variable ramp_v_per_ns

    set header  [rc::environment SIGNOFF_HEADER]
    set netlist [rc::environment SIGNOFF_NETLIST]
    set folder  [rc::environment SIGNOFF_DIR]
    set vdd     [rc::environment SIGNOFF_VDD]
    set vref2   $zcd::vref2_v
    set zcd::period_ns $period_ns

    file mkdir $folder
    rc::spiceinit $folder
    set runs {}
    foreach {name rate} [list slow $ramp_v_per_ns fast [expr {2.0 * $ramp_v_per_ns}]] {
        rc::ngspice $folder zcd_offset_$name [deck $header $netlist $vdd $rate]
        set wave [file join $folder zcd_offset_$name.txt]
        file rename -force [file join $folder zcd_offset_wave.txt] $wave
        dict set runs $name [read_run $wave $vdd $vref2]
    }

    foreach name {slow fast} {
        foreach events [dict get $runs $name cycles] index {1 2} {
            if {![complete $events]} {
                puts stderr "zcd_offset: $name run, cycle $index has no [expr {
                    [dict get $events rise] eq "" ? "start" : "end"}] on vc"
            }
        }
    }

    set figures [figures [dict get $runs slow] [dict get $runs fast] $ramp_v_per_ns $vref2 $period_ns]
    foreach {name value} $figures {
        puts [format "%-17s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {offset::main} message]} {
        puts stderr "zcd_offset: $message"
        exit 1
    }
}
