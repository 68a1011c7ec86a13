#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# x_load.tcl  phase II capacitance on rc_core nets, by element
# ------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] rc.tcl]

namespace eval xload {
    variable cell      rc_core
    variable ac_hz     1e6
    variable tolerance 0.01
    variable nets      {x z}

    # Port levels in phase II, with vdd taken from the header. X and Z
    # are both held, so S3 and the X-Z wiring count once on each side.
    variable levels {
        vref1 0.4  clk1 0  clk1b vdd  clk2 vdd  x 0.3  z 0.3  vss 0
    }

    variable usage "usage: tclsh x_load.tcl --netlist FILE --header FILE --out DIR\
        \[--net NAME\]... \[--level PORT=VOLTS\]... \[--cell NAME\]"
}

# ------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------

proc xload::options {arguments} {
    variable usage
    set options [dict create netlist "" header "" out "" cell "" nets {} levels {}]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {![llength $arguments]} {
            error "$option needs a value\n$usage"
        }
        set arguments [lassign $arguments value]
        switch -- $option {
            --netlist - --header - --out - --cell {
                dict set options [string range $option 2 end] $value
            }
            --net {
                dict lappend options nets $value
            }
            --level {
                if {![regexp {^([^=]+)=(.+)$} $value -> port volts]} {
                    error "--level $value is not PORT=VOLTS"
                }
                dict set options levels [string tolower $port] \
                    [units::number $volts "--level $value"]
            }
            default {
                error "unknown option $option\n$usage"
            }
        }
    }
    foreach key {netlist header out} {
        if {[dict get $options $key] eq ""} {
            error "--$key is missing\n$usage"
        }
    }
    return $options
}

proc xload::read_text {path role} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$role $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc xload::header_vdd {path} {
    set text [read_text $path header]
    if {![regexp -nocase -line {^\s*\.param\s+vdd\s*=\s*(\S+)} $text -> value]} {
        error "header $path sets no .param vdd"
    }
    return [units::number $value "header $path: vdd"]
}

# ------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------

# Kit devices understood, with their terminal counts
proc xload::kind {model} {
    switch -glob -- $model {
        sky130_fd_pr__cap_mim_m*                    {return {mim 2}}
        sky130_fd_pr__nfet_* - sky130_fd_pr__pfet_* {return {fet 4}}
        sky130_fd_pr__res_*                         {return {res {2 3}}}
    }
    return ""
}

# Elements of the cell in file order: the kit devices and the
# capacitors that the unit parser returns, each a dict of name, kind,
# model, nodes, params (devices) or farads (capacitors) and line.
proc xload::read_cell {path cell} {
    set text [read_text $path netlist]
    set parsed [units::parse $text $path]
    if {![dict exists $parsed cells $cell]} {
        error "netlist $path has no subcircuit $cell"
    }
    set defined [dict keys [dict get $parsed cells]]

    # kit devices
    set elements [dict create]
    foreach device [dict get $parsed cells $cell devices] {
        set model [dict get $device model]
        set where "$path line [dict get $device line]"
        if {$model in $defined} {
            error "$where: [dict get $device name] is an instance of $model,\
                only a flat netlist can be measured"
        }
        lassign [kind $model] kind terminals
        if {$kind eq ""} {
            error "$where: [dict get $device name] uses $model, which is not a known kit device"
        }
        if {[llength [dict get $device nodes]] ni $terminals} {
            error "$where: [dict get $device name] has [llength [dict get $device nodes]]\
                terminals, $model has $terminals"
        }
        dict set device kind $kind
        dict set device name [dict get $device written]
        dict set elements [dict get $device line] $device
    }

    # capacitors
    foreach capacitor [dict get $parsed cells $cell capacitors] {
        dict set capacitor kind wire
        dict set capacitor model ""
        dict set capacitor name [dict get $capacitor written]
        dict set elements [dict get $capacitor line] $capacitor
    }

    set ordered {}
    foreach number [lsort -integer [dict keys $elements]] {
        lappend ordered [dict get $elements $number]
    }
    return [dict create \
        ports    [units::ports $parsed $cell] \
        elements $ordered \
        spelling [dict get $parsed spelling]]
}

proc xload::cell_nets {netlist} {
    set nets [dict get $netlist ports]
    foreach element [dict get $netlist elements] {
        foreach node [dict get $element nodes] {
            if {$node ni $nets} {
                lappend nets $node
            }
        }
    }
    return $nets
}

proc xload::display {netlist net} {
    if {[dict exists $netlist spelling $net]} {
        return [dict get $netlist spelling $net]
    }
    return $net
}

# ------------------------------------------------------------------
# decks
# ------------------------------------------------------------------

