# ------------------------------------------------------------------
# studies.test  tests of the plan study decks
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set studies [file join $root benches studies]
source [file join $studies run_studies.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] studies_test_[pid]]
file mkdir $scratch

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------

set sizing_keys {
    zcd_pair_w_um   5.5
    zcd_pair_l_um   0.25
    slope_mv_per_ns 30.0
    vref1_v         0.4
    vref2_v         0.2
}

proc sizing_file {name params} {
    global scratch
    set path [file join $scratch $name.tcl]
    set channel [open $path w]
    puts $channel "set ::sizing_params \[dict create [join $params]\]"
    close $channel
    return $path
}

# Writes the decks with PDK_ROOT set to root, and returns the folder
proc write_with {name pdk_root sizing} {
    global env scratch
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) $pdk_root
    try {
        set folder [file join $scratch $name]
        file delete -force $folder
        studies::write_decks $folder $sizing
    } finally {
        unset env(PDK_ROOT)
        array set env $saved
    }
    return $folder
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc lines_matching {text pattern} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

set kit_root [file join $scratch kit]
set plain    [sizing_file plain $sizing_keys]

# ------------------------------------------------------------------
# offset deck
# ------------------------------------------------------------------

test studies-1.1 {offset deck names the kit under PDK_ROOT} -body {
    set folder [write_with offset $kit_root $plain]
    lines_matching [read_text [file join $folder offset_7.sp]] {^\.lib}
} -result [list ".lib $kit_root/sky130A/libs.tech/combined/sky130.lib.spice tt_mm"]

test studies-1.2 {offset deck draws the pair of the sizing file} -body {
    set folder [write_with offset $kit_root $plain]
    lines_matching [read_text [file join $folder offset_7.sp]] {^XM}
} -result {{XM1  s1 s1 w w sky130_fd_pr__pfet_01v8 w=5.5 l=0.25} {XM2  s2 s2 w w sky130_fd_pr__pfet_01v8 w=5.5 l=0.25}}

test studies-1.3 {offset decks carry seeds 1 to 40 and one thread} -body {
    set folder [write_with offset $kit_root $plain]
    set seeds {}
    foreach seed {1 2 39 40} {
        set text [read_text [file join $folder offset_$seed.sp]]
        lappend seeds [lines_matching $text {^\.option}] [lines_matching $text {num_threads}]
    }
    list [file exists [file join $folder offset_41.sp]] $seeds
} -result {0 {{{.option seed=1 num_threads=1}} {{.option seed=1 num_threads=1} {set num_threads=1}} {{.option seed=2 num_threads=1}} {{.option seed=2 num_threads=1} {set num_threads=1}} {{.option seed=39 num_threads=1}} {{.option seed=39 num_threads=1} {set num_threads=1}} {{.option seed=40 num_threads=1}} {{.option seed=40 num_threads=1} {set num_threads=1}}}}

test studies-1.4 {no study deck names a kit path or a pair size of its own} -body {
    set found {}
    foreach path [lsort [glob -directory $studies *.sp]] {
        set text [read_text $path]
        if {[string first /opt/pdk $text] >= 0} {
            lappend found "[file tail $path] /opt/pdk"
        }
        if {[regexp -line {pfet_01v8 w=[0-9.]+ l=0\.18\M} $text]} {
            lappend found "[file tail $path] pair size"
        }
        if {[regexp {w=2\.9 l=0\.35} $text]} {
            lappend found "[file tail $path] pair size"
        }
    }
    set found
} -result {}

test studies-1.5 {every written deck names the kit under PDK_ROOT} -body {
    set folder [write_with every $kit_root $plain]
    set libraries {}
    foreach path [glob -directory $folder *.sp] {
        foreach line [lines_matching [read_text $path] {^\.lib}] {
            lappend libraries [lindex $line 1]
        }
    }
    lsort -unique $libraries
} -result [list $kit_root/sky130A/libs.tech/combined/sky130.lib.spice]

# ------------------------------------------------------------------
# sizing file
# ------------------------------------------------------------------

test studies-2.1 {a missing sizing file fails} -body {
    write_with missing $kit_root [file join $scratch absent params.tcl]
} -returnCodes error -match glob -result "sizing file */absent/params.tcl is missing, run make sizing first"

test studies-2.2 {a sizing file without the pair width fails} -body {
    write_with no_width $kit_root [sizing_file no_width [dict remove $sizing_keys zcd_pair_w_um]]
} -returnCodes error -match glob -result "sizing file * has no key zcd_pair_w_um*"

