# ------------------------------------------------------------------
# trnoise.tcl  trnoise source sized from a .noise spectrum
# ------------------------------------------------------------------

namespace eval trnoise {
    # The spectrum must reach this many times 1/step, so the sinc^4
    # tail of the source left out of the fit is below 0.1 % of its power.
    variable reach_steps 4.0
}

# ------------------------------------------------------------------
# spectrum
# ------------------------------------------------------------------

# A spectrum is a list of {frequency output input} rows, output and input
# in V/sqrt(Hz) as ngspice writes onoise_spectrum and inoise_spectrum
proc trnoise::check_spectrum {spectrum} {
    if {[llength $spectrum] < 3} {
        error "trnoise: the spectrum holds [llength $spectrum] points, at least 3 are needed"
    }
    set last 0.0
    foreach row $spectrum {
        if {[llength $row] != 3} {
            error "trnoise: spectrum row '$row' does not hold frequency, output and input"
        }
        foreach value $row {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "trnoise: spectrum row '$row' holds a value that is not a number"
            }
        }
        lassign $row frequency output input
        if {$frequency <= $last} {
            error "trnoise: spectrum frequencies do not rise at $frequency Hz"
        }
        if {$output <= 0.0 || $input <= 0.0} {
            error "trnoise: spectrum density at $frequency Hz is not positive"
        }
        set last $frequency
    }
}

# Value of column (1 output, 2 input, or gain) at frequency, linear in
# log frequency between the two points around it
proc trnoise::at {spectrum frequency column} {
    set first [lindex $spectrum 0 0]
    set final [lindex $spectrum end 0]
    if {$frequency < $first || $frequency > $final} {
        error "trnoise: $frequency Hz is outside the spectrum ($first to $final Hz)"
    }
    for {set i 1} {$i < [llength $spectrum]} {incr i} {
        set upper [lindex $spectrum $i]
        if {[lindex $upper 0] >= $frequency} break
    }
    set lower [lindex $spectrum $i-1]
    set share [expr {log($frequency / [lindex $lower 0]) / log([lindex $upper 0] / [lindex $lower 0])}]
    set low [value $lower $column]
    set high [value $upper $column]
    return [expr {$low + $share * ($high - $low)}]
}

proc trnoise::value {row column} {
    lassign $row - output input
    switch -- $column {
        1       {return $output}
        2       {return $input}
        gain    {return [expr {$output / $input}]}
        default {error "trnoise: no spectrum column $column"}
    }
}

# Trapezoidal integral of a command prefix, called with each frequency
# and row, from low to high. The band edges are interpolated.
proc trnoise::integrate {spectrum low high command} {
    if {$low >= $high} {
        error "trnoise: the band $low to $high Hz is empty"
    }
    set points [list [list $low [at $spectrum $low 1] [at $spectrum $low 2]]]
    foreach row $spectrum {
        set frequency [lindex $row 0]
        if {$frequency > $low && $frequency < $high} {
            lappend points $row
        }
    }
    lappend points [list $high [at $spectrum $high 1] [at $spectrum $high 2]]

    set sum 0.0
    set previous ""
    foreach row $points {
        set current [{*}$command [lindex $row 0] $row]
        if {$previous ne ""} {
            set width [expr {[lindex $row 0] - [lindex $previous 0]}]
            set sum [expr {$sum + 0.5 * $width * ($current + $previous_value)}]
        }
        set previous $row
        set previous_value $current
    }
    return $sum
}

proc trnoise::output_power {frequency row} {
    return [expr {[lindex $row 1] ** 2}]
}

# Power gain times the shape of a linearly interpolated sample train
proc trnoise::shaped_gain {step frequency row} {
    return [expr {([lindex $row 1] / [lindex $row 2]) ** 2 * [shape $frequency $step]}]
}

# sinc^4, the shape of trnoise: samples every step, joined by lines
proc trnoise::shape {frequency step} {
    set x [expr {acos(-1) * $frequency * $step}]
    if {$x == 0.0} {
        return 1.0
    }
    return [expr {(sin($x) / $x) ** 4}]
}

# ------------------------------------------------------------------
# sizing
# ------------------------------------------------------------------

# Amplitude and step of a trnoise source at the input that gives the
# output the variance that the spectrum holds between low and high.
# Samples of rms a every step, joined by lines, have the one-sided
# density 2 a^2 step sinc^4(f step), whose bandwidth is 1 / (3 step), so
# the step is 1 / (3 high). The density is fitted through the simulated
# gain and that shape, so the output rms matches and the spectrum's
# shape outside the band does not count.
proc trnoise::size {spectrum low high} {
    variable reach_steps
    check_spectrum $spectrum
    foreach {name value} [list low $low high $high] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "trnoise: the band edge $name is not a positive number: $value"
        }
    }
    set step [expr {1.0 / (3.0 * $high)}]
    set final [lindex $spectrum end 0]
    if {$final < $reach_steps / $step} {
        error "trnoise: the spectrum ends at $final Hz, below [expr {$reach_steps / $step}] Hz"
    }

    set band [integrate $spectrum $low $high trnoise::output_power]
    set through [integrate $spectrum [lindex $spectrum 0 0] $final [list trnoise::shaped_gain $step]]
    set density [expr {$band / $through}]
    return [dict create \
        amplitude_v  [expr {sqrt($density / (2.0 * $step))}] \
        step_s       $step \
        density_v2hz $density \
        band_v2      $band]
}

# Source card in series between plus and minus
proc trnoise::card {name plus minus sizing} {
    format "%s %s %s DC 0 TRNOISE(%.6g %.6g 0 0)" $name $plus $minus \
        [dict get $sizing amplitude_v] [dict get $sizing step_s]
}
