# ------------------------------------------------------------------
# zcd_noise.test  zcd noise figures and the trnoise sizing
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches zcd_trnoise.tcl]

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Flat spectrum of output density gain * input from low to high Hz,
# ten points a decade
proc flat_spectrum {input gain low high} {
    set spectrum {}
    for {set exponent [expr {log10($low)}]} {$exponent <= log10($high) + 1e-9} \
        {set exponent [expr {$exponent + 0.1}]} {
        lappend spectrum [list [expr {10.0 ** $exponent}] [expr {$gain * $input}] $input]
    }
    return $spectrum
}

proc cosine_samples {correlation count} {
    set angle [expr {acos($correlation)}]
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        lappend samples [expr {cos($angle * $k)}]
    }
    return $samples
}

proc random_samples {count} {
    expr {srand(7)}
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        lappend samples [expr {rand() - 0.5}]
    }
    return $samples
}

# The zcd schematic, with lines matching pattern replaced
proc zcd_netlist {{pattern ""} {replacement ""}} {
    global root
    set channel [open [file join $root cells zcd.spice] r]
    set text [read $channel]
    close $channel
    if {$pattern ne ""} {
        set text [regsub -all -line $pattern $text $replacement]
    }
    return [units::parse $text zcd.spice]
}

# ------------------------------------------------------------------
# spectrum file
# ------------------------------------------------------------------

test zcd-noise-1.1 {the wrdata spectrum is read in rows of frequency, output and input} -body {
    set spectrum [zcdnoise::read_spectrum [file join $cases zcd_noise_spectrum.txt]]
    list [llength $spectrum] [lindex $spectrum 2]
} -result {6 {1.00000000e+08 1.57729224e-07 2.04269521e-08}}

test zcd-noise-1.2 {a missing spectrum file fails} -body {
    zcdnoise::read_spectrum [file join $cases no_such_spectrum.txt]
} -returnCodes error -match glob -result {waveform * was not written}

test zcd-noise-1.3 {a spectrum without its input column fails} -body {
    set text [regsub {inoise_spectrum} [case_text zcd_noise_spectrum.txt] {inoise}]
    zcdnoise::read_spectrum [makeFile $text spectrum.txt]
} -returnCodes error -match glob -result {waveform * has no column inoise_spectrum}

test zcd-noise-1.4 {a short row fails} -body {
    set text [regsub -line {  1.57729224e-07  2.04269521e-08 $} [case_text zcd_noise_spectrum.txt] {}]
    zcdnoise::read_spectrum [makeFile $text spectrum.txt]
} -returnCodes error -match glob -result {waveform * has a short row: *}

test zcd-noise-1.5 {a density that is not a number fails} -body {
    set text [regsub {1.57729224e-07} [case_text zcd_noise_spectrum.txt] {nan}]
    zcdnoise::read_spectrum [makeFile $text spectrum.txt]
} -returnCodes error -match glob -result {waveform * has a value that is not a number: nan}

test zcd-noise-1.6 {an empty spectrum fails} -body {
    zcdnoise::read_spectrum [makeFile " frequency       onoise_spectrum inoise_spectrum" spectrum.txt]
} -returnCodes error -match glob -result {waveform * holds fewer than two samples}

test zcd-noise-1.5b {a spectrum row that is not a number fails the spectrum check} -body {
    trnoise::check_spectrum {{1e6 1 1} {1e7 nan 1} {1e8 1 1}}
} -returnCodes error -result {trnoise: spectrum row '1e7 nan 1' holds a value that is not a number}

test zcd-noise-1.6b {a spectrum of two points fails the spectrum check} -body {
    trnoise::check_spectrum {{1e6 1 1} {1e7 1 1}}
} -returnCodes error -result {trnoise: the spectrum holds 2 points, at least 3 are needed}

test zcd-noise-1.7 {frequencies that do not rise fail} -body {
    trnoise::check_spectrum {{1e6 1 1} {1e7 1 1} {1e7 1 1}}
} -returnCodes error -result {trnoise: spectrum frequencies do not rise at 1e7 Hz}

test zcd-noise-1.8 {a zero density fails} -body {
    trnoise::check_spectrum {{1e6 1 1} {1e7 0 1} {1e8 1 1}}
} -returnCodes error -result {trnoise: spectrum density at 1e7 Hz is not positive}

# ------------------------------------------------------------------
# band integral
# ------------------------------------------------------------------

test zcd-noise-2.1 {a flat output density integrates to density times band} -body {
    set spectrum [flat_spectrum 1e-8 10.0 1e6 1e11]
    set band [trnoise::integrate $spectrum 15.9e6 1.67e9 trnoise::output_power]
    format %.6g [expr {$band / (1e-14 * (1.67e9 - 15.9e6))}]
} -result 1

