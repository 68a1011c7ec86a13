# ------------------------------------------------------------------
# zcd_crossings.test  tests of the zcd crossing study driver
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches studies zcd_crossings.tcl]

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

test zcdcross-same-passives {ss_cold keeps the passives of ss and takes its own temperature} -body {
    set text [zcdcross::header [case_text crossings_ss_header.spice] ss high -40 1.62]
    list [includes $text] [regexp -line {^\.temp -40$} $text] [regexp -line {^\.param vdd=1.62$} $text]
} -result {{parameters_res_high.spice parameters_cap_high.spice res_high__cap_high.spice res_high__cap_high__lin.spice} 1 1}

test zcdcross-swapped-passives {ss_fastpass swaps the passives of ss for low ones} -body {
    set text [zcdcross::header [case_text crossings_ss_header.spice] ss low 85 1.62]
    list [includes $text] [regexp -line {^\.temp 85$} $text]
} -result {{parameters_res_low.spice parameters_cap_low.spice res_low__cap_low.spice res_low__cap_low__lin.spice} 1}

test zcdcross-no-temp {a header without a temperature line fails} -body {
    zcdcross::header [regsub -line {^\.temp.*$} [case_text crossings_ss_header.spice] ""] ss high -40 1.62
} -returnCodes error -match glob -result {*no .temp or no vdd*}

test zcdcross-table {the table holds the four crossings of the plan} -body {
    lmap {name from passives temp vdd} $zcdcross::table {list $name $from $passives $temp $vdd}
} -result {{ss_cold ss high -40 1.62} {ff_hot ff low 85 1.62} {ss_fastpass ss low 85 1.62} {ff_slowpass ff high -40 1.98}}

cleanupTests
