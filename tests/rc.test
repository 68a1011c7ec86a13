# ------------------------------------------------------------------
# rc.test  tests of the rc testbench driver
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set driver [file join $root benches rc.tcl]
source $driver
source [file join $root tests kit_header.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rc_test_[pid]]
file mkdir $scratch

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------

# Waveform from breakpoints, sampled every 10 ps up to 14 ns
proc sampled {breakpoints} {
    set values {}
    for {set i 0} {$i <= 1400} {incr i} {
        set t [expr {$i * 0.01}]
        set value [lindex $breakpoints end]
        foreach {t0 v0} [lrange $breakpoints 0 end-2] {t1 v1} [lrange $breakpoints 2 end] {
            if {$t <= $t1} {
                set value [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
        }
        lappend values $value
    }
    return $values
}

proc times {} {
    set times {}
    for {set i 0} {$i <= 1400} {incr i} {
        lappend times [expr {$i * 0.01}]
    }
    return $times
}

# clk2 rises from 2.00 to 2.05 ns, so the release is at 2.025 ns
set clk2 [sampled {0 0 2.0 0 2.05 1.8 14 1.8}]

proc width {z {window 10.0}} {
    global clk2
    set result [rc::z_width [times] $clk2 $z 1.8 0.2 $window]
    list [format %.4f [dict get $result td]] [dict get $result rose] [dict get $result fell]
}

# Header for the kit models at tt and 25 C, where the model temperature
# terms are zero and the hand calculation below needs no temperature.
proc write_header {path} {
    kit_header_file $path [kit_header tt nom nom 25 1.8]
}

# A missing simulator or kit fails the simulation tests instead of
# skipping them.
proc require_ngspice {} {
    global pdk
    if {[auto_execok ngspice] eq "" || ![file isdirectory $pdk/sky130A]} {
        error "ngspice and $pdk/sky130A are needed for this test"
    }
}

# Sizing file as make sizing writes it, with the keys the driver reads
proc write_sizing {folder} {
    file mkdir [file join $folder build sizing]
    set channel [open [file join $folder build sizing params.tcl] w]
    puts $channel "set ::sizing_params \[dict create \\"
    foreach {key value} {
        rd_model      sky130_fd_pr__res_xhigh_po_1p41
        rd_unit_w_um  1.41
        rd_unit_l_um  4.885
        rd_units      1
        cd_unit_w_um  5.42
        cd_unit_l_um  5.42
        cd_units      16
        vref1_v       0.4
        vref2_v       0.2
        ts_ns         10.0
    } {
        puts $channel [format "    %-14s %s \\" $key $value]
    }
    puts $channel "\]"
    close $channel
}

# Stand-in for ngspice that prints text and exits with status
proc write_stub {folder text status} {
    file mkdir [file join $folder bin]
    set path [file join $folder bin ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh"
    puts $channel "cat <<'EOF'\n$text\nEOF"
    puts $channel "exit $status"
    close $channel
    file attributes $path -permissions 0755
}

# Runs the driver in folder as signoff does, with bin first on PATH,
# and returns its output followed by its exit status.
proc run_driver {folder netlist} {
    global driver env
    write_sizing $folder
    write_header [file join $folder header.spice]
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) $netlist
    set env(SIGNOFF_DIR) [file join $folder out]
    set env(SIGNOFF_VDD) 1.8
    try {
        return [exec sh -c {cd "$1" && PATH="$1/bin:$PATH" tclsh "$2" 2>&1; echo "exit $?"} \
            sh $folder $driver]
    } finally {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
            unset -nocomplain env($name)
        }
    }
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)$" $output -> value]} {
        error "the driver printed no $name:\n$output"
    }
    return $value
}

# ------------------------------------------------------------------
# crossing finder
# ------------------------------------------------------------------

# Z rises through VREF2 at 2.045 ns in the step cases below
test rc-width {Z steps at the release and falls through VREF2} -body {
    width [sampled {0 0 2.03 0 2.06 0.4 7.06 0.1 14 0.0}]
} -result {3.3483 1 1}

test rc-width-interpolated {crossings between samples are interpolated} -body {
    width [sampled {0 0 2.03 0 2.065 0.4 10.065 0 14 0}]
} -result {4.0175 1 1}

