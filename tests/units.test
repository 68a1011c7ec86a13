# ------------------------------------------------------------------
# units.test  tests of the netlist unit parser
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches units.tcl]

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------

set rd_model sky130_fd_pr__res_xhigh_po_1p41
set cd_model sky130_fd_pr__cap_mim_m3_1

proc load_case {name} {
    global cases
    return [units::read_file [file join $cases $name]]
}

proc rd_of {netlist {l 4.885}} {
    global rd_model
    return [units::summary $netlist rc_core R_d $rd_model 1.41 $l]
}

proc cd_of {netlist {w 5.42} {l 5.42}} {
    global cd_model
    return [units::summary $netlist rc_core C_d $cd_model $w $l]
}

proc rounded {value} {
    return [format %.4f $value]
}

# ------------------------------------------------------------------
# netlist forms
# ------------------------------------------------------------------

test units-schematic {schematic form with continuation and spaced sizes} -body {
    set netlist [load_case units_schematic.spice]
    list [dict get [rd_of $netlist] count] [rounded [dict get [rd_of $netlist] l_um]] \
        [dict get [cd_of $netlist] count] [rounded [dict get [cd_of $netlist] w_um]]
} -result {1 4.8850 4 5.4200}

test units-schematic-ports {ports in the order of the subcircuit line} -body {
    units::ports [load_case units_schematic.spice] rc_core
} -result {vref1 clk1 clk1b clk2 x z vss}

test units-extracted {extracted form leaves out shorted dummies} -body {
    set netlist [load_case units_extracted.spice]
    list [dict get [rd_of $netlist] count] [rounded [dict get [rd_of $netlist] l_um]] \
        [dict get [cd_of $netlist] count]
} -result {1 4.8900 3}

test units-capacitors {wiring capacitors keep their values and nets as written} -body {
    set netlist [load_case units_extracted.spice]
    set found {}
    foreach capacitor [dict get $netlist cells rc_core capacitors] {
        lappend found [dict get $capacitor written] [dict get $capacitor nodes] \
            [format %.4g [expr {[dict get $capacitor farads] * 1e15}]]
    }
    list $found [dict get $netlist spelling clk1b] [dict get $netlist spelling y]
} -result {{Cw0 {x vss} 12.35 Cw1 {z vss} 0.8123 Cw2 {x y} 0.01889} CLK1B Y}

test units-capacitor-param {a capacitor line with a parameter fails} -body {
    load_case units_capacitor_param.spice
} -returnCodes error -match glob -result {units: * line 7: capacitor line is not name, two nets and a value: Cw0 X VSS 1.2e-14 m=2}

test units-hierarchy {subcircuits of the extraction are flattened} -body {
    set netlist [load_case units_hierarchy.spice]
    list [dict get [rd_of $netlist] count] [dict get [cd_of $netlist] count]
} -result {1 5}

test units-metres {sizes in metres and with suffixes} -body {
    set netlist [load_case units_metres.spice]
    list [dict get [rd_of $netlist] count] [rounded [dict get [rd_of $netlist] l_um]] \
        [dict get [cd_of $netlist] count] [rounded [dict get [cd_of $netlist] l_um]]
} -result {1 4.8850 3 5.4200}

test units-scale {sizes in units of .option scale} -body {
    set netlist [load_case units_scale.spice]
    list [dict get [rd_of $netlist] count] [rounded [dict get [rd_of $netlist] l_um]] \
        [dict get [cd_of $netlist] count] [rounded [dict get [cd_of $netlist] w_um]]
} -result {1 4.8900 2 5.4200}

test units-wrong-size {right model at a wrong W or L is not counted} -body {
    set netlist [load_case units_wrong_size.spice]
    list [dict get [rd_of $netlist] count] [dict get [cd_of $netlist] count]
} -result {1 1}

# ------------------------------------------------------------------
# size tolerance
# ------------------------------------------------------------------

test units-tolerance-inside {0.9 % long is still the unit} -body {
    set netlist [units::parse ".subckt rc_core x vss\nXC1 x vss sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.4688\n.ends"]
    dict get [cd_of $netlist] count
} -result 1

test units-tolerance-past-long {1.1 % long is not the unit} -body {
    set netlist [units::parse ".subckt rc_core x vss\nXC1 x vss sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.4797\n.ends"]
    cd_of $netlist
} -returnCodes error -match glob -result {units: no C_d unit*}

test units-tolerance-past-short {1.1 % short is not the unit} -body {
    set netlist [units::parse ".subckt rc_core x vss\nXC1 x vss sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.3603\n.ends"]
    cd_of $netlist
} -returnCodes error -match glob -result {units: no C_d unit*}

# ------------------------------------------------------------------
# numbers
# ------------------------------------------------------------------

test units-size-plain {plain number is um} -body {
    rounded [units::size_um 4.885 "" test]
} -result 4.8850

test units-size-metres {plain number below 1e-3 is metres} -body {
    rounded [units::size_um 4.885e-6 "" test]
} -result 4.8850

test units-size-suffix {suffixed number is metres} -body {
    list [rounded [units::size_um 4885n "" test]] [rounded [units::size_um 0.004885m "" test]]
} -result {4.8850 4.8850}

test units-size-scale {scale multiplies} -body {
    rounded [units::size_um 977 5e-9 test]
} -result 4.8850

