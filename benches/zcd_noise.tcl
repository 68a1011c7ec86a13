#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# zcd_noise.tcl  input-referred noise of the zcd at the crossing
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here rc.tcl]
source [file join $here zcd_stimulus.tcl]
source [file join $here trnoise.tcl]

namespace eval zcdnoise {
    variable boltzmann 1.380649e-23

    # Band. The lower edge is one period after the end of the storage,
    # because slower noise is held on XCCA/XCCB with the offset and
    # cancelled. The slicer decides within about 300 ps, and a decision
    # that averages over a window t has a noise bandwidth of 1 / (2 t).
    variable low_hz       [expr {1.0 / (2.0 * acos(-1) * 10e-9)}]
    variable decide_s     300e-12
    variable high_hz      [expr {1.0 / (2.0 * 300e-12)}]
    variable sweep        {dec 50 1e6 1e11}

    # Hand estimate, first pair and its loads at a spot in the white band
    variable gamma        [expr {2.0 / 3.0}]
    variable spot_hz      200e6

    # The gates and the slicer inputs float once the storage switches
    # open, so they are held at their storage levels through 1 Gohm, a
    # high-pass near 1 kHz that adds no noise.
    variable hold_ohm     1e9
    variable holds        {gp gp  gn gn  sai sai  sbi sbi}
    variable levels       {gp gn t1 o1p o1n o2p o2n o3p o3n sai sbi}

    # Drains of the first pair and the nets of the preamplifier loads
    variable pair_sides   {gp o1n  gn o1p}
    variable load_nets    {o1n o1p o2n o2p o3n o3p}
    variable output       {o3p o3n}
}

# ------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------

proc zcdnoise::is_resistor {model} {
    return [regexp {^sky130_fd_pr__res_} $model]
}

proc zcdnoise::is_nfet {model} {
    return [regexp {^sky130_fd_pr__nfet} $model]
}

# Load resistors from VDD to each preamplifier net, and the first pair
# devices by gate and drain. Drain and source may come either way round
# from an extraction. Every load net and pair side must be found once
# at least, and a device with a multiplicity fails.
proc zcdnoise::find_devices {parsed cell} {
    variable load_nets
    variable pair_sides
    set devices [units::flat_devices $parsed $cell]
    set loads {}
    set pair {}
    foreach device $devices {
        set model [dict get $device model]
        set nodes [dict get $device nodes]
        set name [dict get $device name]
        if {[is_resistor $model]} {
            lassign $nodes a b
            foreach net $load_nets {
                if {[lsort [list $a $b]] eq [lsort [list vdd $net]]} {
                    check_single $device
                    lappend loads [dict create name $name net $net model $model \
                        w_um [dict get $device w_um] l_um [dict get $device l_um]]
                }
            }
        } elseif {[is_nfet $model] && [llength $nodes] == 4} {
            lassign $nodes drain gate source
            foreach {side_gate side_drain} $pair_sides {
                if {$gate eq $side_gate &&
                    [lsort [list $drain $source]] eq [lsort [list $side_drain t1]]} {
                    check_single $device
                    lappend pair [dict create name $name gate $gate drain $side_drain model $model \
                        w_um [dict get $device w_um] l_um [dict get $device l_um]]
                }
            }
        }
    }
    foreach net $load_nets {
        if {[lsearch -exact [lmap load $loads {dict get $load net}] $net] < 0} {
            error "no load resistor from vdd to $net in $cell"
        }
    }
    foreach {gate drain} $pair_sides {
        if {[lsearch -exact [lmap device $pair {dict get $device gate}] $gate] < 0} {
            error "no first-pair device with gate $gate and drain $drain in $cell"
        }
    }
    return [list $loads $pair]
}

proc zcdnoise::check_single {device} {
    if {[dict get $device count] != 1} {
        error "device [dict get $device name] has a multiplicity of [dict get $device count]"
    }
}

# ------------------------------------------------------------------
# decks
# ------------------------------------------------------------------

