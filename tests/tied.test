# ------------------------------------------------------------------
# tied.test  tests of the tied-terminal junction correction
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches rc_tied.tcl]

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc summary {changes} {
    lmap change $changes {
        list [dict get $change device] [dict get $change key] [format %.4g [dict get $change to]]
    }
}

proc device_line {text name} {
    regexp -line -inline "^$name .*$" $text
}

# ------------------------------------------------------------------
# correction
# ------------------------------------------------------------------

test tied-1.1 {the net total on a dummy source keeps only the missing share} -body {
    lassign [tied::correct [case_text tied_core.spice]] text changes
    list [summary $changes] [device_line $text X4]
} -result {{{X4 as 0.76} {X4 ps 5.75}} {{X4 X CLK1B X VSS sky130_fd_pr__nfet_01v8 ad=0.496 pd=3.82 as=0.76 ps=5.75 w=1.6 l=0.15}}}

test tied-1.2 {the net total on the second dummy's drain, in place of its own share, is found} -body {
    set text [case_text tied_core.spice]
    regsub -line {^X4 (.*) as=2.8 ps=20.74 } $text {X4 \1 as=0 ps=0 } text
    regsub -line {^X5 (.*) ad=0.264 pd=1.93 } $text {X5 \1 ad=2.8 pd=20.74 } text
    summary [lindex [tied::correct $text] 1]
} -result {{X5 ad 1.024} {X5 pd 7.68}}

test tied-1.3 {the untouched lines of the netlist are kept as written} -body {
    set text [case_text tied_core.spice]
    lassign [tied::correct $text] corrected
    set before [lsearch -all -inline -not -regexp [split $text \n] {^X4 }]
    set after  [lsearch -all -inline -not -regexp [split $corrected \n] {^X4 }]
    expr {$before eq $after}
} -result 1

test tied-1.4 {a netlist without a double count is left as it is} -body {
    set text [case_text tied_core.spice]
    regsub -line {as=2.8 ps=20.74} $text {as=0.76 ps=5.75} text
    lassign [tied::correct $text] corrected changes
    list [llength $changes] [expr {$corrected eq $text}]
} -result {0 1}

test tied-1.5 {a tied terminal just below the rest of its net is left} -body {
    set text [case_text tied_core.spice]
    regsub -line {as=2.8 ps=20.74} $text {as=2.03 ps=14.98} text
    llength [lindex [tied::correct $text] 1]
} -result 0

test tied-1.6 {a tied terminal equal to the rest of its net keeps nothing} -body {
    set text [case_text tied_core.spice]
    regsub -line {as=2.8 ps=20.74} $text {as=2.04 ps=14.99} text
    summary [lindex [tied::correct $text] 1]
} -result {{X4 as 0} {X4 ps 0}}

test tied-1.7 {a transistor with its net total but no tied terminals is left} -body {
    set text [case_text tied_core.spice]
    regsub -line {^X3 X CLK2 Z VSS (.*) as=0.29 ps=2.58} $text {X3 X CLK2 Z VSS \1 as=9 ps=40} text
    summary [lindex [tied::correct $text] 1]
} -result {{X4 as 0.76} {X4 ps 5.75}}

test tied-1.8 {a transistor without a junction area fails} -body {
    set text [case_text tied_core.spice]
    regsub -line { as=0.495 ps=3.33 w=3} $text { ps=3.33 w=3} text
    tied::correct $text case
} -returnCodes error -result {tied: case line 6: X1 has no as}

test tied-1.9 {a garbled line fails} -body {
    set text [case_text tied_core.spice]
    regsub -line {^C1 .*$} $text {C1 X VSS} text
    tied::correct $text case
} -returnCodes error -match glob -result {units: case line 12: device line cut short*}

test tied-1.10 {a junction area that is not a number fails} -body {
    set text [case_text tied_core.spice]
    regsub -line {as=2.8 } $text {as=two } text
    tied::correct $text case
} -returnCodes error -result {units: case line 9: as: 'two' is not a number}

test tied-1.11 {a double count on a continued line fails rather than being left} -body {
    set text [case_text tied_core.spice]
    regsub -line {^(X4 X CLK1B X VSS sky130_fd_pr__nfet_01v8) (ad=.*)$} $text "\\1\n+ \\2" text
    tied::correct $text case
} -returnCodes error -result {tied: case line 9: as is not on the first line of X4}

# ------------------------------------------------------------------
# row
# ------------------------------------------------------------------

set configuration {
[[spec]]
name   = "other"
min    = -9
max    = 9

[[spec]]
name   = "rc"
figure = "rc.td_error_pct"
min    = -1.5
max    = 1.5
}

test tied-2.1 {the bounds of the named row are read} -body {
    tied::row_limits $configuration rc
} -result {-1.5 1.5}

test tied-2.2 {a missing row fails} -body {
    tied::row_limits $configuration charge
} -returnCodes error -result {no row named charge}

test tied-2.3 {a row without a numeric bound fails} -body {
    tied::row_limits [string map {{max    = 1.5} {max    = "wide"}} $configuration] rc
} -returnCodes error -result {row rc has no numeric min and max}

test tied-2.4 {figures just past either bound are missed} -body {
    list [tied::status -1.5001 -1.5 1.5] [tied::status -1.5 -1.5 1.5] \
        [tied::status 1.5 -1.5 1.5] [tied::status 1.5001 -1.5 1.5]
} -result {missed met met missed}

test tied-2.5 {a header without a supply line fails} -body {
    tied::header_vdd ".temp 27\n.include models.spice" header.spice
} -returnCodes error -result {header.spice has no vdd parameter line}

set values "row,where,value,unit,netlist
rc,tt,0.376814,%,layout
rc,ss,0.636814,%,layout
other,tt,9,%,layout
rc,ff,0.072589,%,layout"

test tied-2.6 {the figures of the row are read at every corner} -body {
    tied::signoff_figures $values rc {tt ss ff}
} -result {tt 0.376814 ss 0.636814 ff 0.072589}

test tied-2.7 {a corner missing from the values table fails} -body {
    tied::signoff_figures [string map {"rc,ss,0.636814,%,layout\n" ""} $values] rc {tt ss ff}
} -returnCodes error -result {the values table has no row rc at ss}

test tied-2.8 {a figure that is not a number fails} -body {
    tied::signoff_figures [string map {0.636814 open} $values] rc {tt ss ff}
} -returnCodes error -result {row rc at ss is not a number: open}

test tied-2.9 {a values table without its header or with a cut line fails} -body {
    list [catch {tied::signoff_figures [join [lrange [split $values \n] 1 end] \n] rc {tt}} first] $first \
        [catch {tied::signoff_figures [string map {0.072589,%,layout 0.07} $values] rc {tt}} second] $second
} -result {1 {the values table does not start with its header line} 1 {unparsed line of the values table: rc,ff,0.07}}

test tied-2.10 {a project without a sign-off run fails} -body {
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tied_test_[pid]]
    file mkdir [file join $folder signoff]
    file copy [file join $root signoff rcdd_dac.toml] [file join $folder signoff]
    set status [catch {exec sh -c {cd "$1" && exec tclsh "$2"} sh $folder \
        [file join $root benches rc_tied.tcl]} message]
    file delete -force $folder
    list $status [string match "*rc_tied: cannot read */build/signoff/rcdd_dac/spec/values.csv*" $message]
} -result {1 1}

cleanupTests
