#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# rc.tcl  rc_core pulse width on Z against eq. (1)
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] units.tcl]

namespace eval rc {
    variable cell     rc_core
    variable cd_model sky130_fd_pr__cap_mim_m3_1

    # Stimulus times in ns. clk1 falls 150 ps before clk2 rises, X starts
    # where a tt phase III leaves it, so phase I is a real recharge, and Z
    # starts well above VSS, so S4 must reset it in phase I.
    variable edge_ns      0.05
    variable clk1_rise_ns 0.10
    variable clk1_fall_ns 1.80
    variable clk2_rise_ns 2.00
    variable x_start_v    0.13
    variable z_start_v    0.30
    variable step_ps      2

    variable sizing_keys {
        rd_model rd_unit_w_um rd_unit_l_um rd_units
        cd_unit_w_um cd_unit_l_um cd_units
        vref1_v vref2_v ts_ns
    }
    variable port_nets {
        vref1 vref1  clk1 clk1  clk1b clk1b  clk2 clk2  x x  z z  vss 0
    }
}

# ------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------

proc rc::load_sizing {path {keys ""}} {
    variable sizing_keys
    if {$keys eq ""} {
        set keys $sizing_keys
    }
    if {![file exists $path]} {
        error "sizing file $path is missing, run make sizing first"
    }
    set reader [interp create -safe]
    try {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {[catch {$reader eval $text} message]} {
            error "sizing file $path does not load: $message"
        }
        if {![$reader eval {info exists ::sizing_params}]} {
            error "sizing file $path does not set sizing_params"
        }
        set params [$reader eval {set ::sizing_params}]
    } finally {
        interp delete $reader
    }
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "sizing file $path has no key $key"
        }
    }
    return $params
}

proc rc::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set, run this bench through signoff"
    }
    return $env($name)
}

# ------------------------------------------------------------------
# waveforms
# ------------------------------------------------------------------

# Time of the first crossing of level in the given direction (rise or
# fall) after start and no later than stop, interpolated between
# samples. Returns "" when there is none.
proc rc::crossing {times values level direction start stop} {
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 <= $start} continue
        set t0 [lindex $times $i-1]
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {$direction eq "fall"} {
            set crossed [expr {$v0 >= $level && $v1 < $level}]
        } else {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        }
        if {!$crossed} continue
        set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$t <= $start} continue
        if {$t > $stop} {
            return ""
        }
        return $t
    }
    return ""
}

# Width of Z above VREF2, from its rising to its falling crossing inside
# the window after the S2 release (clk2 through half of vdd). The rise is
# searched from clk2 through a tenth of vdd, because a fast S3 can lift Z
# through VREF2 within the sample that holds the release.
# Z that never rises gives a width of 0, and Z that never falls is
# measured to the window end, so an open R_d or a dead S3 fails its row
# instead of voiding the run.
proc rc::z_width {times clk2 z vdd vref2 window} {
    set count [llength $times]
    if {$count < 2 || [llength $clk2] != $count || [llength $z] != $count} {
        error "waveform has [llength $times] times, [llength $clk2] clk2 and [llength $z] z samples"
    }
    set release [crossing $times $clk2 [expr {$vdd / 2.0}] rise -Inf Inf]
    if {$release eq ""} {
        error "clk2 never rises through [expr {$vdd / 2.0}] V, the stimulus is broken"
    }
    set gate [crossing $times $clk2 [expr {$vdd / 10.0}] rise -Inf Inf]
    set stop [expr {$release + $window}]
    set rise [crossing $times $z $vref2 rise $gate $stop]
    if {$rise eq ""} {
        return [dict create release $release rise $stop td 0.0 rose 0 fell 0]
    }
    set fall [crossing $times $z $vref2 fall $rise $stop]
    if {$fall eq ""} {
        return [dict create release $release rise $rise td [expr {$stop - $rise}] rose 1 fell 0]
    }
    return [dict create release $release rise $rise td [expr {$fall - $rise}] rose 1 fell 1]
}

