# ------------------------------------------------------------------
# zcd.tcl  zero-crossing detector with offset storage
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

layout_begin zcd

# ------------------------------------------------------------------
# placement table
# ------------------------------------------------------------------

# rows and channel
set device_gap     0.48
set block_gap      1.0
set channel_tracks 12
set track_pitch    0.7
set track_width    0.40
set channel_margin 0.6
set top_row_height 12.0
set rail_height    0.2
set rail_strap     0.6
set nmos_height    7.3
set ring_clearance 1.0

# MiM rows
set mim_gap        2.4
set mim_over_gap   1.0
set mim_axis_gap   1.6
set ct_size        1.85
set trim_gap       2.0
set trim_lift      1.5

# pins
set pin_width      0.28
set pin_pitch      0.42
set drop_width     0.40
set drop_pitch     0.70
set gate_offset    0.44
set pair_gate_run  0.5
set pair_drop      1.0

# NMOS row, left to right: name w l nf gate stripes gate-side
set bottom_row {
    o2n   0.84 0.15 1 VCB   {VSS VC}         left
    o1n   0.42 0.15 1 Q     {VSS VCB}        left
    lqn2  0.84 0.15 1 MM    {VSS lqm1}       left
    lqn1  0.84 0.15 1 A1    {lqm1 Q}         left
    lmn3  1.26 0.15 1 c1b   {VSS lmm2}       left
    lmn2  1.26 0.15 1 B1    {lmm2 lmm1}      left
    lmn1  1.26 0.15 1 Q     {lmm1 MM}        left
    lan3  1.26 0.15 1 B1    {VSS lam2}       left
    lan2  1.26 0.15 1 c1b   {lam2 lam1}      left
    lan1  1.26 0.15 1 SA    {lam1 A1}        left
    sa2n  0.42 0.15 1 SAM   {VSS SA}         left
    sa1n  0.42 0.15 1 SAI   {VSS SAM}        left
    azan  0.84 0.15 1 s4    {SAM SAI}        left
    azbn  0.84 0.15 1 s4    {SBI SBM}        right
    sb1n  0.42 0.15 1 SBI   {SBM VSS}        right
    sb2n  0.42 0.15 1 SBM   {SB VSS}         right
    lbn1  1.26 0.15 1 SB    {B1 lbm1}        right
    lbn2  1.26 0.15 1 ARM   {lbm1 lbm2}      right
    lbn3  1.26 0.15 1 c1b   {lbm2 VSS}       right
    d4na  0.42 0.15 1 d3    {ARM VSS}        right
    d4nb  0.42 0.15 1 d1    {ARM VSS}        right
    d3n   0.42 1.0  1 d2    {d3 VSS}         right
    d2n   0.42 1.0  1 d1    {d2 VSS}         right
    d1n   0.42 0.15 1 CLK2  {d1 VSS}         right
    i8n   1.26 0.15 1 CLK1  {c1b VSS}        left
    i1n   1.26 0.15 1 STORE {s1 VSS}         left
    i2n   1.26 0.15 1 s1    {s2 VSS}         left
    i3n   1.26 0.15 1 s2    {s3 VSS}         left
    i4n   1.26 0.15 1 s3    {s4 VSS}         left
    n7na  0.84 0.15 1 s4    {s7 VSS}         left
    n7nb  0.84 0.15 1 STORE {VSS s7}         left
    sr0   0.84 0.15 1 s4    {VSS RP}         left
    sr2   0.84 0.15 1 s7    {RP VREF2}       right
    feed  VSS
    mb    2.0  0.5  2 NB    {VSS NB VSS}     left
    t2    2.0  0.5  3 NB    {VSS t2 VSS t2}  left
    m2b   2.0  0.15 1 o1n   {o2p t2}         left
    m2a   2.0  0.15 1 o1p   {t2 o2n}         right
    t1    2.0  0.5  5 NB    {VSS t1 VSS t1 VSS t1} left
    pair
    t3    2.0  0.5  3 NB    {t3 VSS t3 VSS}  right
    m3a   2.0  0.15 1 o2p   {t3 o3n}         left
    m3b   2.0  0.15 1 o2n   {o3p t3}         right
}