# A rise that lags by 235 ps shortens the width by the same amount
test rc-width-slow-rise {the width starts at the rising crossing, not at the release} -body {
    width [sampled {0 0 2.03 0 2.53 0.4 7.53 0.1 14 0}]
} -result {3.5833 1 1}

test rc-rise-at-gate-edge {a rise on the clk2 edge ahead of its midpoint counts} -body {
    width [sampled {0 0 2.01 0 2.02 0.4 7.02 0.1 14 0}]
} -result {3.3383 1 1}

test rc-no-rise {Z never rises, so the width is zero} -body {
    width [sampled {0 0 14 0}]
} -result {0.0000 0 0}

test rc-no-reset {Z held above VREF2 through the release has no rising crossing} -body {
    width [sampled {0 0.3 14 0.3}]
} -result {0.0000 0 0}

test rc-no-fall {Z steps up and stays, so the width runs to the window end} -body {
    width [sampled {0 0 2.03 0 2.06 0.4 14 0.39}]
} -result {9.9800 1 0}

test rc-crossing-before-release {crossings in phase I are ignored} -body {
    width [sampled {0 0.3 0.5 0.0 1.0 0.4 1.5 0.0 2.03 0 2.06 0.4 7.06 0.1 14 0}]
} -result {3.3483 1 1}

test rc-fall-inside-window {a fall 10 ps before the window end counts} -body {
    width [sampled {0 0 2.03 0 2.06 0.4 11.995 0.4 12.025 0.1 14 0}]
} -result {9.9700 1 1}

test rc-fall-past-window {a fall 10 ps after the window end does not} -body {
    width [sampled {0 0 2.03 0 2.06 0.4 12.015 0.4 12.045 0.1 14 0}]
} -result {9.9800 1 0}

test rc-rise-past-window {a rise after the window end does not count} -body {
    width [sampled {0 0 12.03 0 12.06 0.4 14 0.4}]
} -result {0.0000 0 0}

test rc-no-release {a clk2 that never rises fails} -body {
    rc::z_width [times] [sampled {0 0 14 0}] [sampled {0 0 14 0}] 1.8 0.2 10.0
} -returnCodes error -result {clk2 never rises through 0.9 V, the stimulus is broken}

test rc-garbled-waveform {waveforms of unequal length fail} -body {
    rc::z_width [times] [lrange $clk2 0 end-1] [sampled {0 0 14 0}] 1.8 0.2 10.0
} -returnCodes error -result {waveform has 1401 times, 1400 clk2 and 1401 z samples}

test rc-rising-crossing {the rising direction finds the first rise only} -body {
    format %.3f [rc::crossing {0 1 2 3 4} {0 1 0 1 0} 0.5 rise -Inf Inf]
} -result 0.500

# ------------------------------------------------------------------
# waveform file
# ------------------------------------------------------------------

test rc-read-waveform {wrdata columns are read by name} -body {
    set path [file join $scratch wave.txt]
    set channel [open $path w]
    puts $channel " time v(z) v(clk2)"
    puts $channel " 0.0e+00 1.0e-01 0.0e+00"
    puts $channel " 1.0e-09 2.0e-01 1.8e+00"
    close $channel
    rc::read_waveform $path {v(z) v(clk2)}
} -result {{0.0e+00 1.0e-09} {1.0e-01 2.0e-01} {0.0e+00 1.8e+00}}

test rc-read-waveform-garbled {a value that is not a number fails} -body {
    set path [file join $scratch garbled.txt]
    set channel [open $path w]
    puts $channel " time v(z) v(clk2)"
    puts $channel " 0.0e+00 1.0e-01 0.0e+00"
    puts $channel " 1.0e-09 nan 1.8e+00"
    close $channel
    rc::read_waveform $path {v(z) v(clk2)}
} -returnCodes error -match glob -result {waveform * has a value that is not a number: nan}

test rc-read-waveform-missing {a waveform that was not written fails} -body {
    rc::read_waveform [file join $scratch none.txt] {v(z) v(clk2)}
} -returnCodes error -match glob -result {waveform * was not written}

# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

test rc-deck-ports {the instance follows the port order of the netlist} -body {
    set deck [rc::core_deck h.spice n.spice {vss z x clk2 clk1b clk1 vref1} 1.8 0.4 10.0]
    regexp -line -inline {^XDUT .*$} $deck
} -result {{XDUT 0 z x clk2 clk1b clk1 vref1 rc_core}}