test zcd-noise-2.2 {the gain is interpolated between points} -body {
    format %.4g [trnoise::at {{1e6 4 1} {1e8 2 1} {1e10 2 1}} 1e7 gain]
} -result 3

test zcd-noise-2.3 {a band edge just outside the spectrum fails} -body {
    trnoise::integrate [flat_spectrum 1e-8 10.0 1e6 1e11] 0.99e6 1e9 trnoise::output_power
} -returnCodes error -match glob -result {trnoise: 0.99e6 Hz is outside the spectrum*}

test zcd-noise-2.4 {an empty band fails} -body {
    trnoise::integrate [flat_spectrum 1e-8 10.0 1e6 1e11] 1e9 1e9 trnoise::output_power
} -returnCodes error -result {trnoise: the band 1e9 to 1e9 Hz is empty}

test zcd-noise-2.5 {the input figure is the band rms over the gain at the lower edge} -body {
    set figures [zcdnoise::figures [flat_spectrum 20e-9 8.0 1e6 1e11] 0.5 1e-16]
    list [format %.5g [dict get $figures input_uv]] [format %.5g [dict get $figures gain]] \
        [format %.5g [dict get $figures hand_ratio]]
} -result {812.59 8 1}

test zcd-noise-2.6 {a gate gain that is not positive fails} -body {
    zcdnoise::figures [flat_spectrum 20e-9 8.0 1e6 1e11] 0.0 1e-16
} -returnCodes error -result {the gain from z to the gates is not positive: 0.0}

# ------------------------------------------------------------------
# hand estimate and load noise
# ------------------------------------------------------------------

test zcd-noise-3.1 {both sides of the pair add, with their own gm and load} -body {
    set kt4 [expr {4.0 * $zcdnoise::boltzmann * 300.0}]
    set density [zcdnoise::hand_density {{200e-6 10e3} {250e-6 12e3}} 300.0 [expr {2.0 / 3}]]
    set expected [expr {$kt4 * (2.0 / 3) * (1 / 200e-6 + 1 / 250e-6) + \
        $kt4 * (1 / (200e-6 ** 2 * 10e3) + 1 / (250e-6 ** 2 * 12e3))}]
    format %.6g [expr {$density / $expected}]
} -result 1

test zcd-noise-3.2 {unequal sides give the same density in either order} -body {
    expr {[zcdnoise::hand_density {{200e-6 10e3} {250e-6 12e3}} 300.0 0.7] ==
          [zcdnoise::hand_density {{250e-6 12e3} {200e-6 10e3}} 300.0 0.7]}
} -result 1

test zcd-noise-3.3 {a side without gm fails} -body {
    zcdnoise::hand_density {{0 10e3} {250e-6 12e3}} 300.0 0.7
} -returnCodes error -result {hand estimate needs a positive gm and load, got 0 S and 10e3 ohm}

test zcd-noise-3.4 {the injection adds what the model lacks of 4kT/R} -body {
    set thermal [expr {4.0 * $zcdnoise::boltzmann * 300.0 / 10e3}]
    lassign [zcdnoise::injection 10e3 [expr {0.19 * $thermal}] 300.0] resistance siemens
    list $resistance [format %.6g [expr {$siemens * $resistance}]]
} -result {10e3 0.9}

test zcd-noise-3.5 {a model noisier than 4kT/R fails} -body {
    set thermal [expr {4.0 * $zcdnoise::boltzmann * 300.0 / 10e3}]
    zcdnoise::injection 10e3 [expr {1.001 * $thermal}] 300.0
} -returnCodes error -match glob -result {the load model gives * A^2/Hz, above the thermal * A^2/Hz}

test zcd-noise-3.6 {a load resistance that is not positive fails} -body {
    zcdnoise::injection -5 1e-26 300.0
} -returnCodes error -result {load resistance is not positive: -5 ohm}

# ------------------------------------------------------------------
# devices of the cell
# ------------------------------------------------------------------

test zcd-noise-4.1 {six loads and eight first-pair devices are found in the schematic} -body {
    lassign [zcdnoise::find_devices [zcd_netlist] zcd] loads pair
    list [lmap load $loads {dict get $load net}] [llength $pair] \
        [lsort -unique [lmap device $pair {list [dict get $device gate] [dict get $device drain]}]]
} -result {{o1n o1p o2n o2p o3n o3p} 8 {{gn o1p} {gp o1n}}}

test zcd-noise-4.2 {a pair device with drain and source exchanged is found} -body {
    lassign [zcdnoise::find_devices [zcd_netlist {^XM1Ab o1n   GP    t1 } \
        {XM1Ab t1    GP    o1n }] zcd] loads pair
    llength $pair
} -result 8

test zcd-noise-4.3 {a missing load fails} -body {
    zcdnoise::find_devices [zcd_netlist {^XR2B .*$}] zcd
} -returnCodes error -result {no load resistor from vdd to o2p in zcd}