# Supplies and bias of the stimulus, with the clocks held at DC levels
proc zcdnoise::sources {vdd store} {
    set levels [dict create V1 0 V1B $vdd V2 $vdd VS [expr {$store ? $vdd : 0}]]
    set cards {}
    foreach card [zcd::sources $vdd] {
        lassign $card name node
        if {[dict exists $levels $name]} {
            set card "$name $node 0 dc [dict get $levels $name]"
        }
        lappend cards $card
    }
    return $cards
}

proc zcdnoise::deck {title includes body control} {
    join [list "* $title" {*}[lmap path $includes {string cat ".include " $path}] {*}$body \
        ".control" "set num_threads=1" {*}$control ".endc" ".end"] \n
}

# Storage closed: gates at VB and slicers at their trip points
proc zcdnoise::operating_deck {header netlist vdd} {
    variable levels
    set body [list {*}[sources $vdd 1] "VZ z 0 dc $zcd::vref2_v" {*}[zcd::instance]]
    set control [list op]
    foreach net $levels {
        lappend control "let level_$net = v(xzcd.$net)" "print level_$net"
    }
    return [deck "zcd storage levels" [list $header $netlist] $body $control]
}

# Each load unit on its own at its operating voltage: its resistance,
# and the short-circuit noise current that the kit model gives it
proc zcdnoise::unit_deck {header loads pair voltages} {
    set body {}
    set control [list op]
    set index 0
    foreach load $loads {
        set size "l=[dict get $load l_um]"
        if {[units::model_width [dict get $load model]] eq ""} {
            set size "w=[dict get $load w_um] $size"
        }
        lappend body "XR$index ra$index 0 0 [dict get $load model] $size" \
            "VR$index ra$index 0 dc [lindex $voltages $index] ac 1" \
            "HR$index rn$index 0 VR$index 1"
        lappend control "let r_ohm_$index = v(ra$index) / (-i(vr$index))" "print r_ohm_$index"
        incr index
    }

    # first pair, gm from the drain current per volt on the gate
    set index 0
    foreach device $pair {
        lassign [dict get $device bias] gate drain source
        lappend body \
            "XQ$index qd$index qg$index qs$index 0 [dict get $device model] w=[dict get $device w_um] l=[dict get $device l_um]" \
            "VQG$index qg$index 0 dc $gate ac 1" \
            "VQD$index qd$index 0 dc $drain" \
            "VQS$index qs$index 0 dc $source"
        incr index
    }
    lappend control "ac lin 1 1e6 1e6"
    for {set i 0} {$i < $index} {incr i} {
        lappend control "let gm_s_$i = mag(i(vqd$i))" "print gm_s_$i"
    }

    # each noise run adds a spectrum plot and a total plot, in that order
    set index 0
    foreach load $loads {
        set plot noise[expr {2 * $index + 1}]
        lappend control "noise v(rn$index) vr$index lin 2 1e8 1.01e8" \
            "let rn_a2hz_$index = $plot.onoise_spectrum\[0\] ^ 2" "print rn_a2hz_$index"
        incr index
    }
    return [deck "zcd load and pair units" [list $header] $body $control]
}

# Storage open as at the crossing, both inputs at VREF2, holds on the
# floating nets and the missing thermal noise of each load body
proc zcdnoise::noise_body {vdd levels loads injections input} {
    variable hold_ohm
    variable holds
    set body [list {*}[sources $vdd 0] {*}$input {*}[zcd::instance]]
    foreach {net level} $holds {
        lappend body "VH$net hold_$net 0 dc [dict get $levels $level]" \
            "RH$net xzcd.$net hold_$net $hold_ohm noisy=0"
    }

    # A current noise source across a load, made of a resistor of the
    # same value on its own node and a transconductance from it.
    set index 0
    foreach load $loads injection $injections {
        lassign $injection resistance siemens
        lappend body "RN$index nn$index 0 $resistance" \
            "GN$index vdd xzcd.[dict get $load net] nn$index 0 $siemens"
        incr index
    }
    return $body
}

