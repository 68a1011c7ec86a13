# ------------------------------------------------------------------
# pair.test  common-centroid pair, its cells and offset bench
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib rules_sky130.tcl]
source [file join $root lib draw.tcl]
source [file join $root lib switch.tcl]
source [file join $root lib cc_pair.tcl]
source [file join $root benches studies run_studies.tcl]
source [file join $root tests kit_header.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pair_test_[pid]]
file mkdir $scratch


# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc sizing {} {
    global root
    return [rc::load_sizing [file join $root build sizing params.tcl] {zcd_pair_w_um zcd_pair_l_um}]
}

# Devices of one subcircuit as {name drain gate source body w l}
proc cell_devices {cell} {
    global root
    set devices {}
    foreach line [split [read_text [file join $root cells $cell.spice]] \n] {
        if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=(\S+)\s+l=(\S+)$} \
                $line -> name drain gate source body model w l]} {
            continue
        }
        lappend devices [list $name $drain $gate $source $body $model $w $l]
    }
    return $devices
}

# Mean index of the fingers of one owner
proc centroid {owners owner} {
    set indices [lsearch -all $owners $owner]
    return [expr {[tcl::mathop::+ {*}$indices] / double([llength $indices])}]
}

proc sample_sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($square / ($count - 1))}]
}

# Bench deck with the models and cells that signoff would supply, at tt
proc bench_deck {replacements} {
    global root
    set text [read_text [file join $root benches prim_pair.sp]]
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            error "'$old' is not in benches/prim_pair.sp"
        }
        set text [string map [list $old $new] $text]
    }
    set lines [split $text \n]
    set header [list [lindex $lines 0] \
        ".lib [studies::library] tt" \
        ".include [file join $root cells prim_cc_zcd.spice]" \
        ".include [file join $root cells prim_cc_quant.spice]" \
        ".temp 27"]
    return [join [concat $header [lrange $lines 1 end]] \n]
}

# Deck of copies of each pair cell at its operating point, mismatch on.
# Each point is {cell input tail}, and copy k of cell prints CELL_k.
proc copies_deck {points copies} {
    global root
    set lines [list "pair offset over $copies copies" \
        ".lib [studies::library] tt_mm" ".option seed=1" ".temp 27" "VDD vdd 0 1.8"]
    set measures {}
    foreach point $points {
        lassign $point cell input tail
        lappend lines ".include [file join $root cells $cell.spice]"
        for {set k 1} {$k <= $copies} {incr k} {
            set tag ${cell}_$k
            lappend lines "IT$tag vdd s$tag $tail" "VA$tag a$tag 0 $input" \
                "BB$tag b$tag 0 V = v(a$tag) + 1e7 * (i(VDB$tag) - i(VDA$tag))" \
                "VDA$tag da$tag 0 0.4" "VDB$tag db$tag 0 0.4" \
                "X$tag a$tag b$tag da$tag db$tag s$tag 0 $cell"
            lappend measures "let offset_$tag = 1000 * (v(b$tag) - v(a$tag))" \
                "echo \"$tag = \$&offset_$tag\""
        }
    }
    lappend lines .control "set num_threads=1" op {*}$measures .endc .end
    return [join $lines \n]
}

# A bench deck below its title line, after the kit header of a locked
# corner and the given cells, as the sign-off runs it. Returns every
# figure that the deck prints.
proc run_bench {deck name corner cells} {
    global root scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    rc::spiceinit $folder
    set lines [split [read_text [file join $root benches $deck]] \n]
    set text [list "* pair.test $name at $corner" \
        ".include [kit_header_file [file join $folder header.spice] [kit_corner_header $corner]]"]
    foreach cell $cells {
        lappend text ".include $cell"
    }
    lappend text {*}[lrange $lines 1 end]
    set log [rc::ngspice $folder $name [join $text \n]]
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# Bounds of one row of the pair part as {min max}, "" where it has none
proc row_limits {row} {
    global root
    set text [read_text [file join $root signoff parts pair.toml]]
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        if {![regexp "name\\s*=\\s*\"$row\"" $block]} {
            continue
        }
        set bounds {}
        foreach key {min max} {
            if {[regexp "\n$key\\s*=\\s*(\\S+)" $block -> value]} {
                lappend bounds $value
            } else {
                lappend bounds ""
            }
        }
        return $bounds
    }
    error "signoff/parts/pair.toml has no row $row"
}