test studies-2.3 {a sizing file without the pair length fails} -body {
    write_with no_length $kit_root [sizing_file no_length [dict remove $sizing_keys zcd_pair_l_um]]
} -returnCodes error -match glob -result "sizing file * has no key zcd_pair_l_um*"

test studies-2.4 {a sizing file without the crossing slope fails} -body {
    write_with no_slope $kit_root [sizing_file no_slope [dict remove $sizing_keys slope_mv_per_ns]]
} -returnCodes error -match glob -result "sizing file * has no key slope_mv_per_ns*"

test studies-2.5 {a sizing file that does not set sizing_params fails} -body {
    set path [file join $scratch empty.tcl]
    set channel [open $path w]
    puts $channel "set other 1"
    close $channel
    write_with empty $kit_root $path
} -returnCodes error -match glob -result "sizing file * does not set sizing_params"

test studies-2.6 {a kit folder without sky130A fails before any run} -body {
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) [file join $scratch nokit]
    try {
        studies::check_kit
    } finally {
        unset env(PDK_ROOT)
        array set env $saved
    }
} -returnCodes error -match glob -result "no sky130A kit under */nokit *"

test studies-2.7 {PDK_ROOT defaults to /opt/pdk} -body {
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
    try {
        studies::library
    } finally {
        array set env $saved
    }
} -result /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice

# ------------------------------------------------------------------
# rc_core decks
# ------------------------------------------------------------------

test studies-3.1 {switch groups come from the rc_core netlist} -body {
    set counts {}
    dict for {group entry} [studies::switch_devices] {
        lappend counts $group [dict get $entry side] [llength [dict get $entry lines]]
    }
    set counts
} -result {s1 x 6 s1d x 2 s2 {} 12 s3 x 1 s4 z 1}

test studies-3.2 {load deck holds no C_d or R_d and drives X per group} -body {
    set folder [write_with load $kit_root $plain]
    set text [read_text [file join $folder load.sp]]
    list [regexp {cap_mim|res_xhigh} $text] \
        [lines_matching $text {^V[XZ]_}] \
        [llength [lines_matching $text {nfet_01v8}]]
} -result {0 {{VX_s1 x_s1 0 dc 0.3 ac 1} {VX_s1d x_s1d 0 dc 0.3 ac 1} {VX_s3 x_s3 0 dc 0.3 ac 1} {VZ_s4 z z_s4 0}} 22}

test studies-3.3 {load deck biases phase II} -body {
    set folder [write_with load $kit_root $plain]
    lines_matching [read_text [file join $folder load.sp]] {^V(REF1|CLK)}
} -result {{VREF1  vref1 0 0.4} {VCLK1  clk1  0 0} {VCLK1B clk1b 0 1.8} {VCLK2  clk2  0 1.8}}

test studies-3.4 {injection decks differ only in the dummy gate net} -body {
    set folder [write_with injection $kit_root $plain]
    list \
        [lines_matching [read_text [file join $folder injection_dummy.sp]] {^XDUT}] \
        [lines_matching [read_text [file join $folder injection_no_dummy.sp]] {^XDUT}]
} -result {{{XDUT vref1 clk1 clk1b clk2 x z 0 rc_core}} {{XDUT vref1 clk1 0 clk2 x z 0 rc_core}}}

test studies-3.5 {injection deck uses the rc bench clocks} -body {
    set folder [write_with injection $kit_root $plain]
    lines_matching [read_text [file join $folder injection_dummy.sp]] {^V[12]}
} -result {{V1    clk1  0 PWL(0 0 0.10n 0 0.15n 1.8 1.80n 1.8 1.85n 0)} {V1B   clk1b 0 PWL(0 1.8 0.10n 1.8 0.15n 0 1.80n 0 1.85n 1.8)} {V2    clk2  0 PWL(0 0 2.00n 0 2.05n 1.8)}}

test studies-3.6 {a net for a port the cell lacks fails the instance} -body {
    studies::instance [dict merge $studies::port_nets {clk1b clk1b vsubs 0}]
} -returnCodes error -result {rc_core has no port vsubs}

test studies-3.7 {a port left undriven fails the instance} -body {
    studies::instance $studies::port_nets
} -returnCodes error -result {rc_core has a port clk1b that the bench does not drive}

file delete -force $scratch
cleanupTests
