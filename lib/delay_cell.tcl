# ------------------------------------------------------------------
# delay_cell.tcl  inverter with xhigh_po series resistor and MiM load
# ------------------------------------------------------------------

namespace eval delay_cell {
    variable rail_gap   0.3
    variable rail_width 0.4
    variable load_gap   2.0
    variable half_wire  0.25
    variable head_inset 0.3

    # option and sizing key
    variable sizing_keys {
        wn   cell_driver_wn_um
        wp   cell_driver_wp_um
        l    cell_l_um
        r_w  rd_unit_w_um
        r_l  rd_unit_l_um
        c_w  cd_unit_w_um
        c_l  cd_unit_l_um
    }
}

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------

proc delay_cell::defaults {} {
    variable sizing_keys
    if {![info exists ::sizing_params]} {
        error "delay_cell_draw: ::sizing_params is not loaded, source build/sizing/params.tcl"
    }
    set defaults [dict create r_units 1 c_units 1]
    dict for {option key} $sizing_keys {
        if {![dict exists $::sizing_params $key]} {
            error "delay_cell_draw: sizing parameter $key is missing, run make sizing"
        }
        dict set defaults $option [dict get $::sizing_params $key]
    }
    return $defaults
}

# The gate bars are narrower than a via1 pad, so the pad lies along the
# bar and grows its metal1 across it by the via overhang only.
proc delay_cell::gate_via {bar} {
    set half     [expr {[draw::rule via1.size] / 2.0}]
    set metal1   [draw::rule via1.met1_enclosure_end]
    set metal2   [draw::rule via1.met2_enclosure_end]
    set x [draw::centre_x $bar]
    set y [draw::centre_y $bar]
    draw::paint metal1 [expr {$x - $half - $metal1}] [expr {$y - $half}] \
        [expr {$x + $half + $metal1}] [expr {$y + $half}]
    draw::paint metal2 [expr {$x - $half}] [expr {$y - $half - $metal2}] \
        [expr {$x + $half}] [expr {$y + $half + $metal2}]
    draw::paint via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    return [list $x $y]
}

# strap bar carried sideways to a tap strip, with a via onto the strip
proc delay_cell::strap_to_strip {strap strip} {
    set via [draw::rule via1.size]
    set end [draw::rule via1.met2_enclosure_end]
    set x [draw::centre_x $strip]
    lassign $strap x1 y1 x2 y2
    draw::paint metal2 [expr {min($x1, $x - $via / 2.0 - $end)}] $y1 \
        [expr {max($x2, $x + $via / 2.0 + $end)}] $y2
    draw::via1_column $x $y1 $y2
}

# ------------------------------------------------------------------
# delay_cell_draw
# ------------------------------------------------------------------