proc within {value bounds} {
    lassign $bounds low high
    expr {($low eq "" || $value >= $low) && ($high eq "" || $value <= $high)}
}

# Wiring capacitance in fF of the subcircuit cell from the capacitors
# of a netlist, with every piece NET__* counted as NET: from net to all
# other nets, or to other alone.
proc wiring_ff {path cell net {other ""}} {
    set parsed [units::read_file $path]
    if {![dict exists $parsed cells $cell]} {
        error "$path has no subcircuit $cell"
    }
    set net [string tolower $net]
    set other [string tolower $other]
    set sum 0.0
    foreach capacitor [dict get $parsed cells $cell capacitors] {
        set ends [lmap node [dict get $capacitor nodes] {regsub {__.*$} $node {}}]
        set touches [expr {([lindex $ends 0] eq $net) + ([lindex $ends 1] eq $net)}]
        if {$touches != 1} {
            continue
        }
        if {$other eq "" || $other in $ends} {
            set sum [expr {$sum + [dict get $capacitor farads]}]
        }
    }
    return [expr {$sum * 1e15}]
}

proc difference_pct {a b} {
    expr {200.0 * ($a - $b) / ($a + $b)}
}

# Offsets of one cell from the copies run
proc copies_of {figures cell} {
    set values {}
    dict for {key value} $figures {
        if {[string match ${cell}_* $key]} {
            lappend values $value
        }
    }
    return $values
}

# Both decks run once, side by side, for the tests that need ngspice
proc runs {} {
    global scratch runs_done
    if {![info exists runs_done]} {
        set folder [file join $scratch runs]
        file delete -force $folder
        file mkdir $folder
        rc::spiceinit $folder
        studies::write_deck $folder sense [bench_deck {
            "XZCD  zga " "VZOS  zgi  zga  5m\nXZCD  zgi "
            "XQ    qga " "VQOS  qgi  qga  -2m\nXQ    qgi "
            "\{vdd\}" 1.8}]
        studies::write_deck $folder copies [copies_deck \
            {{prim_cc_zcd 0.2 50u} {prim_cc_quant 0.5 100u}} 40]
        set runs_done [studies::run_decks $folder {sense copies}]
    }
    return $runs_done
}

# ------------------------------------------------------------------
# finger plan
# ------------------------------------------------------------------

test pair-1.1 {ABBA row of four fingers a device} -body {
    cc_pair::sequence abba 4
} -result {X A A X B B X B B X A A X}

test pair-1.2 {both devices share one centroid at 4, 8 and 12 fingers} -body {
    set found {}
    foreach fingers {4 8 12} {
        set owners [cc_pair::sequence abba $fingers]
        lappend found [llength [lsearch -all $owners A]] [llength [lsearch -all $owners B]] \
            [expr {[centroid $owners A] == [centroid $owners B]}]
    }
    set found
} -result {4 4 1 8 8 1 12 12 1}

test pair-1.3 {a finger count that is no multiple of 4 fails} -body {
    cc_pair::sequence abba 6
} -returnCodes error -result "cc_pair: fingers per device '6' is not a positive multiple of 4"

test pair-1.4 {an unknown pattern fails} -body {
    cc_pair::sequence quad 4
} -returnCodes error -result "cc_pair: pattern is abba, not 'quad'"

test pair-1.5 {drains inside the units, sources everywhere else} -body {
    cc_pair::stripe_nets [cc_pair::sequence abba 4]
} -result {S S DA S S DB S S DB S S DA S S}

# Each source stripe next to an active finger must have a dummy on its
# other side, so that every source stripe carries one finger's current.
test pair-1.6 {no source stripe is shared by two active fingers} -body {
    set shared {}
    foreach fingers {4 8} {
        set owners [cc_pair::sequence abba $fingers]
        set nets [cc_pair::stripe_nets $owners]
        for {set j 1} {$j < [llength $owners]} {incr j} {
            if {[lindex $nets $j] eq "S" && [lindex $owners $j-1] ne "X" && [lindex $owners $j] ne "X"} {
                lappend shared "$fingers fingers, stripe $j"
            }
        }
    }
    set shared
} -result {}

