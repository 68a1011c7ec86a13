# ------------------------------------------------------------------
# x_load.test  tests of the rc_core net load report
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set script [file join $root benches studies x_load.tcl]
set core   [file join $cases x_load_core.spice]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] x_load_test_[pid]]
file mkdir $scratch

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
source [file join $root tests kit_header.tcl]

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

set header [kit_header_file [file join $scratch header.spice] [kit_corner_header tt]]

# Stand-in for ngspice that runs a shell body on the deck named in $2
proc write_stub {folder body} {
    file mkdir [file join $folder bin]
    set path [file join $folder bin ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh"
    puts $channel $body
    close $channel
    file attributes $path -permissions 0755
}

# Runs the report into its own folder, with the folder's bin first on
# PATH, and returns the exit status and the output of both streams.
proc run_report {name args} {
    global script scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set output [exec sh -c {dir="$1"; shift; PATH="$dir/bin:$PATH" tclsh "$@" 2>&1; echo "exit $?"} \
        sh $folder $script {*}$args]
    if {![regexp {^(.*?)\n?exit (\d+)$} $output -> text status]} {
        error "the report ended without a status:\n$output"
    }
    return [list $status $text]
}

# Report on the hand-written core, run once and shared
proc core_report {} {
    global core header scratch
    if {![info exists ::core_output]} {
        lassign [run_report core --netlist $core --header $header \
            --out [file join $scratch core out]] status output
        if {$status} {
            error "the report failed on $core:\n$output"
        }
        set ::core_output $output
    }
    return $::core_output
}

# Rows of the table of one net, from its column heads to the blank
# line after them
proc table {output net} {
    set lines {}
    set state title
    foreach line [split $output \n] {
        switch -- $state {
            title {
                if {[regexp "^x_load  rc_core  net $net " $line]} {
                    set state heads
                }
            }
            heads {
                if {[regexp {^\s+element\s+kind\s+nets} $line]} {
                    set state rows
                }
            }
            rows {
                if {[string trim $line] eq ""} break
                lappend lines $line
            }
        }
    }
    if {![llength $lines]} {
        error "no table for net $net in:\n$output"
    }
    return $lines
}

# Fields of the rows whose kind matches
proc rows {lines kind} {
    set found {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match $kind [lindex $fields 1]]} {
            lappend found $fields
        }
    }
    return $found
}

proc figure {lines label} {
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $label} {
            return [lindex $fields end]
        }
    }
    error "no $label row"
}

# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------

test x_load-wiring {wiring figures on X are those written in the netlist} -body {
    require_ngspice
    set lines [table [core_report] X]
    list [lmap row [rows $lines wiring] {lrange $row 0 0} ] \
        [lmap row [rows $lines wiring] {lrange $row 2 end}] [figure $lines wiring]
} -result {{Cw0 Cw1} {{VSS 10.000} {CLK2 2.000}} 12.000}

test x_load-mim-unit {each MiM unit on X agrees with one unit simulated alone} -body {
    require_ngspice
    set folder [file join $scratch unit]
    file mkdir $folder
    set deck [file join $folder unit.sp]
    set channel [open $deck w]
    puts $channel "* one C_d unit"
    puts $channel ".include $header"
    puts $channel "X1 a 0 sky130_fd_pr__cap_mim_m3_1 l=5.42 w=5.42"
    puts $channel "V1 a 0 dc 0 ac 1"
    puts $channel ".control\nset num_threads=1\nac lin 1 1meg 1meg"
    puts $channel "let c_unit = 1e15 * imag(-i(v1)) / (2 * pi * 1e6)\nprint c_unit\n.endc\n.end"
    close $channel
    set log [exec sh -c {cd "$1" && ngspice -b unit.sp 2>&1} sh $folder]
    if {![regexp -line {^c_unit = (\S+)$} $log -> unit]} {
        error "the unit run printed no c_unit:\n$log"
    }
    set lines [table [core_report] X]
    set units [rows $lines cap_mim_m3_1]
    set agree [lmap row $units {expr {abs([lindex $row end] - $unit) < 1e-3}}]
    list [llength $units] $agree [figure $lines MiM] [format %.3f [expr {2 * $unit}]]
} -result [list 2 {1 1} [format %.3f [expr {2 * 62.0498}]] [format %.3f [expr {2 * 62.0498}]]]

test x_load-whole-net {the element sum agrees with the whole-net run on X and Z} -body {
    require_ngspice
    set result {}
    foreach net {X Z} {
        set lines [table [core_report] $net]
        set total [figure $lines total]
        set whole [figure $lines whole]
        lappend result [expr {$whole > 0 && abs($total / $whole - 1.0) < 0.01}]
    }
    set result
} -result {1 1}

test x_load-net-order {two nets in either order give the same tables} -body {
    require_ngspice
    lassign [run_report order --netlist $core --header $header \
        --out [file join $scratch order out] --net z --net X] status output
    list $status [expr {[table $output X] eq [table [core_report] X]}] \
        [expr {[table $output Z] eq [table [core_report] Z]}] \
        [expr {[string first "net Z " $output] < [string first "net X " $output]}]
} -result {0 1 1 1}

# ------------------------------------------------------------------
# failures
# ------------------------------------------------------------------

test x_load-missing-netlist {a missing netlist fails} -body {
    set missing [file join $scratch none.spice]
    lassign [run_report missing_netlist --netlist $missing --header $header \
        --out [file join $scratch missing_netlist out]] status output
    list $status [string match "x_load: netlist $missing is missing or unreadable" $output]
} -result {1 1}

test x_load-missing-header {a missing header fails} -body {
    set missing [file join $scratch none_header.spice]
    lassign [run_report missing_header --netlist $core --header $missing \
        --out [file join $scratch missing_header out]] status output
    list $status [string match "x_load: header $missing is missing or unreadable" $output]
} -result {1 1}

test x_load-garbled {a line cut before its value fails with its line number} -body {
    set garbled [file join $cases x_load_garbled.spice]
    lassign [run_report garbled --netlist $garbled --header $header \
        --out [file join $scratch garbled out]] status output
    list $status [string match "x_load: units: $garbled line 7: device line cut short: Cw1 X CLK2" $output]
} -result {1 1}

test x_load-no-net {a net the cell does not have fails} -body {
    lassign [run_report no_net --netlist $core --header $header \
        --out [file join $scratch no_net out] --net X --net W] status output
    list $status [string match "x_load: net W is not a net of rc_core in $core" $output]
} -result {1 1}

# Every figure reads 1 fF, so the element sum is far from the whole net
test x_load-sum-mismatch {an element sum off the whole-net figure fails} -body {
    set folder [file join $scratch mismatch]
    write_stub $folder {sed -n 's/^print \(.*\)$/\1 = 1.0/p' "$2"}
    lassign [run_report mismatch --netlist $core --header $header \
        --out [file join $folder out] --net X] status output
    list $status [regexp -line {^x_load: net X: element sum [0-9.]+ fF and whole-net figure 1.000 fF differ by more than 1 %$} $output]
} -result {1 1}

test x_load-missing-figure {a run that prints no figure fails} -body {
    set folder [file join $scratch silent]
    write_stub $folder {echo "Note: no figures"}
    lassign [run_report silent --netlist $core --header $header \
        --out [file join $folder out]] status output
    list $status [string match "x_load: whole.sp printed no c_net" $output]
} -result {1 1}

cleanupTests
file delete -force $scratch
