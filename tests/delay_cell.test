# ------------------------------------------------------------------
# delay_cell.test  delay cell options, bench and hand calculation
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set bench [file join $root benches prim_delay.sp]
source [file join $root benches rc.tcl]
source [file join $root tests kit_header.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] delay_cell_test_[pid]]
file mkdir $scratch

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------

# A missing simulator or kit fails the simulation tests instead of
# skipping them.
proc require_ngspice {} {
    global pdk
    if {[auto_execok ngspice] eq "" || ![file isdirectory $pdk/sky130A]} {
        error "ngspice and $pdk/sky130A are needed for this test"
    }
}

# The bench below its title line, after the header and the cells, as the
# sign-off runs it
proc run_bench {name corner cells} {
    global bench scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    rc::spiceinit $folder
    set channel [open $bench r]
    set lines [split [read $channel] \n]
    close $channel
    set deck [list "* delay_cell.test $name at $corner" \
        ".include [kit_header_file [file join $folder header.spice] [kit_corner_header $corner]]"]
    foreach file $cells {
        lappend deck ".include $file"
    }
    lappend deck {*}[lrange $lines 1 end]
    return [rc::ngspice $folder $name [join $deck \n]]
}

proc bench_figures {log} {
    set figures [dict create]
    foreach name {rd_rise_ps rd_fall_ps rd_delay_ps alt_rise_ps alt_fall_ps alt_delay_ps} {
        dict set figures $name [rc::log_value $log $name prim_delay.sp]
    }
    return $figures
}

proc ratio {value reference} {
    return [format %.4f [expr {double($value) / $reference}]]
}

set schematic [list [file join $root cells prim_dly_rd.spice] [file join $root cells prim_dly_alt.spice]]
set sizing_file [file join $root build sizing params.tcl]
set sizing_keys {
    rd_model rd_unit_w_um rd_unit_l_um cd_unit_w_um cd_unit_l_um cell_spread
    cell_tt_ns cell_ss_ns cell_ff_ns cell_tt_rise_ns cell_tt_fall_ns
    cell_ss_rise_ns cell_ss_fall_ns cell_ff_rise_ns cell_ff_fall_ns
}

# ------------------------------------------------------------------
# options (pure Tcl)
# ------------------------------------------------------------------

# The checks fail before anything is drawn, so Magic is not needed
set rules [dict create]
source [file join $root lib rules_sky130.tcl]
source [file join $root lib draw.tcl]
source [file join $root lib delay_cell.tcl]

proc with_sizing {body} {
    global sizing_file
    set ::sizing_params [rc::load_sizing $sizing_file {cell_driver_wn_um cell_driver_wp_um cell_l_um}]
    try {
        uplevel 1 $body
    } finally {
        unset -nocomplain ::sizing_params
    }
}

test delay-cell-unknown-option {a misspelt option is an error} -body {
    with_sizing { delay_cell_draw dly 0 0 -r_unit 2 }
} -returnCodes error -result {delay_cell_draw: unknown option -r_unit}

test delay-cell-r-units-zero {no resistor unit is an error} -body {
    with_sizing { delay_cell_draw dly 0 0 -r_units 0 }
} -returnCodes error -result {delay_cell_draw: r_units must be a positive integer, got '0'}

test delay-cell-c-units-garbled {a unit count that is no integer is an error} -body {
    with_sizing { delay_cell_draw dly 0 0 -c_units two }
} -returnCodes error -result {delay_cell_draw: c_units must be a positive integer, got 'two'}

test delay-cell-no-sizing {the defaults need the sizing parameters} -body {
    unset -nocomplain ::sizing_params
    delay_cell_draw dly 0 0
} -returnCodes error -match glob -result {*sizing_params is not loaded*}

test delay-cell-missing-key {a sizing file without the inverter sizes is an error} -body {
    set ::sizing_params [dict create rd_unit_w_um 1.41]
    try {
        delay_cell_draw dly 0 0
    } finally {
        unset -nocomplain ::sizing_params
    }
} -returnCodes error -result {delay_cell_draw: sizing parameter cell_driver_wn_um is missing, run make sizing}

# ------------------------------------------------------------------
# bench measurement
# ------------------------------------------------------------------

