# ------------------------------------------------------------------
# cascode_mirror.tcl  low-voltage cascode current mirror
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# placement helpers
# ------------------------------------------------------------------

# device with its ring centre lines starting at x y
proc cascode_mirror_device {instance kind w l nf x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $instance \
        w $w l $l nf $nf guard 1 viagl 100 viagr 100
    switch_shift $instance \
        [expr {$x - [lindex [dict get [switch_measure $instance] ring] 0]}] \
        [expr {$y - [lindex [dict get [switch_measure $instance] ring] 1]}]
    return [switch_measure $instance]
}

# Unit kinds across the row, reference units in the middle
proc cascode_mirror_order {ratio ref_units} {
    set side [expr {$ratio * $ref_units / 2}]
    return [concat [lrepeat $side out] [lrepeat $ref_units ref] [lrepeat $side out]]
}

# via2 landing of a metal3 riser
proc cascode_mirror_landing {x y half_strap} {
    set half [expr {[draw::rule via2.size] / 2.0}]
    draw::paint via2 [expr {$x - $half}] [expr {$y - $half_strap}] \
        [expr {$x + $half}] [expr {$y + $half_strap}]
}

# ------------------------------------------------------------------
# cascode_mirror_draw
# ------------------------------------------------------------------

# mirror in the edit cell
proc cascode_mirror_draw {name x y args} {
    set options [draw::options cascode_mirror_draw \
        [dict create type pfet w {} l {} ratio 1 ref_units 1 fingers 2 \
            cascode_w {} cascode_l {}] $args]
    dict with options {}
    if {$type ni {nfet pfet}} {
        error "cascode_mirror_draw: -type is nfet or pfet, not $type"
    }
    if {$cascode_w eq ""} { set cascode_w $w }
    if {$cascode_l eq ""} { set cascode_l $l }

    set strap        [draw::rule via2.size]
    set half_strap   [expr {$strap / 2.0}]
    set metal2_space [draw::rule met2.space]
    set metal3_space [draw::rule met3.space]
    set via          [draw::rule via1.size]
    set metal1_end   [draw::rule via1.met1_enclosure_end]
    set metal2_end   [draw::rule via1.met2_enclosure_end]
    set riser_half   [expr {$half_strap + [draw::rule via2.met3_enclosure]}]

    # parameter checks
    foreach {option value} [list ratio $ratio ref_units $ref_units fingers $fingers] {
        if {![string is integer -strict $value] || $value < 1} {
            error "cascode_mirror_draw: -$option $value is not a positive integer"
        }
    }
    if {$fingers % 2} {
        error "cascode_mirror_draw: -fingers $fingers must be even, so every unit shares its drain"
    }
    if {($ratio * $ref_units) % 2} {
        error "cascode_mirror_draw: ratio $ratio with $ref_units reference units cannot be placed symmetrically"
    }
    foreach {option value rows} [list w $w 3 cascode_w $cascode_w 4] {
        set needed [format %.2f [expr {$rows * $strap + ($rows - 1) * $metal2_space + 2 * $metal1_end}]]
        if {![string is double -strict $value] || $value < $needed} {
            error "cascode_mirror_draw: -$option $value is under the $needed um that $rows strap rows need"
        }
    }
    foreach {option value} [list l $l cascode_l $cascode_l] {
        if {![string is double -strict $value] || $value < [draw::rule mosgen.alternate_contact_l] - 1e-9} {
            error "cascode_mirror_draw: -$option $value is under [draw::rule mosgen.alternate_contact_l] um"
        }
    }
    set rail [expr {$type eq "pfet" ? "vdd" : "vss"}]
    set order [cascode_mirror_order $ratio $ref_units]
    set units [llength $order]

    # ------------------------------------------------------------------
    # mirror row, one diffusion with a dummy finger at each end
    # ------------------------------------------------------------------

    set mirror [cascode_mirror_device ${name}_m $type $w $l [expr {$units * $fingers + 2}] $x $y]
    set mirror_fingers [switch_fingers $type $w $l [expr {$units * $fingers + 2}]]
    set mirror_x [dict get $mirror centre_x]
    set mirror_y [dict get $mirror centre_y]
    lassign [dict get $mirror ring] ring_x1 ring_y1 ring_x2 ring_y2

    set stripe_nets [list $rail]
    for {set i 0} {$i <= $units * $fingers} {incr i} {
        if {$i % 2 == 0} {
            lappend stripe_nets $rail
        } else {
            lappend stripe_nets [expr {[lindex $order [expr {($i - 1) / $fingers}]] eq "ref" ? "a" : "b"}]
        }
    }
    lappend stripe_nets $rail

    # strap rows, rail on top
    set rows [dict create]
    set pitch [expr {$strap + $metal2_space}]
    foreach net [list $rail a b] offset {1 0 -1} {
        dict set rows mirror,$net [expr {$mirror_y + $offset * $pitch}]
    }
    set vias [dict create]
    foreach offset [dict get $mirror_fingers stripes] net $stripe_nets {
        set stripe_x [expr {$mirror_x + $offset}]
        set row_y [dict get $rows mirror,$net]
        draw::via1_column $stripe_x [expr {$row_y - $half_strap}] [expr {$row_y + $half_strap}]
        dict lappend vias mirror,$net $stripe_x
    }

    # rail strap onto both ring sides
    set row_y [dict get $rows mirror,$rail]
    foreach side_x [list $ring_x1 $ring_x2] {
        draw::via1_column $side_x [expr {$row_y - $half_strap}] [expr {$row_y + $half_strap}]
        dict lappend vias mirror,$rail $side_x
    }
    set extent [dict create mirror,$rail [list $ring_x1 $ring_x2]]
    set first_stripe [expr {$mirror_x + [lindex [dict get $mirror_fingers stripes] 0]}]
    set last_stripe  [expr {$mirror_x + [lindex [dict get $mirror_fingers stripes] end]}]
    foreach net {a b} {
        dict set extent mirror,$net [list $first_stripe $last_stripe]
    }

    # gates on the bottom pads, dummies tied to the ring at the top pads
    set gates [dict get $mirror_fingers gates]
    set pad_y [dict get $mirror_fingers pad_y]
    set bottom_y [expr {$mirror_y - $pad_y}]
    set top_y    [expr {$mirror_y + $pad_y}]
    foreach offset [lrange $gates 1 end-1] {
        set gate_x [expr {$mirror_x + $offset}]
        draw::via1_column $gate_x [expr {$bottom_y - $via / 2.0}] [expr {$bottom_y + $via / 2.0}]
        dict lappend vias mirror,gate $gate_x
    }
    set gate_bar [draw::box \
        [expr {$mirror_x + [lindex $gates 1] - $via / 2.0 - $metal2_end}] [expr {$bottom_y - $half_strap}] \
        [expr {$mirror_x + [lindex $gates end-1] + $via / 2.0 + $metal2_end}] [expr {$bottom_y + $half_strap}]]
    draw::paint metal2 {*}$gate_bar
    foreach offset [list [lindex $gates 0] [lindex $gates end]] side_x [list $ring_x1 $ring_x2] {
        set gate_x [expr {$mirror_x + $offset}]
        foreach via_x [list $gate_x $side_x] {
            draw::via1_column $via_x [expr {$top_y - $via / 2.0}] [expr {$top_y + $via / 2.0}]
        }
        set stub_x1 [expr {min($gate_x, $side_x) - $via / 2.0 - $metal2_end}]
        set stub_x2 [expr {max($gate_x, $side_x) + $via / 2.0 + $metal2_end}]
        draw::paint metal2 $stub_x1 [expr {$top_y - $half_strap}] $stub_x2 [expr {$top_y + $half_strap}]
    }

    # ------------------------------------------------------------------
    # cascode row, one diffusion for each run of equal units
    # ------------------------------------------------------------------

    set runs {}
    set previous ""
    foreach kind $order {
        if {$kind eq $previous} {
            lset runs end 1 [expr {[lindex $runs end 1] + 1}]
        } else {
            lappend runs [list $kind 1]
        }
        set previous $kind
    }

    # devices left to right, then centred over the mirror row
    set instances {}
    set left 0.0
    set index 0
    foreach item [concat {{dummy 0}} $runs {{dummy 0}}] {
        lassign $item kind count
        set nf [expr {$kind eq "dummy" ? 1 : $count * $fingers}]
        set instance ${name}_c$index
        set placed [cascode_mirror_device $instance $type $cascode_w $cascode_l $nf $left \
            [expr {$ring_y2 + [draw::rule mirror.row_gap]}]]
        lappend instances [list $instance $kind $nf]
        set left [lindex [dict get $placed ring] 2]
        incr index
    }
    set shift [draw::snap [expr {($ring_x1 + $ring_x2 - $left) / 2.0}]]
    foreach item $instances {
        switch_shift [lindex $item 0] $shift 0
    }

    set cascode_y [dict get [switch_measure [lindex $instances 0 0]] centre_y]
    foreach net {in out a b} offset {1.5 0.5 -0.5 -1.5} {
        dict set rows cascode,$net [expr {$cascode_y + $offset * $pitch}]
    }
    set vcas_y {}
    set vcas_x {}
    set rail_risers {}
    set strap_x {}
    foreach item $instances {
        lassign $item instance kind nf
        set placed [switch_measure $instance]
        set centre_x [dict get $placed centre_x]
        lassign [dict get $placed ring] cell_x1 cell_y1 cell_x2 cell_y2
        set cell_fingers [switch_fingers $type $cascode_w $cascode_l $nf]
        set pad_y [dict get $cell_fingers pad_y]

        # shorted dummy on the outer ring side
        if {$kind eq "dummy"} {
            set outer_x [expr {$centre_x < $mirror_x ? $cell_x1 : $cell_x2}]
            set row_y [dict get $rows cascode,in]
            set tied [concat [lmap offset [dict get $cell_fingers stripes] {expr {$centre_x + $offset}}] $outer_x]
            foreach via_x $tied {
                draw::via1_column $via_x [expr {$row_y - $half_strap}] [expr {$row_y + $half_strap}]
                dict lappend vias dummy,$instance $via_x
            }
            draw::paint metal2 [expr {[tcl::mathfunc::min {*}$tied] - $via / 2.0 - $metal2_end}] \
                [expr {$row_y - $half_strap}] \
                [expr {[tcl::mathfunc::max {*}$tied] + $via / 2.0 + $metal2_end}] [expr {$row_y + $half_strap}]
            set bottom_y [expr {$cascode_y - $pad_y}]
            set gate_x [expr {$centre_x + [lindex [dict get $cell_fingers gates] 0]}]
            foreach via_x [list $gate_x $outer_x] {
                draw::via1_column $via_x [expr {$bottom_y - $via / 2.0}] [expr {$bottom_y + $via / 2.0}]
            }
            draw::paint metal2 [expr {min($gate_x, $outer_x) - $via / 2.0 - $metal2_end}] \
                [expr {$bottom_y - $half_strap}] \
                [expr {max($gate_x, $outer_x) + $via / 2.0 + $metal2_end}] [expr {$bottom_y + $half_strap}]
            lappend rail_risers [list $gate_x dummy,$instance]
            continue
        }

        # sources and drains
        set source [expr {$kind eq "ref" ? "a" : "b"}]
        set drain  [expr {$kind eq "ref" ? "in" : "out"}]
        set j 0
        foreach offset [dict get $cell_fingers stripes] {
            set stripe_x [expr {$centre_x + $offset}]
            set net [expr {$j % 2 ? $drain : $source}]
            set row_y [dict get $rows cascode,$net]
            draw::via1_column $stripe_x [expr {$row_y - $half_strap}] [expr {$row_y + $half_strap}]
            dict lappend vias cascode,$net $stripe_x
            lappend strap_x $stripe_x
            incr j
        }

        # gates on the top pads
        set vcas_y [expr {$cascode_y + $pad_y}]
        foreach offset [dict get $cell_fingers gates] {
            set gate_x [expr {$centre_x + $offset}]
            draw::via1_column $gate_x [expr {$vcas_y - $via / 2.0}] [expr {$vcas_y + $via / 2.0}]
            lappend vcas_x $gate_x
        }
    }
    set vcas_bar [draw::box \
        [expr {[tcl::mathfunc::min {*}$vcas_x] - $via / 2.0 - $metal2_end}] [expr {$vcas_y - $half_strap}] \
        [expr {[tcl::mathfunc::max {*}$vcas_x] + $via / 2.0 + $metal2_end}] [expr {$vcas_y + $half_strap}]]
    draw::paint metal2 {*}$vcas_bar
    foreach net {in out a b} {
        dict set extent cascode,$net [list [tcl::mathfunc::min {*}$strap_x] [tcl::mathfunc::max {*}$strap_x]]
    }

    # The cascode rings reach the rail on metal through the dummy straps,
    # so the mirror rail strap runs out to the dummy risers.
    set landing_end [expr {[draw::rule via2.size] / 2.0 + [draw::rule via2.met2_enclosure_end] \
        - $via / 2.0 - $metal2_end}]
    lassign [dict get $extent mirror,$rail] rail_x1 rail_x2
    foreach riser $rail_risers {
        set rail_x1 [expr {min($rail_x1, [lindex $riser 0] - $landing_end)}]
        set rail_x2 [expr {max($rail_x2, [lindex $riser 0] + $landing_end)}]
    }
    dict set extent mirror,$rail [list $rail_x1 $rail_x2]

    # strap bars
    set result [dict create]
    dict for {key span} $extent {
        lassign $span x1 x2
        set row_y [dict get $rows $key]
        set bar [draw::box [expr {$x1 - $via / 2.0 - $metal2_end}] [expr {$row_y - $half_strap}] \
            [expr {$x2 + $via / 2.0 + $metal2_end}] [expr {$row_y + $half_strap}]]
        draw::paint metal2 {*}$bar
        dict set result strap,$key $bar
    }

    # ------------------------------------------------------------------
    # risers on metal3 between the rows
    # ------------------------------------------------------------------

    # Each riser sits on a gate or stripe line of the mirror row, clear of
    # every via1 on the straps it lands on, so no via2 is stacked on a via1.
    set candidates {}
    foreach offset [concat [dict get $mirror_fingers gates] [dict get $mirror_fingers stripes]] {
        set candidate [expr {$mirror_x + $offset}]
        if {$candidate - $riser_half > [lindex [dict get $extent cascode,a] 0] - $via / 2.0
            && $candidate + $riser_half < [lindex [dict get $extent cascode,a] 1] + $via / 2.0} {
            lappend candidates $candidate
        }
    }
    set candidates [lsort -real -command [list cascode_mirror_nearest $mirror_x] $candidates]
    set taken {}
    set clearance [expr {$via / 2.0 + $riser_half + $metal2_space}]
    set riser_pitch [expr {2 * $riser_half + $metal3_space}]
    foreach net {a b in} lower [list mirror,a mirror,b mirror,gate] upper [list cascode,a cascode,b cascode,in] {
        set found ""
        foreach candidate $candidates {
            set clear 1
            foreach key [list $lower $upper] {
                foreach via_x [expr {[dict exists $vias $key] ? [dict get $vias $key] : {}}] {
                    if {abs($via_x - $candidate) < $clearance} { set clear 0 }
                }
            }
            foreach other $taken {
                if {abs($other - $candidate) < $riser_pitch} { set clear 0 }
            }
            if {$clear} {
                set found $candidate
                break
            }
        }
        if {$found eq ""} {
            error "cascode_mirror_draw: no clear place for the $net riser"
        }
        lappend taken $found
        set lower_y [expr {$lower eq "mirror,gate" ? $mirror_y - [dict get $mirror_fingers pad_y] : [dict get $rows $lower]}]
        set upper_y [dict get $rows $upper]
        cascode_mirror_landing $found $lower_y $half_strap
        cascode_mirror_landing $found $upper_y $half_strap
        draw::paint metal3 [expr {$found - $riser_half}] [expr {$lower_y - $riser_half}] \
            [expr {$found + $riser_half}] [expr {$upper_y + $riser_half}]
    }

    foreach riser $rail_risers {
        lassign $riser riser_x key
        foreach via_x [concat [dict get $vias mirror,$rail] [dict get $vias $key]] {
            if {abs($via_x - $riser_x) < $clearance} {
                error "cascode_mirror_draw: no clear place for the rail riser at $riser_x"
            }
        }
        foreach other $taken {
            if {abs($other - $riser_x) < $riser_pitch} {
                error "cascode_mirror_draw: the rail riser at $riser_x meets another riser"
            }
        }
        set lower_y [dict get $rows mirror,$rail]
        set upper_y [dict get $rows cascode,in]
        cascode_mirror_landing $riser_x $lower_y $half_strap
        cascode_mirror_landing $riser_x $upper_y $half_strap
        draw::paint metal3 [expr {$riser_x - $riser_half}] [expr {$lower_y - $riser_half}] \
            [expr {$riser_x + $riser_half}] [expr {$upper_y + $riser_half}]
    }

    # ------------------------------------------------------------------
    # terminals
    # ------------------------------------------------------------------

    set metal1_pad [expr {[draw::rule mcon.size] / 2.0 + [draw::rule met1.mcon_enclosure]}]
    set mcon [draw::rule mcon.size]
    set body [draw::box [expr {$ring_x2 - $metal1_pad}] [expr {$ring_y1 + $mcon}] \
        [expr {$ring_x2 + $metal1_pad}] [expr {$mirror_y - $pitch}]]
    set terminals [dict create \
        in   [dict create layer metal2 box [dict get $result strap,cascode,in]] \
        out  [dict create layer metal2 box [dict get $result strap,cascode,out]] \
        vcas [dict create layer metal2 box $vcas_bar] \
        gate [dict create layer metal2 box $gate_bar] \
        $rail [dict create layer metal1 box $body]]

    # extent
    dict set terminals bbox [switch_extent [concat ${name}_m [lmap item $instances {lindex $item 0}]]]
    box values 0 0 0 0
    return $terminals
}

proc cascode_mirror_nearest {centre first second} {
    set difference [expr {abs($first - $centre) - abs($second - $centre)}]
    if {abs($difference) < 1e-6} {
        return [expr {$first < $second ? -1 : 1}]
    }
    return [expr {$difference < 0 ? -1 : 1}]
}