# Reads wrdata output written with wr_singlescale and wr_vecnames. The
# scale is time, or frequency for an ac or noise plot.
proc rc::read_waveform {path names {scale time}} {
    if {![file exists $path]} {
        error "waveform $path was not written"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "waveform $path has no column $name"
        }
        lappend columns $index
    }
    set time_column [lsearch -exact $header $scale]
    if {$time_column < 0} {
        error "waveform $path has no $scale column"
    }
    set times {}
    set data [lrepeat [llength $names] {}]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "waveform $path has a short row: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "waveform $path has a value that is not a number: $field"
            }
        }
        lappend times [lindex $fields $time_column]
        for {set i 0} {$i < [llength $names]} {incr i} {
            lset data $i [list {*}[lindex $data $i] [lindex $fields [lindex $columns $i]]]
        }
    }
    if {[llength $times] < 2} {
        error "waveform $path holds fewer than two samples"
    }
    return [list $times {*}$data]
}

# ------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------

proc rc::spiceinit {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "* written by benches/rc.tcl"
    puts $channel "set num_threads=1"
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    close $channel
}

# Runs one deck in folder and returns its log. A non-zero exit or an
# error line fails the bench.
proc rc::ngspice {folder name deck} {
    set deck_file [file join $folder $name.sp]
    set log_file [file join $folder $name.log]
    set channel [open $deck_file w]
    puts -nonewline $channel $deck
    close $channel
    set status [catch {
        exec sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh $folder $name.sp $name.log
    } message]
    set log ""
    if {[file exists $log_file]} {
        set channel [open $log_file r]
        set log [read $channel]
        close $channel
    }
    if {$status} {
        error "ngspice failed on $deck_file, see $log_file"
    }
    check_log $log $deck_file $log_file
    return $log
}

# Fails on the first error line of an ngspice log. ngspice can print an
# error and still exit 0, so its status alone does not show a failed run.
proc rc::check_log {log deck_file log_file} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|simulation interrupted|aborted} $line]} {
            error "ngspice reported '[string trim $line]' on $deck_file, see $log_file"
        }
    }
}

proc rc::log_value {log name deck} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value] ||
        ![string is double -strict $value]} {
        error "$deck printed no $name"
    }
    return $value
}

# One R_d unit with 1 mV across it at 0 V (op), and one C_d unit from
# the imaginary part of its admittance at 1 MHz (ac). Returns the element
# cards and the control cards, which print r_unit_ohm and c_unit_ff.
proc rc::unit_cards {rd cd} {
    variable cd_model
    set r_size "l=[dict get $rd l_um]"
    if {[units::model_width [dict get $rd model]] eq ""} {
        set r_size "w=[dict get $rd w_um] $r_size"
    }
    set elements [list \
        "XR ra 0 0 [dict get $rd model] $r_size" \
        "VR ra 0 dc 1m" \
        "XC ca 0 $cd_model w=[dict get $cd w_um] l=[dict get $cd l_um]" \
        "VC ca 0 dc 0 ac 1"]
    set control [list \
        "op" \
        "let r_unit_ohm = 1m / (-i(vr))" \
        "print r_unit_ohm" \
        "ac lin 1 1meg 1meg" \
        "let c_unit_ff = 1e15 * imag(-i(vc)) / (2 * pi * 1e6)" \
        "print c_unit_ff"]
    return [list $elements $control]
}

# R_d and C_d units of the parsed cell, found by model, W and L
proc rc::drawn_units {parsed sizing} {
    variable cell
    variable cd_model
    set rd [units::summary $parsed $cell R_d [dict get $sizing rd_model] \
        [dict get $sizing rd_unit_w_um] [dict get $sizing rd_unit_l_um]]
    set cd [units::summary $parsed $cell C_d $cd_model \
        [dict get $sizing cd_unit_w_um] [dict get $sizing cd_unit_l_um]]
    return [list $rd $cd]
}

proc rc::unit_values {folder header rd cd} {
    lassign [unit_cards $rd $cd] elements control
    set deck [join [list "* rc_core unit values" ".include $header" {*}$elements \
        ".control" "set num_threads=1" {*}$control ".endc" ".end"] \n]
    set log [ngspice $folder rc_units $deck]
    return [dict create \
        r_ohm [log_value $log r_unit_ohm rc_units.sp] \
        c_ff  [log_value $log c_unit_ff rc_units.sp]]
}

# Nets of an instance of cell in the order of its ports. Every port must
# be driven, and every net given must belong to a port.
proc rc::port_nodes {cell ports port_nets} {
    set nodes {}
    foreach port $ports {
        if {![dict exists $port_nets $port]} {
            error "$cell has a port $port that the bench does not drive"
        }
        lappend nodes [dict get $port_nets $port]
    }
    foreach port [dict keys $port_nets] {
        if {$port ni $ports} {
            error "$cell has no port $port"
        }
    }
    return $nodes
}