# Both stand-ins are an ideal inverter and a delay line. The first ends
# about 0.3 ns inside the 10 ns run and the second about 0.2 ns past it.
test delay-bench-line-inside {a delay just inside the run is measured on both edges} -body {
    require_ngspice
    set figures [bench_figures [run_bench line_inside tt [list [file join $cases delay_line_inside.spice]]]]
    list [expr {abs([dict get $figures rd_rise_ps] - 9400) < 100}] \
        [expr {abs([dict get $figures rd_fall_ps] - 9400) < 100}]
} -result {1 1}

test delay-bench-line-past {a delay past the end of the run gives no figure} -body {
    require_ngspice
    bench_figures [run_bench line_past tt [list [file join $cases delay_line_past.spice]]]
} -returnCodes error -match glob -result {*measure  rd_fall_s*out of interval*}

test delay-bench-stuck {an output that never switches gives no figure} -body {
    require_ngspice
    bench_figures [run_bench stuck tt [list [file join $cases delay_stuck.spice]]]
} -returnCodes error -match glob -result {*measure  rd_fall_s*out of interval*}

test delay-bench-garbled {a cut-off cell netlist gives no figure} -body {
    require_ngspice
    bench_figures [run_bench garbled tt [list [file join $cases delay_garbled.spice]]]
} -returnCodes error -match glob -result {ngspice failed on*garbled.sp*}

test delay-bench-missing {a missing cell netlist gives no figure} -body {
    require_ngspice
    bench_figures [run_bench missing tt [list [file join $cases delay_none.spice]]]
} -returnCodes error -match glob -result {ngspice failed on*missing.sp*}

# ------------------------------------------------------------------
# second calculations
# ------------------------------------------------------------------

# The bench on the schematic is the sizing script's cell, so both edges
# must agree with its figures. Rise and fall differ by 16 % at ss, so a
# swapped edge fails.
test delay-bench-sizing {the bench on the schematic repeats the sizing figures at ss} -body {
    require_ngspice
    set sizing [rc::load_sizing $sizing_file $sizing_keys]
    set figures [bench_figures [run_bench schematic_ss ss $schematic]]
    set result {}
    foreach edge {rise fall} {
        set value [expr {[dict get $figures rd_${edge}_ps] / 1e3}]
        lappend result [expr {abs($value / [dict get $sizing cell_ss_${edge}_ns] - 1) < 0.005}]
    }
    set result
} -result {1 1}

# Hand sum at tt: 0.69 R C of one unit pair, with R and C from ngspice
# runs of the units, plus the inverter chain with the unit pair left out
# (shaping, driver, detector and load). The sum leaves out the driver's
# resistance and the detector's slow input, which both lengthen the
# delay, so the simulated delay must lie between 1.0 and 1.6 of it.
test delay-hand-tt {the delay at tt against 0.69 R C and the inverter chain} -body {
    require_ngspice
    set sizing [rc::load_sizing $sizing_file $sizing_keys]
    set folder [file join $scratch hand]
    file mkdir $folder
    rc::spiceinit $folder
    set header [kit_header_file [file join $folder header.spice] [kit_corner_header tt]]
    set units [rc::unit_values $folder $header \
        [dict create model [dict get $sizing rd_model] w_um [dict get $sizing rd_unit_w_um] \
            l_um [dict get $sizing rd_unit_l_um]] \
        [dict create w_um [dict get $sizing cd_unit_w_um] l_um [dict get $sizing cd_unit_l_um]]]
    set rc_ps [expr {0.69 * [dict get $units r_ohm] * [dict get $units c_ff] * 1e-3}]

    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set sizes [rc::load_sizing $sizing_file \
        {cell_driver_wn_um cell_driver_wp_um cell_detector_wn_um cell_detector_wp_um cell_l_um}]
    set l [dict get $sizes cell_l_um]
    set driver_n   "w=[dict get $sizes cell_driver_wn_um] l=$l"
    set driver_p   "w=[dict get $sizes cell_driver_wp_um] l=$l"
    set detector_n "w=[dict get $sizes cell_detector_wn_um] l=$l"
    set detector_p "w=[dict get $sizes cell_detector_wp_um] l=$l"
    set deck [list "* inverter chain without the unit pair" ".include $header" \
        "VDD vdd 0 1.8" "VUP up 0 PWL(0 0 0.2n 0 0.25n 1.8)" "VDOWN down 0 PWL(0 1.8 0.2n 1.8 0.25n 0)"]
    foreach {edge source} {fall up rise down} {
        lappend deck \
            "XS1$edge in_$edge $source 0 0 $nfet $driver_n" "XS2$edge in_$edge $source vdd vdd $pfet $driver_p" \
            "XD1$edge x_$edge in_$edge 0 0 $nfet $driver_n" "XD2$edge x_$edge in_$edge vdd vdd $pfet $driver_p" \
            "XT1$edge out_$edge x_$edge 0 0 $nfet $detector_n" "XT2$edge out_$edge x_$edge vdd vdd $pfet $detector_p" \
            "XL1$edge ld_$edge out_$edge 0 0 $nfet $detector_n" "XL2$edge ld_$edge out_$edge vdd vdd $pfet $detector_p"
    }
    lappend deck ".control" "set num_threads=1" "tran 1p 1n 0 1p" \
        "meas tran chain_fall trig v(in_fall) val=0.9 fall=1 targ v(out_fall) val=0.9 fall=1" \
        "meas tran chain_rise trig v(in_rise) val=0.9 rise=1 targ v(out_rise) val=0.9 rise=1" \
        ".endc" ".end"
    set log [rc::ngspice $folder chain [join $deck \n]]
    set chain_ps [expr {([rc::log_value $log chain_fall chain.sp] + [rc::log_value $log chain_rise chain.sp]) / 2 * 1e12}]

    set figures [bench_figures [run_bench schematic_tt tt $schematic]]
    set hand_ps [expr {$chain_ps + $rc_ps}]
    set share [ratio [dict get $figures rd_delay_ps] $hand_ps]
    puts [format "delay-hand-tt: R %.1f ohm, C %.3f fF, 0.69 R C %.1f ps, chain %.1f ps, hand %.1f ps, bench %.2f ps, ratio %s" \
        [dict get $units r_ohm] [dict get $units c_ff] $rc_ps $chain_ps $hand_ps [dict get $figures rd_delay_ps] $share]
    expr {$share >= 1.0 && $share <= 1.6}
} -result 1