# PMOS and load row, left to right, each load centred over the named cells
set top_row {
    o2p   1.68 0.15 1 VCB   {VDD VC}         left
    o1p   0.84 0.15 1 Q     {VDD VCB}        left
    lqp2  0.84 0.15 1 MM    {VDD Q}          left
    lqp1  0.84 0.15 1 A1    {Q VDD}          left
    lmp3  0.84 0.15 1 c1b   {VDD MM}         left
    lmp2  0.84 0.15 1 B1    {MM VDD}         left
    lmp1  0.84 0.15 1 Q     {VDD MM}         left
    lap3  0.84 0.15 1 B1    {VDD A1}         left
    lap2  0.84 0.15 1 c1b   {A1 VDD}         left
    lap1  0.84 0.15 1 SA    {VDD A1}         left
    sa2p  0.84 0.15 1 SAM   {VDD SA}         left
    sa1p  0.84 0.15 1 SAI   {VDD SAM}        left
    azap  0.84 0.15 1 s3    {SAM SAI}        left
    azbp  0.84 0.15 1 s3    {SBI SBM}        right
    sb1p  0.84 0.15 1 SBI   {SBM VDD}        right
    sb2p  0.84 0.15 1 SBM   {SB VDD}         right
    lbp1  0.84 0.15 1 SB    {B1 VDD}         right
    lbp2  0.84 0.15 1 ARM   {B1 VDD}         right
    lbp3  0.84 0.15 1 c1b   {B1 VDD}         right
    d4pa  0.84 0.15 1 d3    {nar VDD}        right
    d4pb  0.84 0.15 1 d1    {ARM nar}        right
    d3p   0.42 1.0  1 d2    {d3 VDD}         right
    d2p   0.42 1.0  1 d1    {d2 VDD}         right
    d1p   0.84 0.15 1 CLK2  {d1 VDD}         right
    i8p   2.52 0.15 1 CLK1  {c1b VDD}        left
    i1p   2.52 0.15 1 STORE {s1 VDD}         left
    i2p   2.52 0.15 1 s1    {s2 VDD}         left
    i3p   2.52 0.15 1 s2    {s3 VDD}         left
    i4p   2.52 0.15 1 s3    {s4 VDD}         left
    n7pa  3.36 0.15 1 s4    {VDD n7m}        left
    n7pb  3.36 0.15 1 STORE {n7m s7}         left
    sgp   0.84 0.15 1 s1    {IBIAS GP}       left
    sge   2.0  0.15 1 s1    {GP GN}          both
    sgn   0.84 0.15 1 s1    {GN IBIAS}       right
    load  r2  0.69 5.2  {o2p o2n}   {m2b m2a}
    load  r1  0.69 3.45 {o1n o1p}   {pair}
    load  r3  0.69 5.2  {o3n o3p}   {m3a m3b}
    load  rb  0.35 3.25 {IBIAS NB}  {}
}

# MiM arrays above the PMOS row: name size top bottom centre-cells side,
# where a free array is set right of the array it names
set top_mims [list \
    cp  8.0      GP  Z   {pair}      left \
    cr  8.0      GN  RP  {pair}      right \
    ct  $ct_size GP  VSS cr          free]

# MiM arrays below the NMOS row, same columns
set bottom_mims {
    cca 4.5  SAI   o3p {azan azbn} left
    ccb 4.5  SBI   o3n {azan azbn} right
    cb  10.0 IBIAS VSS {mb t2}     centre
    cn  10.0 NB    VSS {t1}        centre
}

# symmetric nets that share a track
set track_pairs {
    {SAI SBI} {SAM SBM} {SA SB} {GP GN} {o1n o1p} {o2n o2p} {o3n o3p}
}

# ports on the channel tracks
set track_ports {VREF2 CLK1 CLK2 STORE IBIAS VC}

# nets below the NMOS row, in lanes from the row down
set lane_nets  {o3n o3p}
set lane_first 0.9

# Analog tracks keep one track clear of any switching track beside them.
set quiet_nets {GP GN RP o1p o1n o2p o2n o3p o3n SAI SBI}
set loud_nets {
    s1 s2 s3 s4 s7 STORE CLK1 CLK2 c1b d1 d2 d3 ARM A1 B1 MM Q VCB VC SA SB
    lam1 lam2 lbm1 lbm2 lmm1 lmm2 lqm1 n7m nar
}

# ------------------------------------------------------------------
# rule values
# ------------------------------------------------------------------

set via2       [draw::rule via2.size]
set via2_end   [draw::rule via2.met2_enclosure_end]
set via3       [draw::rule via3.size]

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------

set pins {}
set cells [dict create]