test rc-deck-extra-port {a port the bench does not drive fails} -body {
    rc::core_deck h.spice n.spice {vref1 clk1 clk1b clk2 x z vss vsubs} 1.8 0.4 10.0
} -returnCodes error -result {rc_core has a port vsubs that the bench does not drive}

test rc-deck-missing-port {a missing port fails} -body {
    rc::core_deck h.spice n.spice {vref1 clk1 clk2 x z vss} 1.8 0.4 10.0
} -returnCodes error -result {rc_core has no port clk1b}

# ------------------------------------------------------------------
# sizing file
# ------------------------------------------------------------------

test rc-sizing-missing {a missing sizing file fails} -body {
    rc::load_sizing [file join $scratch params.tcl]
} -returnCodes error -match glob -result {sizing file * is missing, run make sizing first}

test rc-sizing-key-missing {a sizing file without a key fails} -body {
    set path [file join $scratch partial.tcl]
    set channel [open $path w]
    puts $channel {set ::sizing_params [dict create rd_model m rd_unit_w_um 1.41]}
    close $channel
    rc::load_sizing $path
} -returnCodes error -match glob -result {sizing file * has no key rd_unit_l_um}

test rc-driver-no-sizing {the driver exits non-zero without a sizing file} -body {
    set folder [file join $scratch no_sizing]
    file mkdir $folder
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $cases units_schematic.spice]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.8
    set status [catch {exec sh -c {cd "$1" && exec tclsh "$2"} sh $folder $driver} message]
    list $status [string match "*sizing file*build/sizing/params.tcl is missing*" $message]
} -cleanup {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        unset -nocomplain env($name)
    }
} -result {1 1}

# ------------------------------------------------------------------
# expected discharge time
# ------------------------------------------------------------------

# Counts come from sizing, never from the netlist
test rc-expected-counts {expected time uses the sized counts} -body {
    set sizing {rd_units 1 cd_units 16 vref1_v 0.4 vref2_v 0.2}
    format %.4f [rc::expected_ns $sizing 7264.39 62.0498]
} -result 4.9990

# Hand calculation from the model expressions at tt and 25 C.
#   R  = 2000 (4.885 - 0.0592) / (1.41 - 0.056)      body 7128.21 ohm
#      + 2 x 188.2 / ((1.41 - 0.056) + 1.41)        heads 136.18 ohm
#      = 7264.39 ohm
#   C  = 2 fF/um2 x (5.42 + 0.15)^2 = 62.0498 fF
#   Td = 7264.39 x 16 x 62.0498 fF x ln 2 = 4.9990 ns
test rc-expected-hand {simulated units give the hand-calculated Td} -body {
    require_ngspice
    set folder [file join $scratch units]
    file mkdir $folder
    rc::spiceinit $folder
    write_header [file join $folder header.spice]
    set rd {model sky130_fd_pr__res_xhigh_po_1p41 w_um 1.41 l_um 4.885}
    set cd {w_um 5.42 l_um 5.42}
    set values [rc::unit_values $folder [file join $folder header.spice] $rd $cd]
    set sizing {rd_units 1 cd_units 16 vref1_v 0.4 vref2_v 0.2}
    set expected [rc::expected_ns $sizing [dict get $values r_ohm] [dict get $values c_ff]]
    list [format %.4f $expected] [expr {abs($expected / 4.9990 - 1.0) < 1e-3}]
} -result {4.9990 1}

# ------------------------------------------------------------------
# whole driver
# ------------------------------------------------------------------

# The netlist draws 8 C_d units and the sizing file asks for 16. The
# expected time is the hand value of rc-expected-hand for 16 units
#   Td = 7264.39 ohm x 16 x 62.0498 fF x ln 2 = 4.9990 ns
# and the 8 units found are only reported.
test rc-driver-sized-counts {the driver takes the counts from the sizing file} -body {
    require_ngspice
    set folder [file join $scratch sized_counts]
    set output [run_driver $folder [file join $cases units_cd_eight.spice]]
    set expected [figure $output expected_ns]
    list [lindex $output end] [format %.4f $expected] [expr {abs($expected / 4.9990 - 1.0) < 1e-3}] \
        [figure $output cd_units_found] [figure $output rd_units_found]
} -result {0 4.9990 1 8 1}