# The drawn cell adds its junctions and wiring to both nodes. The case
# holds them as extracted, and the added delay must stay between 5 % and
# 15 % at every corner without spreading the cell past cell_spread.
test delay-wired-corners {the drawn cell against the sizing figures at tt, ss and ff} -body {
    require_ngspice
    set sizing [rc::load_sizing $sizing_file $sizing_keys]
    set cells [list [file join $cases delay_wired.spice] [file join $root cells prim_dly_alt.spice]]
    set result {}
    set delays [dict create]
    foreach corner {tt ss ff} {
        set figures [bench_figures [run_bench wired_$corner $corner $cells]]
        set delay [dict get $figures rd_delay_ps]
        dict set delays $corner $delay
        set added [expr {[ratio $delay [expr {[dict get $sizing cell_${corner}_ns] * 1e3}]] - 1}]
        puts [format "delay-wired-corners: %s %.2f ps against %.2f ps, %+.1f %%" \
            $corner $delay [expr {[dict get $sizing cell_${corner}_ns] * 1e3}] [expr {100 * $added}]]
        lappend result [expr {$added >= 0.05 && $added <= 0.15}]
    }
    set spread [expr {[dict get $delays ss] / [dict get $delays ff]}]
    puts [format "delay-wired-corners: spread %.4f against cell_spread %s" $spread [dict get $sizing cell_spread]]
    lappend result [expr {$spread <= [dict get $sizing cell_spread]}]
} -result {1 1 1 1}

# ------------------------------------------------------------------
# clean-up
# ------------------------------------------------------------------

file delete -force $scratch
# ------------------------------------------------------------------
# spread bound
# ------------------------------------------------------------------

# The goal holds a literal, because a sign-off file cannot read the sizing
# output, so the literal is checked against the sizing script here.
proc spread_bound {text} {
    if {![regexp {figure\s*=\s*"dly_rd_spread"\s*\nvalue\s*=\s*"[^"]*"\s*\nmax\s*=\s*(\S+)} $text -> bound]} {
        error "no max of the goal dly_rd_spread"
    }
    return $bound
}

test delay-spread-bound {the spread goal is the sizing script's cell_spread} -body {
    set channel [open [file join $root signoff parts delay.toml] r]
    set text [read $channel]
    close $channel
    set sizing [rc::load_sizing $sizing_file {cell_spread}]
    expr {[spread_bound $text] == [format %.4f [dict get $sizing cell_spread]]}
} -result 1

test delay-spread-bound-garbled {a goal without its max fails} -body {
    spread_bound "figure = \"dly_rd_spread\"\nvalue  = \"spec.a / spec.b\"\n"
} -returnCodes error -result {no max of the goal dly_rd_spread}

cleanupTests