test pair-1.7 {poly contacts alternate from the bottom below the stretched length} -body {
    list [cc_pair::pad_sides {X A A X} 1] [cc_pair::pad_sides {X A} 0]
} -result {{bottom top bottom top} {{top bottom} {top bottom}}}

# ------------------------------------------------------------------
# tracks (pure Tcl)
# ------------------------------------------------------------------

# DA above the row mirrors DB below it, and A above mirrors B below,
# so each drain meets the inner track of its own gate.
test pair-1.8 {the tracks of A above the row mirror those of B below} -body {
    set heights [cc_pair::track_heights [cc_pair::tracks 0.82]]
    set mirrored {}
    foreach {top bottom} {DA DB S_top S_bottom GA_top GB_bottom GB_top GA_bottom} {
        lappend mirrored [expr {[dict get $heights $top] == -[dict get $heights $bottom]}]
    }
    set order [lmap name {DA S_top GA_top GB_top} {dict get $heights $name}]
    list $mirrored [expr {$order eq [lsort -real $order] && [lindex $order 0] > 0.82}]
} -result {{1 1 1 1} 1}

test pair-1.9 {the drain risers are mirror images with one via2 each} -body {
    set heights [cc_pair::track_heights [cc_pair::tracks 0.82]]
    lassign [cc_pair::riser DA $heights -0.44 0.44] a1 a2 a_tracks
    lassign [cc_pair::riser DB $heights -0.44 0.44] b1 b2 b_tracks
    list $a_tracks $b_tracks [expr {abs($a1 + $b2) < 1e-9 && abs($a2 + $b1) < 1e-9}] \
        [expr {$a1 == -0.44 && $a2 > [dict get $heights DA]}]
} -result {DA DB 1 1}

test pair-1.10 {a source riser reaches both source tracks} -body {
    set heights [cc_pair::track_heights [cc_pair::tracks 0.82]]
    lassign [cc_pair::riser S $heights -0.44 0.44] y1 y2 tracks
    list $tracks [expr {$y1 == -$y2 && $y1 < [dict get $heights S_bottom]}]
} -result {{S_bottom S_top} 1}

test pair-1.11 {a stripe net with no track fails} -body {
    cc_pair::riser DC [cc_pair::track_heights [cc_pair::tracks 0.82]] -0.44 0.44
} -returnCodes error -result "cc_pair: no track for net 'DC'"

# ------------------------------------------------------------------
# options
# ------------------------------------------------------------------

test pair-2.1 {an unknown option fails} -body {
    cc_pair_draw p 0 0 -widht 1
} -returnCodes error -result "cc_pair_draw: unknown option -widht"

test pair-2.2 {an nfet pair cannot tie its body to the source} -body {
    cc_pair_draw p 0 0 -type nfet
} -returnCodes error -result "cc_pair_draw: an nfet pair sits in the substrate, give -body rail"

test pair-2.3 {a finger just under the least width fails} -body {
    cc_pair_draw p 0 0 -w 0.495
} -returnCodes error -result "cc_pair_draw: finger width '0.495' is under 0.50 um"

test pair-2.4 {an unknown device type fails} -body {
    cc_pair_draw p 0 0 -type nmos
} -returnCodes error -result "cc_pair_draw: -type is nfet or pfet, not 'nmos'"

# ------------------------------------------------------------------
# cells and ring lists
# ------------------------------------------------------------------

test pair-3.1 {the ZCD pair cell draws the pair of the sizing file} -body {
    set params [sizing]
    set width {A 0.0 B 0.0}
    set lengths {}
    foreach device [cell_devices prim_cc_zcd] {
        lassign $device name drain gate source body model w l
        set side [string index $name 0]
        dict set width $side [expr {[dict get $width $side] + $w}]
        lappend lengths $l
        if {$source ne "S" || $body ne "S" || $drain ne "D$side" || $gate ne "G$side"} {
            error "X$name is on $drain $gate $source $body"
        }
    }
    list [expr {abs([dict get $width A] - [dict get $params zcd_pair_w_um]) < 1e-9}] \
        [expr {abs([dict get $width B] - [dict get $params zcd_pair_w_um]) < 1e-9}] \
        [lsort -unique $lengths] [dict get $params zcd_pair_l_um]
} -result {1 1 0.18 0.18}