proc snap_up {value} {
    set grid [draw::rule grid]
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

# pin of a net: a met2 riser (from a via1, or from met2 already there)
# or a met4 drop (from a via3 already there), toward the channel
proc add_pin {net x y side layer} {
    global pins
    lappend pins [dict create net $net x $x y $y side $side layer $layer]
}

# one transistor of the kit generator in its own tap ring
proc mos_cell {name kind w l nf gate stripes side x row_y} {
    global gate_offset
    set instance mos_$name
    set options [expr {$kind eq "nfet" ? {topc 1 botc 0 viagb 100} : {topc 0 botc 1 viagt 100}}]
    box values [format %.3fum $x] [format %.3fum $row_y] [format %.3fum $x] [format %.3fum $row_y]
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $instance \
        w $w l $l nf $nf guard 1 {*}$options
    set placed [switch_measure $instance]
    lassign [dict get $placed ring] ring_x1 ring_y1 ring_x2 ring_y2
    if {$kind eq "nfet"} {
        set shift_y [expr {$row_y - $ring_y2}]
    } else {
        set shift_y [expr {$row_y - $ring_y1}]
    }
    switch_shift $instance [expr {$x - $ring_x1}] $shift_y
    set placed [switch_measure $instance]
    lassign [dict get $placed ring] ring_x1 ring_y1 ring_x2 ring_y2
    set cx [dict get $placed centre_x]
    set cy [dict get $placed centre_y]

    # The generator centres the ring, not the diffusion, so the diffusion
    # sits half the poly contact stem off the ring centre.
    set fingers [switch_fingers $kind $w $l $nf]
    set stem [snap_up [expr {([draw::rule mosgen.${kind}_gate_to_polycont] + 0.035) / 2.0}]]
    if {$kind eq "nfet"} {
        set diff_y [expr {$cy - $stem}]
        set pad_y [expr {$diff_y + [dict get $fingers pad_y]}]
        set rail VSS
        set side_y [expr {$ring_y1 + 0.115}]
        set pin_side bottom
    } else {
        set diff_y [expr {$cy + $stem}]
        set pad_y [expr {$diff_y - [dict get $fingers pad_y]}]
        set rail VDD
        set side_y [expr {$ring_y2 - 0.115}]
        set pin_side top
    }

    # stripes to the ring or to the channel
    set offsets [dict get $fingers stripes]
    if {[llength $offsets] != [llength $stripes]} {
        error "zcd: $name has [llength $offsets] stripes, the table gives [llength $stripes]"
    }
    foreach offset $offsets net $stripes {
        set stripe_x [expr {$cx + $offset}]
        if {$net eq $rail} {
            draw::paint metal1 [expr {$stripe_x - 0.115}] [expr {min($diff_y, $side_y)}] \
                [expr {$stripe_x + 0.115}] [expr {max($diff_y, $side_y)}]
        } else {
            via1_pad_vertical $stripe_x $diff_y
            add_pin $net $stripe_x $diff_y $pin_side metal2
        }
    }

    # Gate bar and its pin beside the outer stripe. A gate between two
    # sensitive stripes gets a pin on each side, so that each stripe
    # riser runs beside one gate riser.
    set gates [lmap offset [dict get $fingers gates] {expr {$cx + $offset}}]
    set bar_x1 [expr {[lindex $gates 0] - 0.145}]
    set bar_x2 [expr {[lindex $gates end] + 0.145}]
    set gate_pins {}
    if {$side in {left both}} {
        set pin_x [expr {$cx + [lindex $offsets 0] - $gate_offset}]
        set bar_x1 [expr {$pin_x - 0.16}]
        lappend gate_pins $pin_x
    }
    if {$side in {right both}} {
        set pin_x [expr {$cx + [lindex $offsets end] + $gate_offset}]
        set bar_x2 [expr {$pin_x + 0.16}]
        lappend gate_pins $pin_x
    }
    draw::paint metal1 $bar_x1 [expr {$pad_y - 0.13}] $bar_x2 [expr {$pad_y + 0.13}]
    foreach pin_x $gate_pins {
        draw::paint via1 [expr {$pin_x - 0.13}] [expr {$pad_y - 0.13}] [expr {$pin_x + 0.13}] [expr {$pad_y + 0.13}]
        add_pin $gate $pin_x $pad_y $pin_side metal2
    }

    return [dict create ring [list $ring_x1 $ring_y1 $ring_x2 $ring_y2] \
        bbox [dict get $placed bbox] centre $cx]
}

# via1 on a stripe, with the metal1 pad along the stripe
proc via1_pad_vertical {x y} {
    draw::paint metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw::paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# height of one xhigh_po unit with its heads, from a probe device
proc resistor_height {w l} {
    set model [resistor_array::model $w]
    box values 0 0 0 0
    magic::gencell sky130::$model zcd_probe w $w l $l guard 0
    select cell zcd_probe
    set saved [units]
    units microns
    lassign [box values] - y1 - y2
    units {*}$saved
    delete
    return [draw::snap [expr {$y2 - $y1}]]
}

# ------------------------------------------------------------------
# NMOS row
# ------------------------------------------------------------------

set row_y 0.0
set x 0.0
set bottom_cells {}
set entries $bottom_row
while {[llength $entries]} {
    set name [lindex $entries 0]
    if {$name eq "feed"} {
        set net [lindex $entries 1]
        set entries [lrange $entries 2 end]
        set feed_x [expr {$x + 0.3}]
        draw::paint metal1 [expr {$feed_x - 0.16}] [expr {$row_y - 0.13}] \
            [expr {$feed_x + 0.16}] [expr {$row_y + 0.13}]
        draw::paint via1 [expr {$feed_x - 0.13}] [expr {$row_y - 0.13}] \
            [expr {$feed_x + 0.13}] [expr {$row_y + 0.13}]
        add_pin $net $feed_x $row_y bottom metal2
        dict set cells feed [dict create centre $feed_x bbox [list $x $row_y [expr {$x + 0.6}] $row_y]]
        set x [expr {$x + 0.6 + $device_gap}]
        continue
    }
    if {$name eq "pair"} {
        set entries [lrange $entries 1 end]

        # first stage pair
        set x [expr {$x + $block_gap}]
        set pair [cc_pair_draw m1 $x [expr {$row_y + 0.115 + 0.6}] \
            -type nfet -w 2.0 -l 0.25 -fingers 4 -body rail]
        lassign [dict get $pair bbox] pair_x1 pair_y1 pair_x2 pair_y2
        set pair_cx [expr {($pair_x1 + $pair_x2) / 2.0}]

        # gates at both ends, mirrored about the pair centre
        set ga [dict get $pair ga box]
        set gb [dict get $pair gb box]
        set ga_x [expr {[lindex $ga 0] - $pair_gate_run}]
        set gb_x [expr {[lindex $gb 2] + $pair_gate_run}]
        draw::paint metal2 [expr {$ga_x - $pin_width / 2.0}] [lindex $ga 1] [lindex $ga 0] [lindex $ga 3]
        draw::paint metal2 [lindex $gb 2] [lindex $gb 1] [expr {$gb_x + $pin_width / 2.0}] [lindex $gb 3]
        add_pin GP $ga_x [draw::centre_y $ga] bottom metal2-run
        add_pin GN $gb_x [draw::centre_y $gb] bottom metal2-run

        # drains and source on metal4
        set da_y [draw::centre_y [dict get $pair da box]]
        set db_y [draw::centre_y [dict get $pair db box]]
        set source_y [expr {$da_y + [draw::rule met3.width] + 0.03 + [draw::rule met3.space]}]
        foreach {net drop_x drop_y} [list \
                o1n [expr {$pair_cx - $pair_drop}] $da_y \
                t1  $pair_cx                       $source_y \
                o1p [expr {$pair_cx + $pair_drop}] $db_y] {
            draw::paint via3 [expr {$drop_x - $via3 / 2.0}] [expr {$drop_y - $via3 / 2.0}] \
                [expr {$drop_x + $via3 / 2.0}] [expr {$drop_y + $via3 / 2.0}]
            add_pin $net $drop_x $drop_y bottom metal4
        }

        # body down to the rail
        set body [dict get $pair body box]
        draw::paint metal1 [lindex $body 0] [expr {$row_y}] [lindex $body 2] [lindex $body 3]

        dict set cells pair [dict create centre $pair_cx bbox [dict get $pair bbox]]
        lappend bottom_cells pair
        set x [expr {$pair_x2 + $block_gap}]
        continue
    }
    lassign $entries name w l nf gate stripes side
    set entries [lrange $entries 7 end]
    set cell [mos_cell $name nfet $w $l $nf $gate $stripes $side $x [expr {$row_y + $nmos_height}]]
    dict set cells $name $cell

    # The NMOS hangs from the top of the row to keep its risers short, so
    # its ring is strapped down to the VSS rail.
    lassign [dict get $cell ring] - ring_y1
    if {$ring_y1 < $row_y} {
        error "zcd: $name reaches below the VSS rail, raise nmos_height"
    }
    set strap_x [dict get $cell centre]
    draw::paint metal1 [expr {$strap_x - $rail_strap / 2.0}] $row_y \
        [expr {$strap_x + $rail_strap / 2.0}] [expr {$ring_y1 + 0.23}]
    lappend bottom_cells $name
    set x [expr {[lindex [dict get $cell ring] 2] + $device_gap}]
}
set bottom_x2 [expr {$x - $device_gap}]

# VSS rail along the ring bottoms
set vss_rail [draw::box -0.3 [expr {$row_y - 0.12}] [expr {$bottom_x2 + 0.3}] [expr {$row_y + 0.12}]]
draw::paint metal1 {*}$vss_rail

# channel above the tallest cell
set bottom_top $row_y
foreach name $bottom_cells {
    set bottom_top [expr {max($bottom_top, [lindex [dict get $cells $name bbox] 3])}]
}
set channel_y1 [expr {$bottom_top + $channel_margin}]
set channel_y2 [expr {$channel_y1 + $channel_tracks * $track_pitch}]
set top_y [expr {$channel_y2 + $channel_margin + $top_row_height}]
set pmos_y [expr {$channel_y2 + $channel_margin}]

# ------------------------------------------------------------------
# PMOS and load row
# ------------------------------------------------------------------

set x 0.0
set top_cells {}
set entries $top_row
while {[llength $entries]} {
    set name [lindex $entries 0]
    if {$name eq "load"} {
        lassign $entries - name w l nets over
        set entries [lrange $entries 6 end]

        # ring width from the plan, height from a probe unit
        set height [resistor_height $w $l]
        set options [dict create w $w units 2 dummies 1 connect series space [draw::rule xhrpoly.space]]
        set plan [resistor_array::plan 0 0 $options $height]
        lassign [dict get $plan bbox] - - width total
        set load_x [expr {$x + $block_gap}]
        if {[llength $over]} {
            set centres [lmap cell $over {dict get $cells $cell centre}]
            set axis [expr {([lindex $centres 0] + [lindex $centres end]) / 2.0}]
            set aligned [draw::snap [expr {$axis - $width / 2.0}]]
            if {$aligned < $load_x} {
                error "zcd: load $name centred at $axis overlaps the cell on its left"
            }
            set load_x $aligned
        }
        set load_y [expr {$top_y - $rail_height - 0.6 - $total}]
        set load [resistor_array $load_x $load_y -w $w -l $l -units 2 -dummies 1 -name $name]
        set plan [resistor_array::plan $load_x $load_y $options $height]

        # heads to the channel, substrate strip to VSS
        foreach terminal {r0 r1} net $nets {
            set head [dict get $load $terminal box]
            set head_x [draw::centre_x $head]
            set head_y [expr {[lindex $head 1] + 0.3}]
            via1_pad_vertical $head_x $head_y
            add_pin $net $head_x $head_y top metal2
        }
        set strip [dict get $load substrate box]
        set strip_x [draw::centre_x $strip]
        set strip_y [expr {[lindex $strip 1] + 0.16}]
        via1_pad_vertical $strip_x $strip_y
        add_pin VSS $strip_x $strip_y top metal2

        # The units are strapped head to head at the top, so the strap is
        # the middle node and goes up to its rail or stays open.
        set first [lindex [dict get $plan devices] 1]
        lassign $first - unit_x unit_y
        set strap_x [expr {$unit_x + $w / 2.0}]
        set strap_top [expr {$unit_y + $height - [draw::rule resgen.head_outer]}]
        if {$name ne "rb"} {
            draw::paint metal1 [expr {$strap_x - 0.15}] [expr {$strap_top - 0.5}] \
                [expr {$strap_x + 0.15}] [expr {$top_y}]
        }

        set bbox [dict get $load bbox]
        dict set cells $name [dict create centre [draw::centre_x $bbox] bbox $bbox]
        lappend top_cells $name
        set x [expr {[lindex $bbox 2] + $block_gap}]
        continue
    }
    lassign $entries name w l nf gate stripes side
    set entries [lrange $entries 7 end]
    set cell [mos_cell $name pfet $w $l $nf $gate $stripes $side $x $pmos_y]
    dict set cells $name $cell

    # The PMOS sits on the channel to keep its risers short, so its ring
    # is strapped up to the VDD rail.
    lassign [dict get $cell ring] ring_x1 - ring_x2 ring_y2
    set strap_x [dict get $cell centre]
    draw::paint metal1 [expr {$strap_x - $rail_strap / 2.0}] [expr {$ring_y2 - 0.23}] \
        [expr {$strap_x + $rail_strap / 2.0}] $top_y
    lappend top_cells $name
    set x [expr {[lindex [dict get $cell ring] 2] + $device_gap}]
}
set top_x2 [expr {$x - $device_gap}]

# VDD rail along the ring tops
set vdd_rail [draw::box -0.3 [expr {$top_y - 0.24}] [expr {max($top_x2, $bottom_x2) + 0.3}] $top_y]
draw::paint metal1 {*}$vdd_rail

foreach name $top_cells {
    set low [lindex [dict get $cells $name bbox] 1]
    if {$low < $channel_y2 + 0.3} {
        error "zcd: top cell $name reaches down to $low, into the channel at $channel_y2"
    }
}

# ------------------------------------------------------------------
# MiM arrays
# ------------------------------------------------------------------

# The kit generator draws no MiM under 2 um, so the trim unit is drawn
# here as one capm square on its own met3 plate, with no dummies.
proc trim_cap {x y size} {
    set enclosure [draw::rule capm.met3_enclosure]
    set via3 [draw::rule via3.size]
    set plate_x1 $x
    set plate_y1 $y
    set cx [expr {$x + $enclosure + $size / 2.0}]
    set cy [expr {$y + $enclosure + $size / 2.0}]
    set half [expr {$size / 2.0}]
    set tie_x [expr {$cx + $half + 1.2}]
    set plate_x2 [expr {$tie_x + $via3 / 2.0 + [draw::rule via3.met3_enclosure_end] + 0.1}]
    set plate_y2 [expr {$cy + $half + $enclosure}]
    draw::paint metal3 $plate_x1 $plate_y1 $plate_x2 $plate_y2
    draw::paint mimcap [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    draw::paint mimcapcontact [expr {$cx - $via3 / 2.0}] [expr {$cy - $via3 / 2.0}] \
        [expr {$cx + $via3 / 2.0}] [expr {$cy + $via3 / 2.0}]
    draw::paint metal4 [expr {$cx - 0.25}] [expr {$cy - 0.25}] [expr {$cx + 0.25}] [expr {$cy + 0.25}]
    draw::paint via3 [expr {$tie_x - $via3 / 2.0}] [expr {$cy - $via3 / 2.0}] \
        [expr {$tie_x + $via3 / 2.0}] [expr {$cy + $via3 / 2.0}]
    return [dict create top_x $cx top_y $cy bottom_x $tie_x bottom_y $cy \
        bbox [draw::box $plate_x1 $plate_y1 $plate_x2 $plate_y2]]
}

# The upper arrays sit above the PMOS row, so that no switching riser
# runs under an input capacitor.
set pmos_top $pmos_y
foreach name $top_cells {
    if {[dict exists $cells $name ring]} {
        set pmos_top [expr {max($pmos_top, [lindex [dict get $cells $name ring] 3])}]
    }
}
set mim_y [expr {$pmos_top + $mim_over_gap}]
set mim_cells [dict create]
set free_x 0.0
foreach {name size top bottom over side} $top_mims {
    set plan [mim_array::preview 0 0 -w $size -l $size -name $name]
    lassign [dict get $plan bbox] - - width height
    set exit_x [draw::centre_x [dict get $plan tops top box]]
    if {$side eq "free"} {
        set mim_x [draw::snap [expr {[lindex [dict get $mim_cells $over bbox] 2] + $trim_gap}]]
        set trim [trim_cap $mim_x [expr {$mim_y + $trim_lift}] $size]
        add_pin $top [dict get $trim top_x] [dict get $trim top_y] top metal4
        add_pin $bottom [dict get $trim bottom_x] [dict get $trim bottom_y] top metal4
        continue
    } else {
        set centres [lmap cell $over {dict get $cells $cell centre}]
        set axis [expr {([lindex $centres 0] + [lindex $centres end]) / 2.0}]
        # The two arrays of a pair are the same, so they are set with
        # their exits mirrored about the axis.
        set reach [expr {($width + $mim_axis_gap) / 2.0}]
        if {$side eq "left"} {
            set mim_x [draw::snap [expr {$axis - $reach - $exit_x}]]
        } else {
            set mim_x [draw::snap [expr {$axis + $reach - $exit_x}]]
        }
    }
    if {$mim_x < $free_x} {
        error "zcd: MiM $name at $mim_x overlaps the array on its left"
    }
    set mim [mim_array $mim_x $mim_y -w $size -l $size -name $name]
    set exit_box [dict get $mim tops top box]
    add_pin $top [draw::centre_x $exit_box] [lindex $exit_box 3] top metal4-exit
    dict set mim_cells $name $mim
    if {$bottom ne "Z"} {
        set corner_x [expr {$mim_x + 0.5}]
        set corner_y [expr {$mim_y + 0.5}]
        draw::paint via3 [expr {$corner_x - $via3 / 2.0}] [expr {$corner_y - $via3 / 2.0}] \
            [expr {$corner_x + $via3 / 2.0}] [expr {$corner_y + $via3 / 2.0}]
        add_pin $bottom $corner_x $corner_y top metal4
    }
    set free_x [lindex [dict get $mim bbox] 2]
}

set mim_low [expr {-$mim_gap}]
set free_x -1e9
set lane_ends [dict create]
foreach {name size top bottom over side} $bottom_mims {
    set plan [mim_array::preview 0 0 -w $size -l $size -exit top -name $name]
    lassign [dict get $plan bbox] - - width height
    set exit_x [draw::centre_x [dict get $plan tops top box]]
    set centres [lmap cell $over {dict get $cells $cell centre}]
    set axis [expr {([lindex $centres 0] + [lindex $centres end]) / 2.0}]
    set reach [expr {($width + $mim_axis_gap) / 2.0}]
    switch $side {
        left    { set mim_x [draw::snap [expr {$axis - $reach - $exit_x}]] }
        right   { set mim_x [draw::snap [expr {$axis + $reach - $exit_x}]] }
        default { set mim_x [draw::snap [expr {$axis - $exit_x}]] }
    }
    if {$mim_x < $free_x + $block_gap} {
        set mim_x [expr {$free_x + $block_gap}]
    }
    set mim [mim_array $mim_x [expr {$mim_low - $height}] -w $size -l $size -exit top -name $name]
    set exit_box [dict get $mim tops top box]
    add_pin $top [draw::centre_x $exit_box] [lindex $exit_box 1] bottom metal4-exit
    lassign [lindex [dict get $mim frame] 1] - frame_y1 - frame_y2
    set corner_x [expr {$mim_x + 0.5}]
    set corner_y [expr {($frame_y1 + $frame_y2) / 2.0}]
    draw::paint via3 [expr {$corner_x - $via3 / 2.0}] [expr {$corner_y - $via3 / 2.0}] \
        [expr {$corner_x + $via3 / 2.0}] [expr {$corner_y + $via3 / 2.0}]
    set lane [lsearch -exact $lane_nets $bottom]
    if {$lane >= 0} {
        set lane_y [expr {-$lane_first - $lane * $track_pitch}]
        draw::paint metal4 [expr {$corner_x - $drop_width / 2.0}] [expr {$corner_y - $drop_width / 2.0}] \
            [expr {$corner_x + $drop_width / 2.0}] [expr {$lane_y + $drop_width / 2.0}]
        draw::paint via3 [expr {$corner_x - $via3 / 2.0}] [expr {$lane_y - $via3 / 2.0}] \
            [expr {$corner_x + $via3 / 2.0}] [expr {$lane_y + $via3 / 2.0}]
        dict set lane_ends $bottom $corner_x
    } else {
        add_pin $bottom $corner_x $corner_y bottom metal4
    }
    dict set mim_cells $name $mim
    set free_x [lindex [dict get $mim bbox] 2]
}

# ------------------------------------------------------------------
# lanes below the NMOS row
# ------------------------------------------------------------------

# Each lane rises to the channel past the right end of the row, the
# lower lane outermost, so no lane crosses a drop of the other.
set lane 0
foreach net $lane_nets {
    set lane_y [expr {-$lane_first - $lane * $track_pitch}]
    set rise_x [expr {$bottom_x2 + 1.0 + $lane * $drop_pitch}]
    set end_x [dict get $lane_ends $net]
    draw::paint metal3 [expr {$end_x - $track_width / 2.0}] [expr {$lane_y - $track_width / 2.0}] \
        [expr {$rise_x + $track_width / 2.0}] [expr {$lane_y + $track_width / 2.0}]
    draw::paint via3 [expr {$rise_x - $via3 / 2.0}] [expr {$lane_y - $via3 / 2.0}] \
        [expr {$rise_x + $via3 / 2.0}] [expr {$lane_y + $via3 / 2.0}]
    add_pin $net $rise_x $lane_y bottom metal4
    incr lane
}

# ------------------------------------------------------------------
# channel tracks
# ------------------------------------------------------------------

# Nets with pins in the channel, and the span of each
set spans [dict create]
foreach pin $pins {
    set net [dict get $pin net]
    set x [dict get $pin x]
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}
dict for {net span} $spans {
    lassign $span low high
    if {$high - $low < 1.0} {
        set middle [expr {($low + $high) / 2.0}]
        set low [expr {$middle - 0.5}]
        set high [expr {$middle + 0.5}]
    }
    dict set spans $net [list [expr {$low - 0.2}] [expr {$high + 0.2}]]
}

# A riser from the top and one from the bottom that overlap in x must
# meet their tracks in order, the top one above.
proc layer_of {pin} {
    return [expr {[string match metal4* [dict get $pin layer]] ? "metal4" : "metal2"}]
}
set above [dict create]
foreach upper $pins {
    if {[dict get $upper side] ne "top"} { continue }
    foreach lower $pins {
        if {[dict get $lower side] ne "bottom"} { continue }
        set layer [layer_of $upper]
        if {$layer ne [layer_of $lower]} { continue }
        set pitch [expr {$layer eq "metal4" ? $drop_pitch : $pin_pitch}]
        if {abs([dict get $upper x] - [dict get $lower x]) >= $pitch - 1e-6} { continue }
        set top_net [dict get $upper net]
        set bottom_net [dict get $lower net]
        if {$top_net eq $bottom_net} { continue }
        dict lappend above $bottom_net $top_net
    }
}

# Two risers from one side must not overlap at all.
foreach first $pins {
    foreach second $pins {
        if {[dict get $first side] ne [dict get $second side]} { continue }
        if {[dict get $first net] eq [dict get $second net]} { continue }
        set layer [layer_of $first]
        if {$layer ne [layer_of $second]} { continue }
        set pitch [expr {$layer eq "metal4" ? $drop_pitch : $pin_pitch}]
        if {abs([dict get $first x] - [dict get $second x]) < $pitch - 1e-6} {
            error "zcd: risers of [dict get $first net] and [dict get $second net] overlap at x [dict get $first x]"
        }
    }
}

# constrained left edge, tracks filled from the top
set partner [dict create]
foreach pair $track_pairs {
    lassign $pair first second
    if {[dict exists $spans $first] && [dict exists $spans $second]} {
        dict set partner $first $second
        dict set partner $second $first
    }
}
set beside [dict create]
foreach net $quiet_nets {
    dict set beside $net $loud_nets
}
foreach net $loud_nets {
    dict set beside $net $quiet_nets
}
set waiting [lsort [dict keys $spans]]
set track_of [dict create]
set urgent {}
set track 0
while {[llength $waiting]} {
    if {$track >= $channel_tracks} {
        error "zcd: the channel needs more than $channel_tracks tracks, [llength $waiting] nets left ($waiting)"
    }
    set ready {}
    foreach net $waiting {
        set blocked 0
        if {[dict exists $above $net]} {
            foreach upper [dict get $above $net] {
                if {$upper in $waiting} { set blocked 1 }
            }
        }
        if {!$blocked} { lappend ready $net }
    }
    if {![llength $ready]} {
        error "zcd: the risers of nets $waiting block each other"
    }
    set ready [lsort -command {apply {{a b} {
        upvar #0 spans spans
        expr {[lindex [dict get $spans $a] 0] < [lindex [dict get $spans $b] 0] ? -1 : 1}
    }}} $ready]

    # The second half of a pair that overlaps itself goes on the next track.
    foreach net $urgent {
        if {$net in $ready} {
            set ready [linsert [lsearch -all -inline -not -exact $ready $net] 0 $net]
        }
    }
    set urgent {}
    set used {}
    foreach net $ready {
        if {[dict exists $track_of $net]} { continue }
        set group [list $net]
        if {[dict exists $partner $net]} {
            set other [dict get $partner $net]
            lassign [dict get $spans $net] low high
            lassign [dict get $spans $other] other_low other_high
            set apart [expr {$low > $other_high || $high < $other_low}]
            if {[dict exists $track_of $other] || !$apart} {
                set group [list $net]
            } elseif {$other in $ready} {
                lappend group $other
            } else {
                continue
            }
        }
        set fits 1
        foreach member $group {
            lassign [dict get $spans $member] low high
            foreach span $used {
                lassign $span used_low used_high
                if {$low < $used_high + [draw::rule met3.space] && $high > $used_low - [draw::rule met3.space]} {
                    set fits 0
                }
            }
            if {[dict exists $beside $member]} {
                set clash [dict get $beside $member]
            } else {
                set clash {}
            }
            foreach {other other_track} $track_of {
                if {$other ni $clash || $other_track != $track - 1} { continue }
                lassign [dict get $spans $other] other_low other_high
                if {$low < $other_high + $track_pitch && $high > $other_low - $track_pitch} {
                    set fits 0
                }
            }
        }
        if {!$fits} { continue }
        foreach member $group {
            dict set track_of $member $track
            lappend used [dict get $spans $member]
        }
        if {[llength $group] == 1 && [dict exists $partner $net]
                && ![dict exists $track_of [dict get $partner $net]]} {
            lappend urgent [dict get $partner $net]
        }
    }
    if {![llength $used]} {
        # nothing fitted, so the leftmost waiting net takes the track alone
        set net [lindex $ready 0]
        dict set track_of $net $track
    }
    set waiting [lmap net $waiting {expr {[dict exists $track_of $net] ? [continue] : $net}}]
    incr track
}

puts "zcd: $track of $channel_tracks channel tracks used"

proc track_y {track} {
    global channel_y2 track_pitch
    return [expr {$channel_y2 - $track_pitch / 2.0 - $track * $track_pitch}]
}

set track_boxes [dict create]
dict for {net track} $track_of {
    lassign [dict get $spans $net] low high
    set y [track_y $track]
    set box [draw::box $low [expr {$y - $track_width / 2.0}] $high [expr {$y + $track_width / 2.0}]]
    draw::paint metal3 {*}$box
    dict set track_boxes $net $box
}

# Risers of one net that come closer than the pitch share one via.
set landed [dict create]
proc landing {net layer x} {
    global landed pin_pitch drop_pitch
    set pitch [expr {$layer eq "metal4" ? $drop_pitch : $pin_pitch}]
    if {[dict exists $landed $net,$layer]} {
        foreach other [dict get $landed $net,$layer] {
            if {abs($other - $x) < $pitch - 1e-6} {
                return $other
            }
        }
    }
    dict lappend landed $net,$layer $x
    return {}
}

# risers and drops
foreach pin $pins {
    set net [dict get $pin net]
    set x [dict get $pin x]
    set y [dict get $pin y]
    set track [track_y [dict get $track_of $net]]
    set layer [dict get $pin layer]
    set up [expr {[dict get $pin side] eq "bottom"}]
    if {[string match metal2* $layer]} {
        set start [expr {$layer eq "metal2" ? ($up ? $y - 0.16 : $y + 0.16) : $y}]
        set end [expr {$up ? $track + $via2 / 2.0 + $via2_end : $track - $via2 / 2.0 - $via2_end}]
        draw::paint metal2 [expr {$x - $pin_width / 2.0}] [expr {min($start, $end)}] \
            [expr {$x + $pin_width / 2.0}] [expr {max($start, $end)}]
        set other [landing $net metal2 $x]
        if {$other ne ""} {
            draw::paint metal2 [expr {min($x, $other) - $pin_width / 2.0}] [expr {$track - $via2 / 2.0 - $via2_end}] \
                [expr {max($x, $other) + $pin_width / 2.0}] [expr {$track + $via2 / 2.0 + $via2_end}]
            continue
        }
        draw::paint via2 [expr {$x - $via2 / 2.0}] [expr {$track - $via2 / 2.0}] \
            [expr {$x + $via2 / 2.0}] [expr {$track + $via2 / 2.0}]
    } else {
        set start [expr {$layer eq "metal4" ? ($up ? $y - $drop_width / 2.0 : $y + $drop_width / 2.0) : $y}]
        set end [expr {$up ? $track + $drop_width / 2.0 : $track - $drop_width / 2.0}]
        draw::paint metal4 [expr {$x - $drop_width / 2.0}] [expr {min($start, $end)}] \
            [expr {$x + $drop_width / 2.0}] [expr {max($start, $end)}]
        set other [landing $net metal4 $x]
        if {$other ne ""} {
            draw::paint metal4 [expr {min($x, $other) - $drop_width / 2.0}] [expr {$track - $drop_width / 2.0}] \
                [expr {max($x, $other) + $drop_width / 2.0}] [expr {$track + $drop_width / 2.0}]
            continue
        }
        draw::paint via3 [expr {$x - $via3 / 2.0}] [expr {$track - $via3 / 2.0}] \
            [expr {$x + $via3 / 2.0}] [expr {$track + $via3 / 2.0}]
    }
}

# ------------------------------------------------------------------
# guard ring
# ------------------------------------------------------------------

select top cell
set saved [units]
units microns
lassign [box values] core_x1 core_y1 core_x2 core_y2
units {*}$saved
set ring [guard_ring_draw [expr {$core_x1 - $ring_clearance}] [expr {$core_y1 - $ring_clearance}] \
    [expr {$core_x2 + $ring_clearance}] [expr {$core_y2 + $ring_clearance}] -type p]

# VSS rail down to the ring
set ring_bottom [dict get $ring bottom box]
draw::paint metal1 -0.3 [lindex $ring_bottom 1] 0.0 [lindex $vss_rail 3]

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------

set z_frame [dict get [dict get $mim_cells cp] bottom box]
draw::port [dict create layer metal3 box $z_frame] Z
foreach net $track_ports {
    draw::port [dict create layer metal3 box [dict get $track_boxes $net]] $net
}
draw::port [dict create layer metal1 box $vdd_rail] VDD
draw::port [dict create layer metal1 box $vss_rail] VSS

layout_finish zcd