# delay cell in the edit cell, X and Y at the lower left corner of the
# PMOS well. The MiM load sits over the resistor, centred on its exit,
# and can reach left of X.
proc delay_cell_draw {name x y args} {
    set options [draw::options delay_cell_draw [delay_cell::defaults] $args]
    dict with options {}
    foreach key {r_units c_units} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "delay_cell_draw: $key must be a positive integer, got '$value'"
        }
    }

    set via1       [draw::rule via1.size]
    set metal2_end [draw::rule via1.met2_enclosure_end]
    set rail_gap   $delay_cell::rail_gap
    set half_wire  $delay_cell::half_wire
    set head_inset $delay_cell::head_inset

    # inverter
    set pmos [switch_draw $name $x $y -pmos [list w $wp l $l nf 1]]
    set centre [draw::centre_y [dict get $pmos vdd box]]
    set nmos_x [lindex [dict get $pmos bbox] 2]
    set nmos [switch_draw $name $nmos_x $centre -nmos [list w $wn l $l nf 1] -align centre]

    # sources to their taps
    delay_cell::strap_to_strip [dict get $pmos b box] [dict get $pmos vdd box]
    delay_cell::strap_to_strip [dict get $nmos b box] [dict get $nmos vss box]

    # gate joined on metal2 above the drain straps
    lassign [delay_cell::gate_via [dict get $pmos gate_p box]] gate_p_x gate_p_y
    lassign [delay_cell::gate_via [dict get $nmos gate_n box]] gate_n_x gate_n_y
    set gate_half [expr {$via1 / 2.0 + $metal2_end}]
    set gate_run [draw::box [expr {$gate_p_x - $via1 / 2.0}] [expr {$gate_p_y - $gate_half}] \
        [expr {$gate_n_x + $via1 / 2.0}] [expr {$gate_p_y + $gate_half}]]
    draw::paint metal2 {*}$gate_run
    draw::paint metal2 [expr {$gate_n_x - $via1 / 2.0}] [expr {min($gate_n_y, $gate_p_y)}] \
        [expr {$gate_n_x + $via1 / 2.0}] [expr {max($gate_n_y, $gate_p_y)}]

    # resistor with its first head on the drain row
    set r_options [dict create w $r_w units $r_units dummies 1 connect series \
        space [draw::rule xhrpoly.space]]
    set r_plan [resistor_array::plan 0 0 $r_options 10.0]
    lassign [dict get $pmos a box] drain_x1 row_y1 - row_y2
    set drain_row [list $drain_x1 $row_y1 - [expr {min($row_y2, [lindex [dict get $nmos a box] 3])}]]
    set r_x [draw::snap [expr {[lindex [dict get $nmos bbox] 2] + $rail_gap}]]
    set r_y [draw::snap [expr {[draw::centre_y $drain_row] - [draw::centre_y [dict get $r_plan r0]]}]]
    set resistor [resistor_array $r_x $r_y -w $r_w -l $r_l -units $r_units -dummies 1 \
        -connect series -name ${name}_r]
    set head_in [dict get $resistor r0 box]
    set head_out [dict get $resistor r1 box]

    # drain row from the PMOS across the NMOS to the first head
    set head_x [draw::centre_x $head_in]
    draw::paint metal2 $drain_x1 [lindex $drain_row 1] \
        [expr {$head_x + $via1 / 2.0 + $metal2_end}] [lindex $drain_row 3]
    draw::via1_column $head_x [lindex $drain_row 1] [lindex $drain_row 3]

    # VSS rail from the NMOS tap to the resistor ring
    set nmos_vss [dict get $nmos vss box]
    set ring_left [dict get $resistor substrate box]
    set rail_y2 [expr {min([lindex [dict get $nmos bbox] 1], [lindex [dict get $resistor bbox] 1]) - $rail_gap}]
    set rail [draw::box [lindex $nmos_vss 0] [expr {$rail_y2 - $delay_cell::rail_width}] \
        [lindex $ring_left 2] $rail_y2]
    draw::paint metal1 {*}$rail
    foreach strip [list $nmos_vss $ring_left] {
        draw::paint metal1 [lindex $strip 0] [lindex $rail 1] [lindex $strip 2] [lindex $strip 3]
    }

    # MiM load above, its exit over the last head
    set c_options [list -w $c_w -l $c_l -rows 1 -cols $c_units -name ${name}_c]
    set c_plan [mim_array::preview 0 0 {*}$c_options]
    set out_x [draw::centre_x $head_out]
    set c_exit_x [draw::centre_x [dict get $c_plan tops top box]]
    set below [expr {max([lindex [dict get $resistor bbox] 3], [lindex [dict get $pmos bbox] 3],
        [lindex [dict get $nmos bbox] 3])}]
    set c_x [draw::snap [expr {$out_x - $c_exit_x}]]
    set c_y [draw::snap [expr {$below + $delay_cell::load_gap}]]
    set load [mim_array $c_x $c_y {*}$c_options]
    set c_exit [dict get $load tops top box]
    set c_frame [lindex [dict get $load frame] 0]
    set ring_right [dict get $resistor substrate_right box]
    set ring_right_x [draw::centre_x $ring_right]
    lassign [dict get $load bbox] c_x1 c_y1 c_x2 c_y2
    if {$ring_right_x < $c_x1 + 1.0 || $ring_right_x > $c_x2 - 1.0} {
        error "delay_cell_draw: the MiM frame does not cover the resistor ring"
    }

    # top plate down to the last head
    set stack_y [expr {$c_y1 - 1.0}]
    set exit_x [draw::centre_x $c_exit]
    draw::paint metal4 [lindex $c_exit 0] [expr {$stack_y - 0.3}] [lindex $c_exit 2] [lindex $c_exit 3]
    draw::square_via via3 metal3 metal4 $exit_x $stack_y
    set out_y [draw::centre_y $head_out]
    set out_wire [draw::box [expr {$out_x - $half_wire}] $out_y [expr {$out_x + $half_wire}] $stack_y]
    draw::paint metal3 {*}$out_wire
    draw::square_via via2 metal2 metal3 $out_x $out_y
    set head_y1 [expr {[lindex $head_out 1] + $head_inset}]
    set head_y2 [expr {[lindex $head_out 3] - $head_inset}]
    draw::paint metal2 [expr {$out_x - $via1 / 2.0}] [expr {$head_y1 - $metal2_end}] \
        [expr {$out_x + $via1 / 2.0}] [expr {$head_y2 + $metal2_end}]
    draw::via1_column $out_x $head_y1 $head_y2

    # bottom plate frame down to the resistor ring
    set tie_y [expr {[lindex $ring_right 3] - 0.5}]
    draw::paint metal3 [expr {$ring_right_x - $half_wire}] $tie_y \
        [expr {$ring_right_x + $half_wire}] [expr {[lindex $c_frame 1] + 0.5}]
    draw::square_via via2 metal2 metal3 $ring_right_x $tie_y
    draw::via1_column $ring_right_x [expr {$tie_y - $via1 / 2.0}] [expr {$tie_y + $via1 / 2.0}]

    # terminals and extent
    set extent [list [expr {min($c_x1, [lindex [dict get $pmos bbox] 0])}] \
        [expr {min([lindex $rail 1], [lindex [dict get $pmos bbox] 1])}] \
        [expr {max($c_x2, [lindex [dict get $resistor bbox] 2])}] $c_y2]
    box values 0 0 0 0
    return [dict create \
        in   [dict create layer metal2 box $gate_run] \
        out  [dict create layer metal3 box $out_wire] \
        vdd  [dict get $pmos vdd] \
        vss  [dict create layer metal1 box $rail] \
        bbox [draw::box {*}$extent]]
}