proc zcdnoise::noise_deck {header netlist body} {
    variable sweep
    variable spot_hz
    variable output
    lassign $output plus minus
    set control [list \
        "ac lin 1 $spot_hz $spot_hz" \
        "let gate_gain = mag(v(xzcd.gp) - v(xzcd.gn))" \
        "print gate_gain" \
        "noise v(xzcd.$plus, xzcd.$minus) vz $sweep" \
        "setplot noise1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata zcd_noise_spectrum.txt onoise_spectrum inoise_spectrum"]
    return [deck "zcd noise at the crossing" [list $header $netlist] $body $control]
}

# ------------------------------------------------------------------
# results
# ------------------------------------------------------------------

# Reads wrdata output of the noise plot into spectrum rows of
# frequency, output and input density
proc zcdnoise::read_spectrum {path} {
    lassign [rc::read_waveform $path {onoise_spectrum inoise_spectrum} frequency] \
        frequencies outputs inputs
    set spectrum [lmap f $frequencies o $outputs i $inputs {list $f $o $i}]
    trnoise::check_spectrum $spectrum
    return $spectrum
}

# Thermal noise current of a load body that the kit model leaves out.
# Returns the resistance and the transconductance that, driven by the
# noise of that resistance, adds the missing share.
proc zcdnoise::injection {resistance model_a2hz kelvin} {
    variable boltzmann
    if {$resistance <= 0.0} {
        error "load resistance is not positive: $resistance ohm"
    }
    set thermal [expr {4.0 * $boltzmann * $kelvin / $resistance}]
    set missing [expr {$thermal - $model_a2hz}]
    if {$missing < 0.0} {
        error [format "the load model gives %.3g A^2/Hz, above the thermal %.3g A^2/Hz" \
            $model_a2hz $thermal]
    }
    return [list $resistance [expr {sqrt($missing / $thermal) / $resistance}]]
}

# Differential gate density of the first pair and its loads, each side
# with its own gm and load
proc zcdnoise::hand_density {sides kelvin gamma} {
    variable boltzmann
    set four_kt [expr {4.0 * $boltzmann * $kelvin}]
    set density 0.0
    foreach side $sides {
        lassign $side gm resistance
        if {$gm <= 0.0 || $resistance <= 0.0} {
            error "hand estimate needs a positive gm and load, got $gm S and $resistance ohm"
        }
        set density [expr {$density + $four_kt * $gamma / $gm + $four_kt / ($gm ** 2 * $resistance)}]
    }
    return $density
}

proc zcdnoise::figures {spectrum gate_gain hand_gate} {
    variable low_hz
    variable high_hz
    variable spot_hz
    if {$gate_gain <= 0.0} {
        error "the gain from z to the gates is not positive: $gate_gain"
    }
    set gain [trnoise::at $spectrum $low_hz gain]
    set band [trnoise::integrate $spectrum $low_hz $high_hz trnoise::output_power]
    set spot [expr {[trnoise::at $spectrum $spot_hz 2] ** 2}]
    set hand [expr {$hand_gate / $gate_gain ** 2}]
    return [dict create \
        input_uv   [expr {1e6 * sqrt($band) / $gain}] \
        gain       $gain \
        spot_nv    [expr {1e9 * sqrt($spot)}] \
        hand_nv    [expr {1e9 * sqrt($hand)}] \
        hand_ratio [expr {$spot / $hand}]]
}

# ------------------------------------------------------------------
# bench
# ------------------------------------------------------------------

