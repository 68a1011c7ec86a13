# ------------------------------------------------------------------
# rc_core.tcl  RC timing core of the RCDD feedback DAC
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

layout_begin rc_core

proc rc_box {box} {
    return [switch_box {*}$box]
}

proc rc_paint {layer box} {
    switch_paint $layer {*}$box
}

proc rc_centre_x {box} {
    return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
}

# Via1 column at x over y1..y2, with the met1 end margin painted.
proc rc_via1 {x y1 y2} {
    set half [expr {[switch_rule via1.size] / 2.0}]
    set end  [switch_rule via1.met1_enclosure_end]
    switch_paint metal1 [expr {$x - $half}] [expr {$y1 - $end}] [expr {$x + $half}] [expr {$y2 + $end}]
    switch_paint via1   [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Square via of the given type centred on x, y, with both metals around it.
proc rc_via {type lower upper x y size margin} {
    set half [expr {$size / 2.0}]
    set pad  [expr {$half + $margin}]
    switch_paint $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    switch_paint $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    switch_paint $type  [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

set length [dict get $sizing_params switch_l_um]
set via1   [switch_rule via1.size]
set m2_end [switch_rule via1.met2_enclosure_end]

# ------------------------------------------------------------------
# C_d array
# ------------------------------------------------------------------

set cd [mim_array 0 0 \
    -w    [dict get $sizing_params cd_unit_w_um] \
    -l    [dict get $sizing_params cd_unit_l_um] \
    -rows [dict get $sizing_params cd_rows] \
    -cols [dict get $sizing_params cd_cols] \
    -name cd]
set cd_exit  [dict get $cd tops top box]
set cd_frame [lindex [dict get $cd frame] 0]
lassign [dict get $cd bbox] cd_x1 cd_y1 cd_x2 cd_y2

# ------------------------------------------------------------------
# switches
# ------------------------------------------------------------------

# The centre line is set low enough for the widest ring and the three
# clock tracks to clear the array; the clearance is checked below.
set widest 0.0
foreach key {s1d_w_um s1_w_um s2_w_um s3_w_um s4_w_um} {
    set widest [expr {max($widest, [dict get $sizing_params $key])}]
}
set track_height 0.3
set track_pitch  0.7
set centre [expr {$cd_y1 - 2.0 - 3 * $track_pitch - $widest / 2.0 - 1.5}]

set specs [list \
    s1d [list w [dict get $sizing_params s1d_w_um] l $length nf [dict get $sizing_params s1d_fingers]] \
    s1  [list w [dict get $sizing_params s1_w_um]  l $length nf [dict get $sizing_params s1_fingers]] \
    s3  [list w [dict get $sizing_params s3_w_um]  l $length nf 1] \
    s4  [list w [dict get $sizing_params s4_w_um]  l $length nf 1] \
    s2  [list w [dict get $sizing_params s2_w_um]  l $length nf [dict get $sizing_params s2_fingers]]]
set switches [dict keys $specs]

set left [expr {[lindex $cd_exit 0] - 2.0}]
set bank_x1 $left
foreach {name spec} $specs {
    set result [switch_draw $name $left $centre -nmos $spec -align centre]
    foreach terminal {a b gate_n vss} {
        set sw($name.$terminal) [dict get $result $terminal box]
    }
    set sw($name.bbox) [dict get $result bbox]
    set left [expr {[lindex $sw($name.bbox) 2] + 0.3}]
}
set bank_x2 [lindex $sw(s2.bbox) 2]

set bank_y1 {}
set bank_y2 {}
foreach name $switches {
    lassign $sw($name.bbox) - y1 - y2
    if {$bank_y1 eq "" || $y1 < $bank_y1} { set bank_y1 $y1 }
    if {$bank_y2 eq "" || $y2 > $bank_y2} { set bank_y2 $y2 }
}

# ------------------------------------------------------------------
# R_d left of the switches
# ------------------------------------------------------------------

# The row width does not depend on the unit height, so the planner can
# size it before anything is drawn.
set rd_options [dict create \
    w       [dict get $sizing_params rd_unit_w_um] \
    units   [dict get $sizing_params rd_units] \
    dummies 1 \
    connect series \
    space   [switch_rule xhrpoly.space]]
set rd_width [lindex [dict get [resistor_array::plan 0 0 $rd_options 10.0] bbox] 2]
set rd_x [expr {$bank_x1 - 0.5 - $rd_width}]
set rd_y [expr {$bank_y1 - 3.0}]
set rd [resistor_array $rd_x $rd_y \
    -w       [dict get $sizing_params rd_unit_w_um] \
    -l       [dict get $sizing_params rd_unit_l_um] \
    -units   [dict get $sizing_params rd_units] \
    -dummies 1 \
    -name    rd]
set rd_x_end [dict get $rd r1 box]
set rd_y_end [dict get $rd r0 box]
set rd_vss   [dict get $rd substrate_right box]
set rd_bbox  [dict get $rd bbox]

# ------------------------------------------------------------------
# node X
# ------------------------------------------------------------------

# S1D plate: both of its rows are X
lassign $sw(s1d.b) x1 y1 x2 -
set s1d_plate [list $x1 $y1 $x2 [lindex $sw(s1d.a) 3]]
rc_paint metal2 $s1d_plate

# upper row from the dummy across S1 to S3
set x_top [expr {min([lindex $sw(s1d.a) 3], [lindex $sw(s1.a) 3], [lindex $sw(s3.a) 3])}]
set x_band [rc_box [list $x2 [lindex $sw(s1d.a) 1] [lindex $sw(s3.a) 2] $x_top]]
rc_paint metal2 $x_band

# to the top head of R_d
set link_y1 [expr {$centre - 0.3}]
set link_y2 [expr {$centre + 0.3}]
set head_x [rc_centre_x $rd_x_end]
set head_y1 [expr {[lindex $rd_x_end 1] + 0.3}]
set head_y2 [expr {[lindex $rd_x_end 3] - 0.3}]
rc_paint metal2 [list [expr {$head_x - 0.3}] $link_y1 [lindex $s1d_plate 0] $link_y2]
rc_paint metal2 [list [expr {$head_x - 0.3}] [expr {min($link_y1, $head_y1)}] \
    [expr {$head_x + 0.3}] [expr {max($link_y2, $head_y2)}]]
rc_via1 $head_x $head_y1 $head_y2

# to the C_d top plate, down from the array exit on met4 and met3
set via3 0.4
set via2 0.4
set exit_x [rc_centre_x $cd_exit]
set stack_y [expr {$cd_y1 - 1.0}]
rc_paint metal4 [list [lindex $cd_exit 0] [expr {$stack_y - 0.3}] [lindex $cd_exit 2] [lindex $cd_exit 3]]
rc_via via3 metal3 metal4 $exit_x $stack_y $via3 0.06
set plate_x [rc_centre_x $s1d_plate]
rc_paint metal3 [list [expr {$exit_x - 0.25}] $centre [expr {$exit_x + 0.25}] [expr {$stack_y + 0.26}]]
rc_paint metal3 [list [expr {min($exit_x, $plate_x) - 0.25}] [expr {$centre - 0.25}] \
    [expr {max($exit_x, $plate_x) + 0.25}] [expr {$centre + 0.25}]]
rc_via via2 metal2 metal3 $plate_x $centre $via2 0.06

# ------------------------------------------------------------------
# nodes Z and Y
# ------------------------------------------------------------------

set z_band [rc_box [list [lindex $sw(s3.b) 0] \
    [expr {max([lindex $sw(s3.b) 1], [lindex $sw(s4.b) 1])}] [lindex $sw(s4.b) 2] \
    [expr {min([lindex $sw(s3.b) 3], [lindex $sw(s4.b) 3])}]]]
rc_paint metal2 $z_band

# Y leaves S2 downwards on its outer row and runs under the bank to R_d
set y_x [rc_centre_x $sw(s2.b)]
set y_run1 [expr {[lindex $rd_y_end 1] + 0.3}]
set y_run2 [expr {$y_run1 + 0.5}]
rc_paint metal2 [list [expr {$y_x - 0.25}] $y_run1 [expr {$y_x + 0.25}] [lindex $sw(s2.b) 3]]
set y_head [rc_centre_x $rd_y_end]
rc_paint metal2 [list [expr {$y_head - $via1 / 2.0 - $m2_end}] $y_run1 [expr {$y_x + 0.25}] $y_run2]
rc_via1 $y_head $y_run1 $y_run2

# ------------------------------------------------------------------
# VSS
# ------------------------------------------------------------------

# grounded rows of S4 and S2 to their tap strips
foreach {name terminal} {s4 a s2 a} {
    set strap $sw($name.$terminal)
    set xs [rc_centre_x $sw($name.vss)]
    rc_paint metal2 [list [lindex $strap 0] [lindex $strap 1] \
        [expr {$xs + $via1 / 2.0 + $m2_end}] [lindex $strap 3]]
    rc_via1 $xs [lindex $strap 1] [lindex $strap 3]
}

# rail under the bank, from the R_d ring to past S2
set rail [rc_box [list [lindex $rd_vss 0] [expr {$bank_y1 - 0.6}] [expr {$bank_x2 + 1.5}] [expr {$bank_y1 - 0.2}]]]
rc_paint metal1 $rail
foreach name $switches {
    lassign $sw($name.vss) x1 - x2 y2
    rc_paint metal1 [list $x1 [lindex $rail 1] $x2 $y2]
}

# C_d frame down to the rail end on met3
set tie_x [expr {$bank_x2 + 0.9}]
set tie_y [expr {([lindex $rail 1] + [lindex $rail 3]) / 2.0}]
rc_paint metal3 [list [expr {$tie_x - 0.25}] $tie_y [expr {$tie_x + 0.25}] [expr {[lindex $cd_frame 1] + 0.5}]]
rc_via via2 metal2 metal3 $tie_x $tie_y $via2 0.06
rc_via1 $tie_x [expr {$tie_y - 0.13}] [expr {$tie_y + 0.13}]

# ------------------------------------------------------------------
# clock tracks
# ------------------------------------------------------------------

set tracks [dict create]
set index 0
foreach net {CLK1B CLK1 CLK2} {
    set y1 [expr {$bank_y2 + 0.3 + $index * $track_pitch}]
    dict set tracks $net [rc_box [list $bank_x1 $y1 $bank_x2 [expr {$y1 + $track_height}]]]
    rc_paint metal2 [dict get $tracks $net]
    incr index
}
foreach {name net} {s1d CLK1B s1 CLK1 s3 CLK2 s4 CLK1 s2 CLK2} {
    set bar $sw($name.gate_n)
    set track [dict get $tracks $net]
    set xd [rc_centre_x $bar]
    rc_paint metal1 [list [expr {$xd - $via1 / 2.0}] [lindex $bar 1] [expr {$xd + $via1 / 2.0}] [lindex $track 3]]
    rc_via1 $xd [expr {[lindex $track 1] + 0.02}] [expr {[lindex $track 3] - 0.02}]
}
if {[lindex [dict get $tracks CLK2] 3] > $stack_y - 0.5} {
    error "rc_core: clock tracks reach the C_d exit stack"
}

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------

foreach {net layer box} [list \
        X     metal2 $x_band \
        Z     metal2 $z_band \
        VREF1 metal2 $sw(s1.b) \
        CLK1  metal2 [dict get $tracks CLK1] \
        CLK1B metal2 [dict get $tracks CLK1B] \
        CLK2  metal2 [dict get $tracks CLK2] \
        VSS   metal1 $rail] {
    switch_label [dict create layer $layer box $box] $net
}

layout_finish rc_core
