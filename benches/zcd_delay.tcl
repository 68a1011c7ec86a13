#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# zcd_delay.tcl  figures of the zcd_delay testbench
# ------------------------------------------------------------------

set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder rc.tcl]
source [file join $bench_folder zcd_stimulus.tcl]

namespace eval zcd_delay {
    variable cycles 3

    # The storage sample is taken 0.1 ns before STORE falls, when the
    # gates still sit at VB.
    variable store_sample_ns 0.1
}

# ------------------------------------------------------------------
# pulse figures
# ------------------------------------------------------------------

# All crossings of level in one direction between start and stop
proc zcd_delay::crossings {times values level direction start stop} {
    set found {}
    set from $start
    while 1 {
        set t [rc::crossing $times $values $level $direction $from $stop]
        if {$t eq ""} break
        lappend found $t
        set from $t
    }
    return $found
}

# Step and ramp delay of one cycle, which runs from the master edge at
# start to the next at stop. The step delay runs from the rising crossing
# of Z through VREF2 to the first rise of VC, the ramp delay from the
# falling crossing to the last fall of VC. VC that is high at the master
# edge counts as a start there. A missing start or a pulse that never
# ends is taken at the window end, so it fails the rows.
proc zcd_delay::cycle_figures {times z vc vdd vref2 start stop} {
    set z_rise [rc::crossing $times $z $vref2 rise $start $stop]
    if {$z_rise eq ""} {
        error "Z never rises through $vref2 V between $start and $stop, the rc_core did not discharge"
    }
    set z_fall [rc::crossing $times $z $vref2 fall $z_rise $stop]
    if {$z_fall eq ""} {
        error "Z never falls through $vref2 V before $stop"
    }
    set level [expr {$vdd / 2.0}]
    set rises [crossings $times $vc $level rise $start $stop]
    set falls [crossings $times $vc $level fall $start $stop]
    if {[sample $times $vc $start] >= $level} {
        set rises [linsert $rises 0 $start]
    }

    set started [expr {[llength $rises] > 0}]
    set pulse_start [expr {$started ? [lindex $rises 0] : $stop}]
    set ended [expr {[llength $falls] > 0 && $started &&
        [lindex $falls end] > [lindex $rises end]}]
    set pulse_end [expr {$ended ? [lindex $falls end] : $stop}]

    set step [expr {$pulse_start - $z_rise}]
    set ramp [expr {$pulse_end - $z_fall}]
    set width [expr {$z_fall - $z_rise}]
    return [dict create \
        step_ps           [expr {1e12 * $step}] \
        ramp_ps           [expr {1e12 * $ramp}] \
        width_ns          [expr {1e9 * $width}] \
        skew_pct          [expr {100.0 * ($ramp - $step) / $width}] \
        pulses            [llength $rises] \
        start_before_step [expr {$started && $pulse_start < $z_rise}] \
        z_rise $z_rise z_fall $z_fall started $started ended $ended]
}

# ------------------------------------------------------------------
# headroom
# ------------------------------------------------------------------

proc zcd_delay::sample {times values at} {
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $at} continue
        set t0 [lindex $times $i-1]
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {$t1 == $t0} {
            return $v1
        }
        return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
    }
    error "no sample at [expr {1e9 * $at}] ns, the run ended at [expr {1e9 * [lindex $times end]}] ns"
}

# ------------------------------------------------------------------
# main
# ------------------------------------------------------------------

# Figures of the run that benches/zcd_delay.sp left in folder
proc zcd_delay::figures {folder vdd} {
    variable cycles
    variable store_sample_ns

    set names {v(z) v(vc) v(ibias) margin1 margin2 margin3}
    set wave [rc::read_waveform [file join $folder zcd_wave.txt] $names]
    set times [lindex $wave 0]
    lassign [lrange $wave 1 3] z vc ibias
    set margins [lrange $wave 4 end]

    set start [expr {1e-9 * ($cycles - 1) * $zcd::period_ns}]
    set stop  [expr {1e-9 * $cycles * $zcd::period_ns}]
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        error "the run ended at [expr {1e9 * [lindex $times end]}] ns, before the last cycle"
    }
    set pulse [cycle_figures $times $z $vc $vdd $zcd::vref2_v $start $stop]

    set store_at [expr {$start + 1e-9 * ($zcd::store_fall_ns - $store_sample_ns)}]
    set margin Inf
    foreach at [list $store_at [dict get $pulse z_fall]] {
        foreach wave $margins {
            set margin [expr {min($margin, [sample $times $wave $at])}]
        }
    }

    set headroom Inf
    foreach t $times v $ibias {
        if {$t >= $start} {
            set headroom [expr {min($headroom, $vdd - $v)}]
        }
    }

    return [list \
        step_ps           [dict get $pulse step_ps] \
        ramp_ps           [dict get $pulse ramp_ps] \
        width_ns          [dict get $pulse width_ns] \
        skew_pct          [dict get $pulse skew_pct] \
        pulses            [dict get $pulse pulses] \
        start_before_step [dict get $pulse start_before_step] \
        tail_margin_mv    [expr {1000.0 * $margin}] \
        ibias_headroom_v  $headroom]
}

# Models and options of the run, the lines of run.sp above its cells
proc zcd_delay::run_header {folder} {
    set path [file join $folder run.sp]
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set end [lsearch -regexp $lines {^\.include\s+cells\.spice\s*$}]
    if {$end < 1} {
        error "$path does not include cells.spice after its models"
    }
    set header [file join $folder units_header.spice]
    set channel [open $header w]
    puts $channel [join [lrange $lines 0 $end-1] \n]
    close $channel
    return $header
}

# Width of Z with the zcd on it against eq. (1), R_d and C_d units as
# the rc_core of the run draws them and counts as sized
proc zcd_delay::loaded_width_error {folder width_ns} {
    set sizing [rc::load_sizing [file join [pwd] build sizing params.tcl]]
    set parsed [units::read_file [file join $folder cells.spice]]
    lassign [rc::drawn_units $parsed $sizing] rd cd
    set values [rc::unit_values $folder [run_header $folder] $rd $cd]
    set expected [rc::expected_ns $sizing [dict get $values r_ohm] [dict get $values c_ff]]
    return [expr {100.0 * ($width_ns / $expected - 1.0)}]
}

proc zcd_delay::main {} {
    set folder [file normalize [rc::environment SIGNOFF_DIR]]
    set vdd    [rc::environment SIGNOFF_VDD]
    set figures [figures $folder $vdd]
    rc::spiceinit $folder
    lappend figures z_width_error_pct [loaded_width_error $folder [dict get $figures width_ns]]
    foreach {name value} $figures {
        puts [format "%-17s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {zcd_delay::main} message]} {
        puts stderr "zcd_delay: $message"
        exit 1
    }
}
