#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# run_studies.tcl  runs the plan studies outside CI
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set work [file join [pwd] build studies]
file mkdir $work

proc run_deck {template name substitutions} {
    global here work
    set channel [open [file join $here $template]]
    set text [read $channel]
    close $channel
    set text [string map $substitutions $text]
    set deck [file join $work $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "ngspice failed on $deck"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    if {[dict size $figures] == 0} {
        error "no figure printed by $deck"
    }
    return $figures
}

# ZCD pair offset, 40 samples
set offsets {}
for {set seed 1} {$seed <= 40} {incr seed} {
    set figures [run_deck zcd_pair_offset.sp offset_$seed [list "{seed}" $seed]]
    lappend offsets [dict get $figures offset_mv]
}
set count [llength $offsets]
set mean [expr {[tcl::mathop::+ {*}$offsets] / $count}]
set square 0.0
foreach value $offsets {
    set square [expr {$square + ($value - $mean) ** 2}]
}
set sigma [expr {sqrt($square / ($count - 1))}]
puts [format "zcd_pair_offset  samples %d  mean %.2f mV  sigma %.2f mV  3 sigma %.1f mV" \
    $count $mean $sigma [expr {3 * $sigma}]]
puts [format "                 pulse end shift at 27.7 mV/ns  3 sigma %.0f ps" \
    [expr {3 * $sigma / 27.7 * 1000}]]

# quantizer input common mode
foreach {corner temp} {tt 27 ss 85 ss -40 ff -40} {
    set figures [run_deck quantizer_input_cm.sp cm_${corner}_$temp \
        [list "{corner}" $corner "{temp}" $temp]]
    puts [format "quantizer_input_cm  %-3s %4s C  nmos id %8.1f nA  nmos vth %.3f V  pmos vth %.3f V" \
        $corner $temp [dict get $figures nmos_id_na] [dict get $figures nmos_vth_v] [dict get $figures pmos_vth_v]]
}