# Ground spelled as ground stays ground in every deck
proc xload::is_ground {net} {
    return [expr {$net in {0 gnd}}]
}

proc xload::node {prefix index net} {
    if {[is_ground $net]} {
        return 0
    }
    return $prefix$index
}

proc xload::instance_line {name nodes element} {
    if {[dict get $element kind] eq "wire"} {
        return [format "%s %s %.12g" $name [join $nodes] [dict get $element farads]]
    }
    set params {}
    dict for {key value} [dict get $element params] {
        lappend params $key=$value
    }
    return [string trimright "$name [join $nodes] [dict get $element model] [join $params]"]
}

# The cell laid out flat, every port held at its level and measured
# (when given) carrying the AC source. Internal nets are left free.
proc xload::cell_deck {title header netlist nets levels measured} {
    variable ac_hz
    set lines [list "* $title" ".include $header"]
    foreach element [dict get $netlist elements] {
        set nodes [lmap net [dict get $element nodes] {node n [lsearch -exact $nets $net] $net}]
        lappend lines [instance_line [dict get $element name] $nodes $element]
    }
    set index 0
    foreach net $nets {
        if {![is_ground $net] && ($net in [dict get $netlist ports] || $net eq $measured)} {
            set source "vn$index n$index 0 dc [dict get $levels $net]"
            if {$net eq $measured} {
                append source " ac 1"
            }
            lappend lines $source
        }
        incr index
    }
    lappend lines ".control" "op"
    set index 0
    foreach net $nets {
        if {![is_ground $net] && $net ni [dict get $netlist ports]} {
            lappend lines "let level$index = v(n$index)" "print level$index"
        }
        incr index
    }
    if {$measured ne ""} {
        set index [lsearch -exact $nets $measured]
        lappend lines "ac lin 1 $ac_hz $ac_hz" \
            "let c_net = 1e15 * imag(-i(vn$index)) / (2 * pi * $ac_hz)" \
            "print c_net"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Every device on the net alone, its net terminals on an AC source of
# its own and its other terminals on sources shared per net. All nodes
# are driven, so each source current belongs to its device only.
proc xload::element_deck {title header net devices nets levels} {
    variable ac_hz
    set lines [list "* $title" ".include $header"]
    set held {}
    set junctions {}
    set index 0
    foreach device $devices {
        set nodes {}
        foreach node [dict get $device nodes] {
            if {$node eq $net} {
                lappend nodes t$index
            } else {
                set other [lsearch -exact $nets $node]
                lappend nodes [node h $other $node]
                if {![is_ground $node] && $other ni $held} {
                    lappend held $other
                }
            }
        }
        lappend lines [instance_line xe$index $nodes $device] \
            "vt$index t$index 0 dc [dict get $levels $net] ac 1"
        if {[dict get $device kind] eq "fet"} {
            set instance "m.xe$index.m[dict get $device model]"
            lappend junctions \
                "let bd$index = 1e15 * @$instance\[capbd\]" "print bd$index" \
                "let bs$index = 1e15 * @$instance\[capbs\]" "print bs$index"
        }
        incr index
    }
    foreach other [lsort -integer $held] {
        set name [lindex $nets $other]
        lappend lines "vh$other h$other 0 dc [dict get $levels $name]"
    }
    lappend lines ".control" "op" {*}$junctions "ac lin 1 $ac_hz $ac_hz"
    for {set i 0} {$i < [llength $devices]} {incr i} {
        lappend lines "let c$i = 1e15 * imag(-i(vt$i)) / (2 * pi * $ac_hz)" "print c$i"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc xload::run {folder name deck} {
    file mkdir $folder
    rc::spiceinit $folder
    return [rc::ngspice $folder $name $deck]
}

# ------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------

proc xload::port_levels {ports vdd overrides} {
    variable levels
    set result [dict create]
    foreach port $ports {
        if {[dict exists $overrides $port]} {
            dict set result $port [dict get $overrides $port]
        } elseif {[dict exists $levels $port]} {
            set value [dict get $levels $port]
            dict set result $port [expr {$value eq "vdd" ? $vdd : $value}]
        } elseif {[is_ground $port]} {
            dict set result $port 0
        } else {
            error "port [string toupper $port] has no phase II level, give one with --level\
                [string toupper $port]=VOLTS"
        }
    }
    foreach port [dict keys $overrides] {
        if {$port ni $ports} {
            error "--level names [string toupper $port], which is not a port of the cell"
        }
    }
    return $result
}

# Free levels of the internal nets, from one operating point of the
# whole cell with its ports held
proc xload::internal_levels {folder header netlist nets levels} {
    variable cell
    set deck [cell_deck "$cell operating point" $header $netlist $nets $levels ""]
    set log [run [file join $folder op] op $deck]
    set index 0
    foreach net $nets {
        if {![is_ground $net] && $net ni [dict get $netlist ports]} {
            dict set levels $net [rc::log_value $log level$index op.sp]
        }
        incr index
    }
    return $levels
}

proc xload::folder_name {net} {
    regsub -all {[^a-z0-9_]} $net _ name
    return $name
}

# Rows of one net and the whole-net figure
proc xload::measure {folder header netlist nets levels net} {
    variable cell
    set name [folder_name $net]

    set deck [cell_deck "$cell whole net $net" $header $netlist $nets $levels $net]
    set log [run [file join $folder net_$name] whole $deck]
    set whole [rc::log_value $log c_net whole.sp]

    set rows {}
    set devices {}
    foreach element [dict get $netlist elements] {
        if {$net ni [dict get $element nodes]} continue
        if {[dict get $element kind] eq "wire"} {
            set others [lsearch -all -inline -not -exact [dict get $element nodes] $net]
            set farads [expr {[llength $others] ? [dict get $element farads] : 0.0}]
            lappend rows [dict merge $element [dict create total [expr {1e15 * $farads}]]]
        } else {
            lappend devices $element
            lappend rows $element
        }
    }
    if {![llength $rows]} {
        error "net $net has no element"
    }

    # devices alone
    if {[llength $devices]} {
        set deck [element_deck "$cell devices on $net" $header $net $devices $nets $levels]
        set log [run [file join $folder elements_$name] elements $deck]
        set index 0
        set measured {}
        foreach row $rows {
            if {[dict get $row kind] ne "wire"} {
                dict set row total [rc::log_value $log c$index elements.sp]
                if {[dict get $row kind] eq "fet"} {
                    dict set row junction [fet_junction $row $net \
                        [rc::log_value $log bd$index elements.sp] \
                        [rc::log_value $log bs$index elements.sp]]
                    dict set row gate [expr {[dict get $row total] - [dict get $row junction]}]
                }
                incr index
            }
            lappend measured $row
        }
        set rows $measured
    }
    return [dict create rows $rows whole $whole]
}

# A junction loads the net when exactly one of its ends is on it
proc xload::fet_junction {row net drain source} {
    lassign [dict get $row nodes] d g s b
    set sum 0.0
    if {($d eq $net) != ($b eq $net)} {
        set sum [expr {$sum + $drain}]
    }
    if {($s eq $net) != ($b eq $net)} {
        set sum [expr {$sum + $source}]
    }
    return $sum
}

# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

proc xload::row_line {label kind nets {gate ""} {junction ""} {total ""}} {
    set columns {}
    foreach value [list $gate $junction $total] {
        if {$value ne ""} {
            set value [format %.3f $value]
        }
        lappend columns $value
    }
    return [format "  %-10s %-18s %-22s %9s %9s %9s" $label $kind $nets {*}$columns]
}

proc xload::nets_text {netlist nodes} {
    return [join [lmap node $nodes {display $netlist $node}]]
}

proc xload::report {netlist net levels vdd result} {
    variable cell
    variable ac_hz
    variable tolerance
    set rows [dict get $result rows]
    set whole [dict get $result whole]
    set show [display $netlist $net]

    # heading
    set held {}
    foreach {name value} $levels {
        set state [expr {$name in [dict get $netlist ports] ? "" : " free"}]
        lappend held [format "%s %.4g V%s" [display $netlist $name] $value $state]
    }
    puts [format "x_load  %s  net %s  phase II  vdd %g V  %g MHz" $cell $show $vdd [expr {$ac_hz / 1e6}]]
    puts "  levels  [join $held {, }]"
    puts "  method  devices alone with their other terminals held, Im(Y) / 2 pi f"
    puts "          junction from BSIM4 capbd and capbs at the operating point, gate the rest"
    puts "          capacitors of the wiring as written in the netlist"
    puts "          every port held by an ideal source, so S3 and X-Z wiring count on X and on Z"
    puts ""
    puts [format "  %-10s %-18s %-22s %9s %9s %9s" element kind nets "gate fF" "junct fF" "total fF"]

    # MiM units
    set mim 0.0
    set units 0
    foreach row $rows {
        if {[dict get $row kind] ne "mim"} continue
        puts [row_line [dict get $row name] [string map {sky130_fd_pr__ ""} [dict get $row model]] \
            [nets_text $netlist [dict get $row nodes]] "" "" [dict get $row total]]
        set mim [expr {$mim + [dict get $row total]}]
        incr units
    }
    puts [row_line "MiM" "$units units" "" "" "" $mim]

    # wiring
    set wiring 0.0
    set count 0
    foreach row $rows {
        if {[dict get $row kind] ne "wire"} continue
        set others [lsearch -all -inline -not -exact [dict get $row nodes] $net]
        if {![llength $others]} {
            set others [list $net]
        }
        puts [row_line [dict get $row name] wiring [nets_text $netlist $others] "" "" [dict get $row total]]
        set wiring [expr {$wiring + [dict get $row total]}]
        incr count
    }
    puts [row_line "wiring" "$count capacitors" "" "" "" $wiring]

    # transistors
    set gate 0.0
    set junction 0.0
    set count 0
    set groups [dict create]
    foreach row $rows {
        if {[dict get $row kind] ne "fet"} continue
        puts [row_line [dict get $row name] [string map {sky130_fd_pr__ ""} [dict get $row model]] \
            [nets_text $netlist [dict get $row nodes]] \
            [dict get $row gate] [dict get $row junction] [dict get $row total]]
        set gate [expr {$gate + [dict get $row gate]}]
        set junction [expr {$junction + [dict get $row junction]}]
        incr count
        lassign [dict get $row nodes] d g s
        set key [list $g [lsort [list $d $s]]]
        foreach {field value} [list fingers 1 gate [dict get $row gate] \
                junction [dict get $row junction] total [dict get $row total]] {
            set before [expr {[dict exists $groups $key $field] ? [dict get $groups $key $field] : 0}]
            dict set groups $key $field [expr {$before + $value}]
        }
    }
    puts [row_line "fets" "$count finger[expr {$count == 1 ? "" : "s"}]" "" \
        $gate $junction [expr {$gate + $junction}]]
    dict for {key group} $groups {
        lassign $key g channel
        set fingers [dict get $group fingers]
        puts [row_line "" "$fingers finger[expr {$fingers == 1 ? "" : "s"}]" \
            "gate [display $netlist $g], [nets_text $netlist $channel]" \
            [dict get $group gate] [dict get $group junction] [dict get $group total]]
    }

    # resistors
    set resistors 0.0
    foreach row $rows {
        if {[dict get $row kind] ne "res"} continue
        puts [row_line [dict get $row name] [string map {sky130_fd_pr__ ""} [dict get $row model]] \
            [nets_text $netlist [dict get $row nodes]] "" "" [dict get $row total]]
        set resistors [expr {$resistors + [dict get $row total]}]
    }

    # sums
    set besides [expr {$wiring + $gate + $junction + $resistors}]
    set total [expr {$mim + $besides}]
    set difference [expr {$whole > 0 ? 100.0 * ($total / $whole - 1.0) : Inf}]
    puts [row_line "besides" "MiM units" "" "" "" $besides]
    puts [row_line "total" "element sum" "" "" "" $total]
    puts [row_line "whole" "net AC" "" "" "" $whole]
    puts [format "  %-10s %+.4f %%" difference $difference]
    puts ""
    if {!($whole > 0) || abs($difference) > 100.0 * $tolerance} {
        return [format "net %s: element sum %.3f fF and whole-net figure %.3f fF differ by more than %g %%" \
            $show $total $whole [expr {100.0 * $tolerance}]]
    }
    return ""
}

# ------------------------------------------------------------------
# main
# ------------------------------------------------------------------

proc xload::main {arguments} {
    variable cell
    variable nets
    set options [options $arguments]
    if {[dict get $options cell] ne ""} {
        set cell [string tolower [dict get $options cell]]
    }
    set header [file normalize [dict get $options header]]
    set out [file normalize [dict get $options out]]
    set vdd [header_vdd $header]
    set netlist [read_cell [file normalize [dict get $options netlist]] $cell]
    set all [cell_nets $netlist]

    # nets asked for
    set asked {}
    set given [dict get $options nets]
    if {![llength $given]} {
        set given $nets
    }
    foreach net $given {
        set lower [string tolower $net]
        if {$lower ni $all} {
            error "net $net is not a net of $cell in [dict get $options netlist]"
        }
        if {[is_ground $lower]} {
            error "net $net is ground and carries no load"
        }
        if {$lower ni $asked} {
            lappend asked $lower
        }
    }

    # levels
    set levels [port_levels [dict get $netlist ports] $vdd [dict get $options levels]]
    file mkdir $out
    set levels [internal_levels $out $header $netlist $all $levels]

    # tables
    set failures {}
    foreach net $asked {
        set result [measure $out $header $netlist $all $levels $net]
        set failure [report $netlist $net $levels $vdd $result]
        if {$failure ne ""} {
            lappend failures $failure
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {xload::main $argv} message]} {
        puts stderr "x_load: $message"
        exit 1
    }
}