# Runs the storage, unit and noise decks. Returns the noise deck body
# and every result that the benches print or reuse.
proc zcdnoise::measure {header netlist folder vdd temp} {
    variable levels
    variable gamma
    variable pair_sides
    set kelvin [expr {$temp + 273.15}]

    lassign [find_devices [units::read_file $netlist] $zcd::cell] loads pair

    # storage levels
    set log [rc::ngspice $folder zcd_levels [operating_deck $header $netlist $vdd]]
    set found [dict create]
    foreach net $levels {
        dict set found $net [rc::log_value $log level_$net zcd_levels.sp]
    }

    # units at those levels
    set voltages [lmap load $loads {expr {$vdd - [dict get $found [dict get $load net]]}}]
    set pair [lmap device $pair {
        dict set device bias [list [dict get $found [dict get $device gate]] \
            [dict get $found [dict get $device drain]] [dict get $found t1]]
    }]
    set log [rc::ngspice $folder zcd_units [unit_deck $header $loads $pair $voltages]]
    set injections {}
    set resistances [dict create]
    set index 0
    foreach load $loads {
        set resistance [rc::log_value $log r_ohm_$index zcd_units.sp]
        set model [rc::log_value $log rn_a2hz_$index zcd_units.sp]
        lappend injections [injection $resistance $model $kelvin]
        dict lappend resistances [dict get $load net] $resistance
        incr index
    }
    set gm [dict create]
    set index 0
    foreach device $pair {
        set gate [dict get $device gate]
        set sum [expr {[dict exists $gm $gate] ? [dict get $gm $gate] : 0.0}]
        dict set gm $gate [expr {$sum + [rc::log_value $log gm_s_$index zcd_units.sp]}]
        incr index
    }

    # noise
    set body [noise_body $vdd $found $loads $injections [list "VZ z 0 dc $zcd::vref2_v ac 1"]]
    set log [rc::ngspice $folder zcd_noise [noise_deck $header $netlist $body]]
    set gate_gain [rc::log_value $log gate_gain zcd_noise.sp]
    set spectrum [read_spectrum [file join $folder zcd_noise_spectrum.txt]]

    # hand estimate, loads in parallel where a net has more than one
    set sides {}
    foreach {gate drain} $pair_sides {
        set conductance 0.0
        foreach resistance [dict get $resistances $drain] {
            set conductance [expr {$conductance + 1.0 / $resistance}]
        }
        lappend sides [list [dict get $gm $gate] [expr {1.0 / $conductance}]]
    }
    set result [figures $spectrum $gate_gain [hand_density $sides $kelvin $gamma]]
    dict set result gm_us [expr {1e6 * ([dict get $gm gp] + [dict get $gm gn]) / 2.0}]
    dict set result load_kohm [expr {1e-3 * ([lindex $sides 0 1] + [lindex $sides 1 1]) / 2.0}]
    dict set result gate_gain $gate_gain
    return [dict create figures $result spectrum $spectrum body $body levels $found]
}

proc zcdnoise::print_figures {figures names} {
    foreach name $names {
        puts [format "%-12s = %.6g" $name [dict get $figures $name]]
    }
}

proc zcdnoise::main {} {
    variable low_hz
    variable high_hz
    set header  [rc::environment SIGNOFF_HEADER]
    set netlist [rc::environment SIGNOFF_NETLIST]
    set folder  [rc::environment SIGNOFF_DIR]
    set vdd     [rc::environment SIGNOFF_VDD]
    set temp    [rc::environment SIGNOFF_TEMP]
    file mkdir $folder
    rc::spiceinit $folder

    set result [measure $header $netlist $folder $vdd $temp]
    set figures [dict get $result figures]
    set sizing [trnoise::size [dict get $result spectrum] $low_hz $high_hz]
    dict set figures trnoise_uv [expr {1e6 * [dict get $sizing amplitude_v]}]
    dict set figures trnoise_ps [expr {1e12 * [dict get $sizing step_s]}]
    print_figures $figures {input_uv gain gate_gain spot_nv hand_nv hand_ratio gm_us load_kohm
        trnoise_uv trnoise_ps}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {zcdnoise::main} message]} {
        puts stderr "zcd_noise: $message"
        exit 1
    }
}