test pair-3.2 {each ring list names a p ring to VSS around the pair instance} -body {
    set found {}
    foreach cell {prim_cc_zcd prim_cc_quant} {
        foreach line [split [read_text [file join $root layout rings $cell.rings]] \n] {
            if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
                continue
            }
            lassign $line group ring net devices
            lappend found $cell $group $ring $net [string match $devices [string map {prim_ {}} $cell]_abba]
        }
    }
    set found
} -result {prim_cc_zcd pair p VSS 1 prim_cc_quant pair p VSS 1}

# ------------------------------------------------------------------
# offset bench
# ------------------------------------------------------------------

# A known offset source in series with input A of each pair must read
# back with its sign, at VCM and at both ends of the quantizer range.
test pair-4.1 {the bench reads a known offset with its sign} -body {
    set figures [dict get [runs] sense]
    lmap key {zcd_offset_mv quant_offset_mv quant_offset_low_mv quant_offset_high_mv} {
        format %.2f [dict get $figures $key]
    }
} -result {5.00 -2.00 -2.00 -2.00}

# The stand-in sources follow input A, so each drop must be read at its
# own input level. The ZCD drop lies just under its row and the
# quantizer drop at 0.5 V just over it.
test pair-4.2 {the bench reads the tail drop at every input level} -body {
    set figures [run_bench prim_pair.sp standin tt [list [file join $root tests cases pair_tail_standin.spice]]]
    set result {}
    foreach {key row} {
        zcd_tail_drop_v        pair_zcd_tail_drop
        quant_tail_drop_low_v  pair_quant_tail_drop_low
        quant_tail_drop_v      pair_quant_tail_drop
        quant_tail_drop_high_v pair_quant_tail_drop_high
    } {
        set value [dict get $figures $key]
        lappend result [format %.3f $value] [within $value [row_limits $row]]
    }
    set result
} -result {0.490 0 0.710 1 0.510 1 0.310 0}

test pair-4.3 {every tail drop row asks for the 0.5 V of the tail mirror} -body {
    lmap row {pair_zcd_tail_drop pair_quant_tail_drop pair_quant_tail_drop_low pair_quant_tail_drop_high} {
        row_limits $row
    }
} -result {{0.5 {}} {0.5 {}} {0.5 {}} {0.5 {}}}

# ------------------------------------------------------------------
# second calculation: Pelgrom
# ------------------------------------------------------------------

# The kit's pfet_01v8 threshold coefficient gives sigma = sqrt(2) A_VT /
# sqrt(W L) for the difference of two devices. 40 copies of the ZCD
# pair at VREF2 and 25 uA a side must land within 25 % of it, which
# rejects a factor of 2 either way.
test pair-5.1 {ZCD pair offset sigma against the Pelgrom estimate} -body {
    set params [sizing]
    set hand [expr {sqrt(2.0) * 1000.0 * [studies::pfet_mismatch] \
        / sqrt([dict get $params zcd_pair_w_um] * [dict get $params zcd_pair_l_um])}]
    set offsets [copies_of [dict get [runs] copies] prim_cc_zcd]
    set ratio [expr {[sample_sigma $offsets] / $hand}]
    list [llength $offsets] [expr {$ratio > 0.75 && $ratio < 1.25}] [format %.2f $ratio]
} -match glob -result {40 1 *}

test pair-5.2 {quantizer pair offset sigma against the Pelgrom estimate} -body {
    set width 0.0
    foreach device [cell_devices prim_cc_quant] {
        if {[string match A* [lindex $device 0]]} {
            set width [expr {$width + [lindex $device 6]}]
            set length [lindex $device 7]
        }
    }
    set hand [expr {sqrt(2.0) * 1000.0 * [studies::pfet_mismatch] / sqrt($width * $length)}]
    set offsets [copies_of [dict get [runs] copies] prim_cc_quant]
    set ratio [expr {[sample_sigma $offsets] / $hand}]
    list [llength $offsets] [expr {$ratio > 0.75 && $ratio < 1.25}] [format %.2f $ratio]
} -match glob -result {40 1 *}

