# ------------------------------------------------------------------
# crossings.test  tests of the rc crossing study driver
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches studies rc_crossings.tcl]

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc includes {text} {
    regexp -all -inline -line {(?:parameters_(?:res|cap)_\w+|res_\w+__cap_\w+)\.spice} $text
}

# ------------------------------------------------------------------
# header
# ------------------------------------------------------------------

test crossings-1.1 {high passives of ss are swapped for low ones} -body {
    set text [crossings::header [case_text crossings_ss_header.spice] low 85 1.62]
    list [includes $text] [regexp -line {^\.temp 85$} $text] [regexp -line {^\.param vdd=1.62$} $text] \
        [regexp -line {parameters_fet_ss} $text]
} -result {{parameters_res_low.spice parameters_cap_low.spice res_low__cap_low.spice res_low__cap_low__lin.spice} 1 1 1}

test crossings-1.2 {low passives are swapped back to high ones, with temperature and supply} -body {
    set low [crossings::header [case_text crossings_ss_header.spice] low 85 1.62]
    set text [crossings::header $low high -40 1.98]
    list [includes $text] [regexp -line {^\.temp -40$} $text] [regexp -line {^\.param vdd=1.98$} $text]
} -result {{parameters_res_high.spice parameters_cap_high.spice res_high__cap_high.spice res_high__cap_high__lin.spice} 1 1}

test crossings-1.3 {a header with three passive includes fails} -body {
    crossings::header [case_text crossings_short_header.spice] low 85 1.62
} -returnCodes error -result {expected four passive includes to swap in the header, found 3}

test crossings-1.4 {a header without a temperature line fails} -body {
    set text [regsub -line {^\.temp .*$} [case_text crossings_ss_header.spice] {}]
    crossings::header $text low 85 1.62
} -returnCodes error -result {the header has no .temp or no vdd parameter line}

test crossings-1.5 {a header already at the asked passives fails} -body {
    crossings::header [case_text crossings_ss_header.spice] high 85 1.62
} -returnCodes error -result {expected four passive includes to swap in the header, found 0}

# ------------------------------------------------------------------
# wiring
# ------------------------------------------------------------------

set wired [join {
    ".subckt wired X Z VSS"
    "X1 X CLK1B X VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15"
    "Cw1 X VSS 2.9e-14"
    "cw2 Z VSS 5f"
    ".ends wired"
} \n]

test crossings-3.1 {every capacitor is scaled and the devices are kept} -body {
    lrange [split [crossings::scale_wiring $wired 1.15] \n] 1 3
} -result {{X1 X CLK1B X VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15} {Cw1 X VSS 3.335e-14} {cw2 Z VSS 5.75e-15}}

test crossings-3.2 {a factor below one scales down} -body {
    lindex [split [crossings::scale_wiring $wired 0.86] \n] 2
} -result {Cw1 X VSS 2.494e-14}

test crossings-3.3 {a netlist without a capacitor fails} -body {
    crossings::scale_wiring [join [lreplace [split $wired \n] 2 3] \n] 1.15
} -returnCodes error -result {the netlist has no wiring capacitor to scale}

test crossings-3.4 {a capacitor line with a parameter fails} -body {
    crossings::scale_wiring [string map {{5f} {5f m=2}} $wired] 1.15
} -returnCodes error -result {units: netlist line 4: capacitor line is not name, two nets and a value: cw2 Z VSS 5f m=2}

test crossings-3.5 {a capacitor value that is not a number fails} -body {
    crossings::scale_wiring [string map {2.9e-14 big} $wired] 1.15
} -returnCodes error -result {units: netlist line 3: 'big' is not a number}

test crossings-3.6 {a capacitor continued on the next line fails} -body {
    crossings::scale_wiring [string map {{Cw1 X VSS 2.9e-14} "Cw1 X VSS\n+ 2.9e-14"} $wired] 1.15
} -returnCodes error -result {netlist line 3: capacitor is continued on the next line}

# ------------------------------------------------------------------
# driver
# ------------------------------------------------------------------

test crossings-2.1 {a project without a sign-off run fails} -body {
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] crossings_test_[pid]]
    file mkdir $folder
    set status [catch {exec sh -c {cd "$1" && exec tclsh "$2"} sh $folder \
        [file join $root benches studies rc_crossings.tcl]} message]
    file delete -force $folder
    list $status [string match "*rc_crossings: cannot read */build/signoff/rcdd_dac/netlists/rc_core.spice*" $message]
} -result {1 1}

cleanupTests
