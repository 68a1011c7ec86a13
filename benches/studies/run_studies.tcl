#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# run_studies.tcl  runs the plan studies outside CI
# ------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] rc.tcl]

namespace eval studies {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    variable seeds    40
    variable parallel 2
    variable vdd      1.8
    variable x_bias_v 0.3
    variable ac_hz    1e6
    variable cell     rc_core

    variable sizing_keys {
        zcd_pair_w_um zcd_pair_l_um slope_mv_per_ns vref1_v vref2_v
    }
    variable cm_conditions {tt 27  ss 85  ss -40  ff -40}
    variable injection_runs {dummy clk1b  no_dummy 0}
    variable port_nets {
        vref1 vref1  clk1 clk1  clk2 clk2  x x  z z  vss 0
    }
}

# ------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------

proc studies::pdk_root {} {
    global env
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        return $env(PDK_ROOT)
    }
    return /opt/pdk
}

proc studies::models {} {
    return [file join [pdk_root] sky130A libs.tech combined]
}

proc studies::library {} {
    return [file join [models] sky130.lib.spice]
}

proc studies::check_kit {} {
    if {![file readable [library]]} {
        error "no sky130A kit under [pdk_root] ([library] is not readable), set PDK_ROOT"
    }
}

proc studies::load_sizing {path} {
    variable sizing_keys
    set params [rc::load_sizing $path $sizing_keys]
    foreach key $sizing_keys {
        if {![string is double -strict [dict get $params $key]]} {
            error "sizing file $path has $key = '[dict get $params $key]', not a number"
        }
    }
    return $params
}

# Mismatch constant of pfet_01v8 in V um, for the hand estimate only
proc studies::pfet_mismatch {} {
    set path [file join [models] continuous models_global.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {sw_mm_vth0_sky130_fd_pr__pfet_01v8\s*=\s*([-+0-9.eE]+)} $text -> value]} {
        error "$path has no sw_mm_vth0_sky130_fd_pr__pfet_01v8"
    }
    return $value
}

# ------------------------------------------------------------------
# decks
# ------------------------------------------------------------------

proc studies::fill {template substitutions} {
    variable here
    set channel [open [file join $here $template] r]
    set text [read $channel]
    close $channel
    set map {}
    foreach {key value} $substitutions {
        lappend map "{$key}" $value
    }
    set text [string map $map $text]
    if {[regexp {\{[a-z_0-9]+\}} $text left]} {
        error "$template has no value for $left"
    }
    return $text
}

proc studies::write_deck {folder name text} {
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel $text
    close $channel
    return $name
}

proc studies::netlist {} {
    variable root
    return [file join $root cells rc_core.spice]
}

proc studies::instance {nets} {
    variable cell
    set ports [units::ports [units::read_file [netlist]] $cell]
    return "XDUT [join [rc::port_nodes $cell $ports $nets]] $cell"
}

# Switch devices of the cell as instance lines, in groups of fingers
# with the same nets and size. A group is named by the common start
# of its instance names (xs1a to xs1d give s1). Nets on X become
# x_<group>, and a group on Z but not on X moves to z_<group>.
proc studies::switch_devices {} {
    variable cell
    set parsed [units::read_file [netlist]]
    if {![dict exists $parsed cells $cell]} {
        error "[netlist] has no subcircuit $cell"
    }

    # fingers
    set fingers [dict create]
    foreach device [dict get $parsed cells $cell devices] {
        set model [dict get $device model]
        if {![string match *fet* $model]} continue
        set params {}
        dict for {key value} [dict get $device params] {
            lappend params $key=$value
        }
        set key [list [dict get $device nodes] $model [join $params]]
        dict lappend fingers $key [dict get $device name]
    }
    if {[dict size $fingers] == 0} {
        error "$cell in [netlist] has no switch devices"
    }

    # groups
    set groups [dict create]
    dict for {key names} $fingers {
        lassign $key nodes model params
        set prefix [lindex $names 0]
        foreach name $names {
            while {![string match $prefix* $name]} {
                set prefix [string range $prefix 0 end-1]
            }
        }
        set group [string range $prefix 1 end]
        if {$group eq "" || [dict exists $groups $group]} {
            error "switches [join $names {, }] of $cell share no name of their own"
        }
        if {"x" in $nodes} {
            set side x
        } elseif {"z" in $nodes} {
            set side z
        } else {
            set side ""
        }
        set mapped {}
        foreach node $nodes {
            switch -- $node {
                vss     {lappend mapped 0}
                x       {lappend mapped x_$group}
                z       {lappend mapped [expr {$side eq "z" ? "z_$group" : "z"}]}
                default {lappend mapped $node}
            }
        }
        set lines [lmap name $names {string cat $name " " [join $mapped] " " $model " " $params}]
        dict set groups $group [dict create side $side \
            links_z [expr {$side eq "x" && "z" in $nodes}] lines $lines]
    }
    return $groups
}