proc rc::core_deck {header netlist ports vdd vref1 window_ns} {
    variable cell
    variable port_nets
    variable edge_ns
    variable clk1_rise_ns
    variable clk1_fall_ns
    variable clk2_rise_ns
    variable x_start_v
    variable z_start_v
    variable step_ps

    set nodes [port_nodes $cell $ports $port_nets]

    set a [expr {$clk1_rise_ns}]
    set b [expr {$clk1_rise_ns + $edge_ns}]
    set c [expr {$clk1_fall_ns}]
    set d [expr {$clk1_fall_ns + $edge_ns}]
    set e [expr {$clk2_rise_ns}]
    set f [expr {$clk2_rise_ns + $edge_ns}]
    set stop [expr {$f + $window_ns + 0.1}]

    return [join [list \
        "* rc_core discharge" \
        ".include $header" \
        ".include $netlist" \
        "XDUT [join $nodes] $cell" \
        "VREF1 vref1 0 dc $vref1" \
        "V1  clk1  0 PWL(0 0 ${a}n 0 ${b}n $vdd ${c}n $vdd ${d}n 0)" \
        "V1B clk1b 0 PWL(0 $vdd ${a}n $vdd ${b}n 0 ${c}n 0 ${d}n $vdd)" \
        "V2  clk2  0 PWL(0 0 ${e}n 0 ${f}n $vdd)" \
        ".ic v(x)=$x_start_v v(z)=$z_start_v" \
        ".tran 1p ${stop}n 0 ${step_ps}p" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run" \
        "wrdata rc_wave.txt v(z) v(clk2)" \
        ".endc" \
        ".end"] \n]
}

# ------------------------------------------------------------------
# bench
# ------------------------------------------------------------------

proc rc::expected_ns {sizing r_ohm c_ff} {
    set rc [expr {[dict get $sizing rd_units] * $r_ohm * [dict get $sizing cd_units] * $c_ff * 1e-6}]
    return [expr {$rc * log([dict get $sizing vref1_v] / double([dict get $sizing vref2_v]))}]
}

proc rc::main {} {
    variable cell

    set header  [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set folder  [environment SIGNOFF_DIR]
    set vdd     [environment SIGNOFF_VDD]
    set sizing [load_sizing [file join [pwd] build sizing params.tcl]]

    # units as drawn
    set parsed [units::read_file $netlist]
    lassign [drawn_units $parsed $sizing] rd cd
    set ports [units::ports $parsed $cell]

    # unit values at this corner
    file mkdir $folder
    spiceinit $folder
    set values [unit_values $folder $header $rd $cd]

    # discharge
    set window [dict get $sizing ts_ns]
    set vref2 [dict get $sizing vref2_v]
    ngspice $folder rc_core [core_deck $header $netlist $ports $vdd [dict get $sizing vref1_v] $window]
    lassign [read_waveform [file join $folder rc_wave.txt] {v(z) v(clk2)}] times z clk2
    set times_ns [lmap t $times {expr {$t * 1e9}}]
    set result [z_width $times_ns $clk2 $z $vdd $vref2 $window]
    if {![dict get $result rose]} {
        puts stderr "rc: z did not rise through $vref2 V within $window ns of the S2 release"
    } elseif {![dict get $result fell]} {
        puts stderr "rc: z did not fall through $vref2 V within $window ns of the S2 release"
    }

    # figures
    set td [dict get $result td]
    set expected [expected_ns $sizing [dict get $values r_ohm] [dict get $values c_ff]]
    set figures [list \
        td_error_pct   [expr {100.0 * ($td / $expected - 1.0)}] \
        td_ns          $td \
        expected_ns    $expected \
        rise_delay_ns  [expr {[dict get $result rise] - [dict get $result release]}] \
        r_unit_ohm     [dict get $values r_ohm] \
        c_unit_ff      [dict get $values c_ff] \
        rd_units_found [dict get $rd count] \
        cd_units_found [dict get $cd count]]
    foreach {name value} $figures {
        puts [format "%-14s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rc::main} message]} {
        puts stderr "rc: $message"
        exit 1
    }
}