# Hand calculation of the width on rc_hand_core, whose switches are ideal.
# S3 shares the charge of C_d at VREF1 with C_z = 200 fF reset to 0 V, so
#   V0    = VREF1 C_d / (C_d + C_z)
#   width = R (C_d + C_z) ln(V0 / VREF2)
# with R and the C_d unit as the driver prints them. At tt and 25 C this is
# 7264.39 ohm x 1192.797 fF x ln(0.33293 / 0.2) = 4.4157 ns, -11.67 %
# against eq. (1). Z starts at 0.3 V, so only a working reset gives a rise.
test rc-driver-hand-width {the width on Z agrees with the hand calculation within 0.5 %} -body {
    require_ngspice
    set folder [file join $scratch hand_width]
    set output [run_driver $folder [file join $cases rc_hand_core.spice]]
    set r [figure $output r_unit_ohm]
    set cd [expr {16 * [figure $output c_unit_ff]}]
    set ct [expr {$cd + 200.0}]
    set hand [expr {$r * $ct * 1e-6 * log(0.4 * $cd / $ct / 0.2)}]
    set width [figure $output td_ns]
    set error [figure $output td_error_pct]
    list [lindex $output end] [format %.3f $hand] [expr {abs($width / $hand - 1.0) < 0.005}] \
        [expr {abs($error - 100.0 * ($width / [figure $output expected_ns] - 1.0)) < 1e-3}]
} -result {0 4.416 1 1}

test rc-driver-no-reset {without S4 Z stays above VREF2 and the width is zero} -body {
    require_ngspice
    set folder [file join $scratch no_reset]
    set output [run_driver $folder [file join $cases rc_hand_no_reset.spice]]
    list [lindex $output end] [format %.1f [figure $output td_error_pct]] \
        [string match "*z did not rise through 0.2 V*" $output]
} -result {0 -100.0 1}

test rc-driver-ngspice-status {an ngspice that exits non-zero fails the bench} -body {
    set folder [file join $scratch ngspice_status]
    write_stub $folder "r_unit_ohm = 7264.39\nc_unit_ff = 62.0498" 1
    set output [run_driver $folder [file join $cases units_schematic.spice]]
    list [lindex $output end] \
        [string match "*rc: ngspice failed on */rc_units.sp, see */rc_units.log*" $output]
} -result {1 1}

# ngspice exits 0 after an error in its control block
test rc-driver-ngspice-error-line {an error line from an ngspice that exits 0 fails the bench} -body {
    set folder [file join $scratch ngspice_error_line]
    write_stub $folder "r_unit_ohm = 7264.39\nError: no such vector vc#branch\nc_unit_ff = 62.0498" 0
    set output [run_driver $folder [file join $cases units_schematic.spice]]
    list [lindex $output end] \
        [string match "*rc: ngspice reported 'Error: no such vector vc#branch' on */rc_units.sp*" $output]
} -result {1 1}

# ngspice prints "Error: unknown subckt" and exits 1
test rc-driver-unknown-subckt {a switch of a missing subcircuit fails the bench} -body {
    require_ngspice
    set folder [file join $scratch unknown_subckt]
    set output [run_driver $folder [file join $cases units_unknown_subckt.spice]]
    list [lindex $output end] \
        [string match "*rc: ngspice failed on */rc_core.sp, see */rc_core.log*" $output] \
        [regexp -line {^Error: unknown subckt: xdut.xs3 } [read_text [file join $folder out rc_core.log]]]
} -result {1 1 1}

# ngspice prints "could not find a valid modelname" and exits 1
test rc-driver-unknown-model {a MOSFET of a missing model fails the bench} -body {
    require_ngspice
    set folder [file join $scratch unknown_model]
    set output [run_driver $folder [file join $cases units_unknown_model.spice]]
    list [lindex $output end] \
        [string match "*rc: ngspice failed on */rc_core.sp, see */rc_core.log*" $output] \
        [regexp {could not find a valid modelname} [read_text [file join $folder out rc_core.log]]]
} -result {1 1 1}

cleanupTests
file delete -force $scratch
