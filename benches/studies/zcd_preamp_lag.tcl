#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# zcd_preamp_lag.tcl  preamplifier ramp lag against its time constants
# ------------------------------------------------------------------

# For a cascade of real poles the lag behind a ramp equals the group
# delay at low frequency, which is the sum of the stage time constants.
# Both are simulated here at the crossing operating point of the zcd
# with the gates held as in the noise testbench: the group delay from
# an ac run and the lag from a slow linear ramp on Z through VREF2.

set here [file dirname [file dirname [file normalize [info script]]]]
source [file join $here zcd_noise.tcl]

namespace eval zcdlag {
    variable low_hz    10e6
    variable high_hz   20e6
    variable ramp_mv   10.0
    variable slope_mv_per_ns 34.0
    variable start_ns  2.0
}

# Group delay from Z to o3p - o3n between two low frequencies
proc zcdlag::ac_deck {header netlist vdd levels} {
    variable low_hz
    variable high_hz
    set body [zcdnoise::noise_body $vdd $levels {} {} [list "VZ z 0 dc $zcd::vref2_v ac 1"]]
    set control [list \
        "ac lin 11 $low_hz $high_hz" \
        "let out = v(xzcd.o3p) - v(xzcd.o3n)" \
        "let phase = cph(out)" \
        "let delay_ps = -1e12 * (phase\[10\] - phase\[0\]) / (2 * pi * ($high_hz - $low_hz))" \
        "print delay_ps"]
    return [zcdnoise::deck "zcd preamplifier group delay" [list $header $netlist] $body $control]
}

# Z starts at VREF2, where the held gates sit at their storage levels,
# rises slowly, then falls back through VREF2 at the crossing slope.
proc zcdlag::ramp_deck {header netlist vdd levels} {
    variable ramp_mv
    variable slope_mv_per_ns
    variable start_ns
    set base $zcd::vref2_v
    set high [expr {$base + 1e-3 * $ramp_mv}]
    set low  [expr {$base - 1e-3 * $ramp_mv}]
    set fall [expr {2.0 * $ramp_mv / $slope_mv_per_ns}]
    set end  [expr {$start_ns + $fall}]
    set stop [expr {$end + 1.0}]
    set body [zcdnoise::noise_body $vdd $levels {} {} \
        [list "VZ z 0 PWL(0 $base 0.5n $base 1.5n $high ${start_ns}n $high ${end}n $low ${stop}n $low)"]]
    set output_level [expr {[dict get $levels o3p] - [dict get $levels o3n]}]
    set middle [expr {$start_ns + $fall / 2.0}]
    set control [list \
        "tran 1p ${stop}n" \
        "let out = v(xzcd.o3p) - v(xzcd.o3n)" \
        "meas tran cross when out=$output_level fall=1 from=${start_ns}n" \
        "let lag_ps = 1e12 * cross - 1e3 * $middle" \
        "print lag_ps"]
    return [zcdnoise::deck "zcd preamplifier ramp lag" [list $header $netlist] $body $control]
}

proc zcdlag::measure {header netlist folder vdd} {
    file mkdir $folder
    rc::spiceinit $folder
    set log [rc::ngspice $folder zcd_levels [zcdnoise::operating_deck $header $netlist $vdd]]
    set levels [dict create]
    foreach net $zcdnoise::levels {
        dict set levels $net [rc::log_value $log level_$net zcd_levels.sp]
    }
    set log [rc::ngspice $folder zcd_group [ac_deck $header $netlist $vdd $levels]]
    set delay [rc::log_value $log delay_ps zcd_group.sp]
    set log [rc::ngspice $folder zcd_ramp [ramp_deck $header $netlist $vdd $levels]]
    set lag [rc::log_value $log lag_ps zcd_ramp.sp]
    return [dict create group_delay_ps $delay ramp_lag_ps $lag]
}

# The two figures agree when their ratio lies within 1 +- tolerance
proc zcdlag::agrees {group_delay ramp_lag tolerance} {
    foreach value [list $group_delay $ramp_lag] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            error "zcd preamplifier delay $value is not a positive number"
        }
    }
    set ratio [expr {$ramp_lag / $group_delay}]
    return [expr {abs($ratio - 1.0) <= $tolerance}]
}