# ------------------------------------------------------------------
# drain balance bench
# ------------------------------------------------------------------

set balance_rows {
    zcd_drain_cap_diff_pct       pair_zcd_drain_cap_balance
    zcd_gate_coupling_diff_pct   pair_zcd_gate_coupling_balance
    quant_drain_cap_diff_pct     pair_quant_drain_cap_balance
    quant_gate_coupling_diff_pct pair_quant_gate_coupling_balance
}

# The stand-ins put the ZCD pair just past both balance rows and the
# quantizer pair just inside them. Swapping A and B inside the cells,
# with the ports kept, must turn the sign and nothing else.
test pair-6.1 {drain balance just past and just inside the rows, in both orders} -body {
    set case [file join $root tests cases pair_cap_past.spice]
    set swapped [file join $scratch pair_cap_swapped.spice]
    set lines {}
    foreach line [split [read_text $case] \n] {
        if {[string index $line 0] ne "."} {
            set line [string map {DA DB DB DA GA GB GB GA} $line]
        }
        lappend lines $line
    }
    set channel [open $swapped w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    set result {}
    foreach {name cells} [list past $case swapped $swapped] {
        set figures [run_bench prim_pair_cap.sp cap_$name tt [list $cells]]
        foreach {key row} $balance_rows {
            set value [dict get $figures $key]
            lappend result [format %+.2f $value] [within $value [row_limits $row]]
        }
    }
    set result
} -result {+3.05 0 -3.07 0 -2.95 1 +2.96 1 -3.05 0 +3.07 0 +2.95 1 -2.96 1}

test pair-6.2 {a netlist without the quantizer pair fails the bench} -body {
    run_bench prim_pair_cap.sp cap_missing tt [list [file join $root tests cases pair_cap_no_quant.spice]]
} -returnCodes error -match glob -result {ngspice*}

test pair-6.3 {the hand sum fails on a garbled capacitor} -body {
    wiring_ff [file join $root tests cases pair_cap_garbled.spice] prim_cc_zcd DA
} -returnCodes error -match glob -result {*'2.6x5f' is not a number*}

test pair-6.4 {the hand sum fails on a missing subcircuit} -body {
    wiring_ff [file join $root tests cases pair_cap_no_quant.spice] prim_cc_quant DA
} -returnCodes error -result "[file join $root tests cases pair_cap_no_quant.spice] has no subcircuit prim_cc_quant"

# ------------------------------------------------------------------
# second calculation: wiring capacitance
# ------------------------------------------------------------------

# The wiring of the redrawn pairs without their devices, summed by hand
# from its capacitors, must read back through the bench within 1 %,
# which rejects a factor of 2, a lost 2 pi and a wrong sign.
test pair-7.1 {drain capacitance and coupling against the sum of the capacitors} -body {
    set case [file join $root tests cases pair_cap_extracted.spice]
    set figures [run_bench prim_pair_cap.sp cap_extracted tt [list $case]]
    set result {}
    foreach {cell prefix} {prim_cc_zcd zcd prim_cc_quant quant} {
        set hand [dict create \
            da [wiring_ff $case $cell DA] db [wiring_ff $case $cell DB] \
            da_ga [wiring_ff $case $cell DA GA] db_gb [wiring_ff $case $cell DB GB]]
        dict for {key value} $hand {
            set ratio [expr {[dict get $figures ${prefix}_${key}_ff] / $value}]
            puts [format "pair-7.1: %s %s %.4f fF by hand, %.4f fF simulated" \
                $prefix $key $value [dict get $figures ${prefix}_${key}_ff]]
            lappend result [expr {abs($ratio - 1) < 0.01}]
        }
        set drain [difference_pct [dict get $hand da] [dict get $hand db]]
        set gate [difference_pct [dict get $hand da_ga] [dict get $hand db_gb]]
        lappend result [expr {abs([dict get $figures ${prefix}_drain_cap_diff_pct] - $drain) < 0.05}] \
            [expr {abs([dict get $figures ${prefix}_gate_coupling_diff_pct] - $gate) < 0.05}]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

file delete -force $scratch
cleanupTests