test units-number-garbled {a number with a stray letter fails} -body {
    units::number 5.4x2 test
} -returnCodes error -result {units: test: '5.4x2' is not a number}

test units-number-suffix {an unknown suffix fails} -body {
    units::number 5.4z test
} -returnCodes error -result {units: test: '5.4z' has an unknown suffix}

# ------------------------------------------------------------------
# missing units and garbled netlists
# ------------------------------------------------------------------

test units-no-rd {a netlist without R_d fails} -body {
    rd_of [load_case units_no_rd.spice]
} -returnCodes error -result {units: no R_d unit (sky130_fd_pr__res_xhigh_po_1p41, w 1.41 um, l 4.885 um) in rc_core}

test units-no-cd {a shorted dummy is no C_d unit} -body {
    cd_of [load_case units_no_cd.spice]
} -returnCodes error -result {units: no C_d unit (sky130_fd_pr__cap_mim_m3_1, w 5.42 um, l 5.42 um) in rc_core}

test units-cut-line {a line cut before its model fails} -body {
    load_case units_cut_line.spice
} -returnCodes error -match glob -result {units: * line 7: device line cut short, xc2 has no model after its nodes}

test units-cut-size {a line cut inside its sizes fails} -body {
    load_case units_cut_size.spice
} -returnCodes error -match glob -result {units: * line 7: l has no value: *}

test units-no-length {a unit without its length fails} -body {
    rd_of [load_case units_no_length.spice]
} -returnCodes error -match glob -result {units: device xr1 (line 7) of sky130_fd_pr__res_xhigh_po_1p41 has no l}

test units-bad-size {a size that is not a number fails} -body {
    cd_of [load_case units_bad_size.spice]
} -returnCodes error -match glob -result {units: device xc1 (line 6): l: '5.4x2' is not a number}

test units-no-ends {a netlist cut before .ends fails} -body {
    load_case units_no_ends.spice
} -returnCodes error -match glob -result {units: * subcircuit rc_core has no .ends (netlist cut short?)}

test units-missing-file {a missing netlist fails} -body {
    load_case units_not_there.spice
} -returnCodes error -match glob -result {units: netlist * does not exist}

test units-wrong-cell {a netlist without the cell fails} -body {
    rd_of [units::parse ".subckt other x vss\n.ends"]
} -returnCodes error -result {units: no subcircuit rc_core in the netlist}

test units-short-element {a parasitic capacitor without its value fails} -body {
    units::parse ".subckt rc_core x vss\nC0 x vss\n.ends"
} -returnCodes error -match glob -result {units: netlist line 2: device line cut short: C0 x vss}

test units-port-count {an instance with too few nodes for its subcircuit fails} -body {
    units::parse ".subckt unit a b\n.ends\n.subckt rc_core x vss\nXu x unit\n.ends"
} -returnCodes error -result {units: netlist line 4: xu has 1 nodes, unit has 2 ports}

# ------------------------------------------------------------------
# cards
# ------------------------------------------------------------------

test units-cards {every understood card parses, and units past .end count} -body {
    set netlist [load_case units_cards.spice]
    list [dict get [rd_of $netlist] count] [dict get [cd_of $netlist] count]
} -result {1 3}

test units-cd-eight {the driver case holds 8 C_d units} -body {
    set netlist [load_case units_cd_eight.spice]
    list [dict get [rd_of $netlist] count] [dict get [cd_of $netlist] count]
} -result {1 8}

test units-missing-model {a switch of a missing model still parses} -body {
    list [dict get [cd_of [load_case units_unknown_subckt.spice]] count] \
        [dict get [cd_of [load_case units_unknown_model.spice]] count]
} -result {16 16}

# The garbled line and the include both hide C_d units
test units-garbled {a garbled line fails with its line number} -body {
    cd_of [load_case units_garbled.spice]
} -returnCodes error -match glob -result {units: * line 7: unknown card %%garbled}

test units-include {an include fails with its line number} -body {
    cd_of [load_case units_include.spice]
} -returnCodes error -match glob \
    -result {units: * line 8: .include is not followed, units in the file it names would go uncounted}

test units-include-short {the short form of include fails} -body {
    units::parse ".subckt rc_core x vss\n.inc more.spice\n.ends"
} -returnCodes error \
    -result {units: netlist line 2: .inc is not followed, units in the file it names would go uncounted}

test units-lib {a library section fails with its line number} -body {
    load_case units_lib.spice
} -returnCodes error -match glob \
    -result {units: * line 5: .lib is not followed, units in the file it names would go uncounted}

test units-unknown-element {an element letter outside the list fails} -body {
    load_case units_unknown_element.spice
} -returnCodes error -match glob -result {units: * line 8: unknown card E1}

test units-unknown-dot {a control block fails at its first card} -body {
    load_case units_unknown_dot.spice
} -returnCodes error -match glob -result {units: * line 10: unknown card .control}

test units-end-inside {an .end inside a subcircuit fails} -body {
    units::parse ".subckt rc_core x vss\nXC1 x vss sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42\n.end\n.ends"
} -returnCodes error -result {units: netlist line 3: .end inside rc_core}

test units-continued-garbled {a garbled card with a continuation fails at its first line} -body {
    units::parse ".subckt rc_core x vss\n\n#XC1 x vss\n+ sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42\n.ends"
} -returnCodes error -result {units: netlist line 3: unknown card #XC1}

cleanupTests