proc studies::load_deck {sizing} {
    variable vdd
    variable x_bias_v
    variable ac_hz
    set devices {}
    set measures {}
    dict for {group entry} [switch_devices] {
        lappend devices "* $group" {*}[dict get $entry lines]
        switch -- [dict get $entry side] {
            x {
                lappend devices "VX_$group x_$group 0 dc $x_bias_v ac 1"
                lappend measures "let c_${group}_ff = 1e15 * imag(-i(vx_$group)) / (2 * pi * $ac_hz)"
                lappend measures "echo \"c_${group}_ff = \$&c_${group}_ff\""
            }
            z {
                lappend devices "VZ_$group z z_$group 0"
                lappend measures "let z_${group}_ff = 1e15 * imag(i(vz_$group)) / (2 * pi * $ac_hz)"
                lappend measures "echo \"z_${group}_ff = \$&z_${group}_ff\""
            }
        }
        lappend devices ""
    }
    return [fill rc_core_load.sp [list \
        library   [library] \
        vref1     [dict get $sizing vref1_v] \
        vdd       $vdd \
        frequency $ac_hz \
        devices   [string trimright [join $devices \n]] \
        measures  [join $measures \n]]]
}

proc studies::injection_deck {sizing dummy_gate} {
    variable vdd
    variable port_nets
    set clk1_rise $rc::clk1_rise_ns
    set clk1_fall $rc::clk1_fall_ns
    set clk2_rise $rc::clk2_rise_ns
    return [fill rc_core_injection.sp [list \
        library   [library] \
        netlist   [netlist] \
        instance  [instance [dict merge $port_nets [list clk1b $dummy_gate]]] \
        vref1     [dict get $sizing vref1_v] \
        vref2     [dict get $sizing vref2_v] \
        vdd       $vdd \
        clk1_rise $clk1_rise \
        clk1_high [format %g [expr {$clk1_rise + $rc::edge_ns}]] \
        clk1_fall $clk1_fall \
        clk1_low  [format %g [expr {$clk1_fall + $rc::edge_ns}]] \
        clk2_rise $clk2_rise \
        clk2_high [format %g [expr {$clk2_rise + $rc::edge_ns}]] \
        x_start   $rc::x_start_v \
        stop      [format %g [expr {$clk2_rise + 0.1}]]]]
}

# Writes every deck into folder and returns the sizing dict and the
# deck names. The settings file is that of the rc bench; its hsa
# behaviour changes the order of the mismatch draws, so a seed gives
# another sample than it does without the file.
proc studies::write_decks {folder sizing_file} {
    variable seeds
    variable cm_conditions
    variable injection_runs
    set sizing [load_sizing $sizing_file]
    file mkdir $folder
    rc::spiceinit $folder

    set names {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend names [write_deck $folder offset_$seed [fill zcd_pair_offset.sp [list \
            library [library] \
            seed    $seed \
            pair_w  [dict get $sizing zcd_pair_w_um] \
            pair_l  [dict get $sizing zcd_pair_l_um]]]]
    }

    foreach {corner temp} $cm_conditions {
        lappend names [write_deck $folder cm_${corner}_$temp [fill quantizer_input_cm.sp [list \
            library [library] corner $corner temp $temp]]]
    }

    foreach {run gate} $injection_runs {
        lappend names [write_deck $folder injection_$run [injection_deck $sizing $gate]]
    }

    lappend names [write_deck $folder load [load_deck $sizing]]
    return [list $sizing $names]
}

# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------

proc studies::collect {channel name} {
    variable state
    append state(log,$name) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set state(status,$name) [catch {close $channel}]
    incr state(active) -1
}

# Runs the decks in folder, at most parallel at once, and returns a
# dict of deck name to printed figures
proc studies::run_decks {folder names} {
    variable parallel
    variable state
    array unset state
    set state(active) 0
    set queue $names

    while {[llength $queue] || $state(active)} {
        while {$state(active) < $parallel && [llength $queue]} {
            set queue [lassign $queue name]
            set state(log,$name) ""
            set command [list sh -c {cd "$1" && exec ngspice -b "$2" 2>&1} sh $folder $name.sp]
            set channel [open |$command r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list studies::collect $channel $name]
            incr state(active)
        }
        vwait ::studies::state(active)
    }

    set results [dict create]
    foreach name $names {
        set log $state(log,$name)
        set log_file [file join $folder $name.log]
        set channel [open $log_file w]
        puts -nonewline $channel $log
        close $channel
        if {$state(status,$name)} {
            error "ngspice failed on $name.sp, see $log_file"
        }
        set figures [dict create]
        rc::check_log $log $name.sp $log_file
        foreach line [split $log \n] {
            if {[regexp {^(\w+) = ([-+0-9.eE]+)$} [string trim $line] -> key value]} {
                dict set figures $key $value
            }
        }
        if {[dict size $figures] == 0} {
            error "$name.sp printed no figure, see $log_file"
        }
        dict set results $name $figures
    }
    return $results
}