test zcd-noise-4.4 {a missing pair side fails} -body {
    zcdnoise::find_devices [zcd_netlist {^XM1B.*$}] zcd
} -returnCodes error -result {no first-pair device with gate gn and drain o1p in zcd}

test zcd-noise-4.5 {a device with a multiplicity fails} -body {
    zcdnoise::find_devices [zcd_netlist {^(XR1A .* l=3.45)$} {\1 mult=2}] zcd
} -returnCodes error -result {device xr1a has a multiplicity of 2.0}

# ------------------------------------------------------------------
# trnoise sizing
# ------------------------------------------------------------------

test zcd-noise-5.1 {a flat spectrum gives its input density over the share of the band} -body {
    set sizing [trnoise::size [flat_spectrum 20e-9 8.0 1e6 1e12] 15.9e6 1.67e9]
    set expected [expr {400e-18 * (1.67e9 - 15.9e6) * 3.0 * [dict get $sizing step_s]}]
    list [format %.4g [expr {1e12 * [dict get $sizing step_s]}]] \
        [expr {abs([dict get $sizing density_v2hz] / $expected - 1.0) < 0.01}] \
        [format %.6g [expr {[dict get $sizing amplitude_v] ** 2 * 2.0 * [dict get $sizing step_s] /
            [dict get $sizing density_v2hz]}]]
} -result {199.6 1 1}

test zcd-noise-5.2 {a spectrum that reaches four times 1/step passes} -body {
    set high 1e9
    set reach [expr {4.0 * 3.0 * $high}]
    set spectrum [list {1e6 1e-7 1e-8} {1e8 1e-7 1e-8} [list $reach 1e-9 1e-8]]
    dict exists [trnoise::size $spectrum 1e7 $high] amplitude_v
} -result 1

test zcd-noise-5.3 {a spectrum that ends just short of four times 1/step fails} -body {
    set high 1e9
    set reach [expr {0.999 * 4.0 * 3.0 * $high}]
    set spectrum [list {1e6 1e-7 1e-8} {1e8 1e-7 1e-8} [list $reach 1e-9 1e-8]]
    trnoise::size $spectrum 1e7 $high
} -returnCodes error -match glob -result {trnoise: the spectrum ends at * Hz, below * Hz}

test zcd-noise-5.4 {a band edge that is not a number fails} -body {
    trnoise::size [flat_spectrum 20e-9 8.0 1e6 1e12] 15.9e6 fast
} -returnCodes error -result {trnoise: the band edge high is not a positive number: fast}

test zcd-noise-5.5 {the source card carries amplitude and step} -body {
    trnoise::card VN z zs {amplitude_v 0.001182 step_s 2e-10}
} -result {VN z zs DC 0 TRNOISE(0.001182 2e-10 0 0)}

test zcd-noise-5.6 {the trnoise shape is 1 at dc and zero at 1/step} -body {
    list [trnoise::shape 0.0 2e-10] [expr {[trnoise::shape 5e9 2e-10] < 1e-30}]
} -result {1.0 1}

# ------------------------------------------------------------------
# transient samples
# ------------------------------------------------------------------

test zcd-noise-6.1 {300 independent samples pass} -body {
    dict get [zcdtrnoise::statistics [random_samples 300]] count
} -result 300

test zcd-noise-6.2 {299 samples fail} -body {
    zcdtrnoise::statistics [random_samples 299]
} -returnCodes error -result {299 samples, at least 300 are needed}

test zcd-noise-6.3 {a lag-one correlation just under 0.2 passes} -body {
    format %.2f [dict get [zcdtrnoise::statistics [cosine_samples 0.19 400]] correlation]
} -result 0.19

test zcd-noise-6.4 {a lag-one correlation just past 0.2 fails} -body {
    zcdtrnoise::statistics [cosine_samples 0.21 400]
} -returnCodes error -match glob -result {samples are not independent, lag-one correlation 0.2?? above 0.20}

test zcd-noise-6.5 {samples that do not move fail} -body {
    zcdtrnoise::statistics [lrepeat 320 0.5]
} -returnCodes error -result {the samples do not move}

test zcd-noise-6.6 {the rms is taken about the mean} -body {
    set samples [lmap value [random_samples 320] {expr {$value + 3.0}}]
    expr {abs([dict get [zcdtrnoise::statistics $samples] rms] - 1.0 / sqrt(12)) < 0.02}
} -result 1

test zcd-noise-6.7 {samples are interpolated between time points} -body {
    zcdtrnoise::pick {0 1 2 3} {0 10 20 30} 0.5 1.0 3
} -result {5.0 15.0 25.0}

test zcd-noise-6.8 {a waveform that ends before the last sample fails} -body {
    zcdtrnoise::pick {0 1 2 3} {0 10 20 30} 0.5 1.0 4
} -returnCodes error -result {waveform ends at 3 s, before the last sample at 3.5 s}

cleanupTests
