#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# zcd_trnoise.tcl  trnoise sizing against the zcd .noise figure
# ------------------------------------------------------------------

# trnoise draws new values on every run, whatever the seed, so the
# ratio moves by about 4 % rms from one run to the next (320 samples).

source [file join [file dirname [file normalize [info script]]] zcd_noise.tcl]

namespace eval zcdtrnoise {
    # Samples of the preamplifier output, taken 1 ns apart after 20 ns
    # of settling. The output forgets the source within about 0.5 ns
    # (the 200 ps trnoise step and the preamplifier poles), so these are
    # independent, and the bench checks it on the lag-one correlation.
    variable settle_s        20e-9
    variable spacing_s       1e-9
    variable samples         320
    variable samples_min     300
    variable correlation_max 0.2
    variable step_max_s      20e-12
}

# ------------------------------------------------------------------
# statistics
# ------------------------------------------------------------------

# Values at start, start + spacing, ..., interpolated between samples
proc zcdtrnoise::pick {times values start spacing count} {
    set length [llength $times]
    if {$length < 2 || [llength $values] != $length} {
        error "waveform has $length times and [llength $values] values"
    }
    set end [expr {$start + ($count - 1) * $spacing}]
    if {$end > [lindex $times end]} {
        error "waveform ends at [lindex $times end] s, before the last sample at $end s"
    }
    set picked {}
    set i 1
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $spacing}]
        while {[lindex $times $i] < $t} {
            incr i
        }
        set t0 [lindex $times $i-1]
        set t1 [lindex $times $i]
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        lappend picked [expr {$t1 == $t0 ? $v1 : $v0 + ($t - $t0) * ($v1 - $v0) / ($t1 - $t0)}]
    }
    return $picked
}

# rms about the mean and lag-one correlation, failing below the least
# count of samples or above the largest correlation
proc zcdtrnoise::statistics {samples} {
    variable samples_min
    variable correlation_max
    set count [llength $samples]
    if {$count < $samples_min} {
        error "$count samples, at least $samples_min are needed"
    }
    set sorted [lsort -real $samples]
    if {[lindex $sorted 0] == [lindex $sorted end]} {
        error "the samples do not move"
    }
    set mean 0.0
    foreach value $samples {
        set mean [expr {$mean + $value / $count}]
    }
    set power 0.0
    set lagged 0.0
    set previous ""
    foreach value $samples {
        set deviation [expr {$value - $mean}]
        set power [expr {$power + $deviation ** 2}]
        if {$previous ne ""} {
            set lagged [expr {$lagged + $deviation * $previous}]
        }
        set previous $deviation
    }
    set correlation [expr {$lagged / $power}]
    if {abs($correlation) > $correlation_max} {
        error [format "samples are not independent, lag-one correlation %.3f above %.2f" \
            $correlation $correlation_max]
    }
    return [dict create rms [expr {sqrt($power / ($count - 1))}] correlation $correlation \
        count $count]
}

# ------------------------------------------------------------------
# bench
# ------------------------------------------------------------------

# The run stops half a trnoise step past a noise breakpoint. A stop on
# a breakpoint ends about one run in three with "timestep too small".
proc zcdtrnoise::transient_deck {header netlist body noise_step} {
    variable settle_s
    variable spacing_s
    variable samples
    variable step_max_s
    lassign $zcdnoise::output plus minus
    set stop [expr {(floor(($settle_s + $samples * $spacing_s) / $noise_step) + 0.5) * $noise_step}]
    set control [list \
        "tran [expr {$step_max_s / 2}] $stop 0 $step_max_s" \
        "let preamp = v(xzcd.$plus) - v(xzcd.$minus)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata zcd_trnoise_wave.txt preamp"]
    return [zcdnoise::deck "zcd trnoise through the preamplifier" [list $header $netlist] \
        $body $control]
}

proc zcdtrnoise::main {} {
    variable settle_s
    variable spacing_s
    variable samples
    set header  [rc::environment SIGNOFF_HEADER]
    set netlist [rc::environment SIGNOFF_NETLIST]
    set folder  [rc::environment SIGNOFF_DIR]
    set vdd     [rc::environment SIGNOFF_VDD]
    set temp    [rc::environment SIGNOFF_TEMP]
    file mkdir $folder
    rc::spiceinit $folder

    # .noise figure and sizing
    set result [zcdnoise::measure $header $netlist $folder $vdd $temp]
    set figures [dict get $result figures]
    set sizing [trnoise::size [dict get $result spectrum] $zcdnoise::low_hz $zcdnoise::high_hz]

    # same operating point, trnoise in series with z
    set input [list "VZ zs 0 dc $zcd::vref2_v" [trnoise::card VN z zs $sizing]]
    set body [zcdnoise::noise_body $vdd [dict get $result levels] {} {} $input]
    rc::ngspice $folder zcd_trnoise [transient_deck $header $netlist $body [dict get $sizing step_s]]
    lassign [rc::read_waveform [file join $folder zcd_trnoise_wave.txt] preamp] times preamp
    set stats [statistics [pick $times $preamp $settle_s $spacing_s $samples]]

    set input_uv [expr {1e6 * [dict get $stats rms] / [dict get $figures gain]}]
    set ratio [expr {$input_uv / [dict get $figures input_uv]}]
    foreach {name value} [list \
        ratio       $ratio \
        input_uv    $input_uv \
        noise_uv    [dict get $figures input_uv] \
        samples     [dict get $stats count] \
        correlation [dict get $stats correlation] \
        trnoise_uv  [expr {1e6 * [dict get $sizing amplitude_v]}] \
        trnoise_ps  [expr {1e12 * [dict get $sizing step_s]}]] {
        puts [format "%-12s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {zcdtrnoise::main} message]} {
        puts stderr "zcd_trnoise: $message"
        exit 1
    }
}