proc studies::figure {results name key} {
    if {![dict exists $results $name $key]} {
        error "$name.sp printed no $key"
    }
    return [dict get $results $name $key]
}

# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

proc studies::report_offset {results sizing} {
    variable seeds
    set offsets {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend offsets [figure $results offset_$seed offset_mv]
    }
    set count [llength $offsets]
    set mean [expr {[tcl::mathop::+ {*}$offsets] / $count}]
    set square 0.0
    foreach value $offsets {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($square / ($count - 1))}]
    set slope [dict get $sizing slope_mv_per_ns]
    set w [dict get $sizing zcd_pair_w_um]
    set l [dict get $sizing zcd_pair_l_um]

    # Pelgrom, sigma of the difference of two devices
    set avt [expr {1000.0 * [pfet_mismatch]}]
    set hand [expr {sqrt(2.0) * $avt / sqrt($w * $l)}]

    puts [format "zcd_pair_offset  pfet_01v8 w %g um  l %g um  samples %d" $w $l $count]
    puts [format "                 mean %.2f mV  sigma %.2f mV  3 sigma %.1f mV" \
        $mean $sigma [expr {3 * $sigma}]]
    puts [format "                 pulse end shift at %.2f mV/ns  3 sigma %.0f ps" \
        $slope [expr {3 * $sigma / $slope * 1000}]]
    puts [format "                 Pelgrom sqrt(2) x %.3f mV um / sqrt(w l)  sigma %.2f mV  run/hand %.2f" \
        $avt $hand [expr {$sigma / $hand}]]
}

proc studies::report_cm {results} {
    variable cm_conditions
    foreach {corner temp} $cm_conditions {
        set name cm_${corner}_$temp
        puts [format "quantizer_input_cm  %-3s %4s C  nmos id %8.1f nA  nmos vth %.3f V  pmos vth %.3f V" \
            $corner $temp [figure $results $name nmos_id_na] \
            [figure $results $name nmos_vth_v] [figure $results $name pmos_vth_v]]
    }
}

proc studies::report_injection {results} {
    variable injection_runs
    foreach {run gate} $injection_runs {
        set name injection_$run
        puts [format "rc_core_injection  %-8s  x before %.4f V  step %+.3f mV  share of T_d %+.3f %%" \
            $run [figure $results $name x_before_v] \
            [figure $results $name step_mv] [figure $results $name share_pct]]
    }
}

proc studies::report_load {results} {
    variable x_bias_v
    variable ac_hz
    set groups [switch_devices]

    set on_z 0.0
    dict for {group entry} $groups {
        if {[dict get $entry side] eq "z"} {
            set on_z [expr {$on_z + [figure $results load z_${group}_ff]}]
        }
    }

    # A group on Z is charged through the group that links X to Z, so
    # it is taken out of that group's figure
    set rows {}
    set total 0.0
    dict for {group entry} $groups {
        set label [string toupper $group]
        switch -- [dict get $entry side] {
            x {
                set value [figure $results load c_${group}_ff]
                set total [expr {$total + $value}]
                if {[dict get $entry links_z]} {
                    set value [expr {$value - $on_z}]
                }
                lappend rows $label $value
            }
            z {
                lappend rows "$label on Z" [figure $results load z_${group}_ff]
            }
        }
    }

    puts [format "rc_core_load  tt 27 C  phase II  X at %g V  %g Hz" $x_bias_v $ac_hz]
    foreach {label value} $rows {
        puts [format "              %-8s %7.2f fF  %5.1f %%" $label $value [expr {100 * $value / $total}]]
    }
    puts [format "              %-8s %7.2f fF" total $total]
}

proc studies::main {} {
    variable root
    check_kit
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set folder [file join $root build studies]
    lassign [write_decks $folder [file join $root build sizing params.tcl]] sizing names
    set results [run_decks $folder $names]
    report_offset $results $sizing
    report_cm $results
    report_injection $results
    report_load $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {studies::main} message]} {
        puts stderr "run_studies: $message"
        exit 1
    }
}
