# ------------------------------------------------------------------
# rc_core.tcl  RC timing core of the RCDD feedback DAC
# ------------------------------------------------------------------

source [file join [pwd] layout common.tcl]

layout_begin rc_core

set length     [dict get $sizing_params switch_l_um]
set via1       [draw::rule via1.size]
set metal2_end [draw::rule via1.met2_enclosure_end]

# placement
set track_height  0.3
set track_pitch   0.7
set track_offset  0.3
set switch_gap    0.3
set resistor_gap  0.5
set half_wire     0.25
set half_link     0.3
set head_inset    0.3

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
# clock tracks to clear the array. The clearance is checked at the end.
set widest 0.0
foreach key {s1d_w_um s1_w_um s2_w_um s3_w_um s4_w_um} {
    set widest [expr {max($widest, [dict get $sizing_params $key])}]
}
set centre [expr {$cd_y1 - 2.0 - 3 * $track_pitch - $widest / 2.0 - 1.5}]

set specs [list \
    s1d [list w [dict get $sizing_params s1d_w_um] l $length nf [dict get $sizing_params s1d_fingers]] \
    s1  [list w [dict get $sizing_params s1_w_um]  l $length nf [dict get $sizing_params s1_fingers]] \
    s3  [list w [dict get $sizing_params s3_w_um]  l $length nf 1] \
    s4  [list w [dict get $sizing_params s4_w_um]  l $length nf 1] \
    s2  [list w [dict get $sizing_params s2_w_um]  l $length nf [dict get $sizing_params s2_fingers]]]
set switches [dict keys $specs]

# bank left to right
set left [expr {[lindex $cd_exit 0] - 2.0}]
set bank_x1 $left
foreach {name spec} $specs {
    set result [switch_draw $name $left $centre -nmos $spec -align centre]
    foreach terminal {a b gate_n vss} {
        set bank($name.$terminal) [dict get $result $terminal box]
    }
    set bank($name.bbox) [dict get $result bbox]
    set left [expr {[lindex $bank($name.bbox) 2] + $switch_gap}]
}
set bank_x2 [lindex $bank(s2.bbox) 2]

# bank extent
set bank_y1 {}
set bank_y2 {}
foreach name $switches {
    lassign $bank($name.bbox) - y1 - y2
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
    space   [draw::rule xhrpoly.space]]
set rd_width [lindex [dict get [resistor_array::plan 0 0 $rd_options 10.0] bbox] 2]
set rd_x [expr {$bank_x1 - $resistor_gap - $rd_width}]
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

# S1D plate, both rows
lassign $bank(s1d.b) x1 y1 x2 -
set s1d_plate [list $x1 $y1 $x2 [lindex $bank(s1d.a) 3]]
draw::paint metal2 {*}$s1d_plate

# upper row to S3
set x_top [expr {min([lindex $bank(s1d.a) 3], [lindex $bank(s1.a) 3], [lindex $bank(s3.a) 3])}]
set x_band [draw::box $x2 [lindex $bank(s1d.a) 1] [lindex $bank(s3.a) 2] $x_top]
draw::paint metal2 {*}$x_band

# top head of R_d
set link_y1 [expr {$centre - $half_link}]
set link_y2 [expr {$centre + $half_link}]
set head_x [draw::centre_x $rd_x_end]
set head_y1 [expr {[lindex $rd_x_end 1] + $head_inset}]
set head_y2 [expr {[lindex $rd_x_end 3] - $head_inset}]
draw::paint metal2 [expr {$head_x - $half_link}] $link_y1 [lindex $s1d_plate 0] $link_y2
draw::paint metal2 [expr {$head_x - $half_link}] [expr {min($link_y1, $head_y1)}] \
    [expr {$head_x + $half_link}] [expr {max($link_y2, $head_y2)}]
draw::via1_column $head_x $head_y1 $head_y2

# C_d top plate drop
set exit_x [draw::centre_x $cd_exit]
set stack_y [expr {$cd_y1 - 1.0}]
set stack_pad [expr {[draw::rule via3.square_size] / 2.0 + [draw::rule via3.square_margin]}]
draw::paint metal4 [lindex $cd_exit 0] [expr {$stack_y - 0.3}] [lindex $cd_exit 2] [lindex $cd_exit 3]
draw::square_via via3 metal3 metal4 $exit_x $stack_y
set plate_x [draw::centre_x $s1d_plate]
draw::paint metal3 [expr {$exit_x - $half_wire}] $centre [expr {$exit_x + $half_wire}] \
    [expr {$stack_y + $stack_pad}]
draw::paint metal3 [expr {min($exit_x, $plate_x) - $half_wire}] [expr {$centre - $half_wire}] \
    [expr {max($exit_x, $plate_x) + $half_wire}] [expr {$centre + $half_wire}]
draw::square_via via2 metal2 metal3 $plate_x $centre

# ------------------------------------------------------------------
# nodes Z and Y
# ------------------------------------------------------------------

set z_band [draw::box [lindex $bank(s3.b) 0] \
    [expr {max([lindex $bank(s3.b) 1], [lindex $bank(s4.b) 1])}] [lindex $bank(s4.b) 2] \
    [expr {min([lindex $bank(s3.b) 3], [lindex $bank(s4.b) 3])}]]
draw::paint metal2 {*}$z_band

# Y under the bank to R_d
set y_stub_x [draw::centre_x $bank(s2.b)]
set y_run1 [expr {[lindex $rd_y_end 1] + $head_inset}]
set y_run2 [expr {$y_run1 + 0.5}]
draw::paint metal2 [expr {$y_stub_x - $half_wire}] $y_run1 [expr {$y_stub_x + $half_wire}] \
    [lindex $bank(s2.b) 3]
set y_head [draw::centre_x $rd_y_end]
draw::paint metal2 [expr {$y_head - $via1 / 2.0 - $metal2_end}] $y_run1 \
    [expr {$y_stub_x + $half_wire}] $y_run2
draw::via1_column $y_head $y_run1 $y_run2

# ------------------------------------------------------------------
# VSS
# ------------------------------------------------------------------

# grounded rows of S4 and S2
foreach {name terminal} {s4 a s2 a} {
    set strap $bank($name.$terminal)
    set tap_x [draw::centre_x $bank($name.vss)]
    draw::paint metal2 [lindex $strap 0] [lindex $strap 1] \
        [expr {$tap_x + $via1 / 2.0 + $metal2_end}] [lindex $strap 3]
    draw::via1_column $tap_x [lindex $strap 1] [lindex $strap 3]
}

# rail under the bank
set rail [draw::box [lindex $rd_vss 0] [expr {$bank_y1 - 0.6}] [expr {$bank_x2 + 1.5}] \
    [expr {$bank_y1 - 0.2}]]
draw::paint metal1 {*}$rail
foreach name $switches {
    lassign $bank($name.vss) x1 - x2 y2
    draw::paint metal1 $x1 [lindex $rail 1] $x2 $y2
}

# C_d frame to the rail end
set tie_x [expr {$bank_x2 + 0.9}]
set tie_y [expr {([lindex $rail 1] + [lindex $rail 3]) / 2.0}]
draw::paint metal3 [expr {$tie_x - $half_wire}] $tie_y [expr {$tie_x + $half_wire}] \
    [expr {[lindex $cd_frame 1] + 0.5}]
draw::square_via via2 metal2 metal3 $tie_x $tie_y
draw::via1_column $tie_x [expr {$tie_y - $via1 / 2.0}] [expr {$tie_y + $via1 / 2.0}]

# ------------------------------------------------------------------
# C_z array below the bank
# ------------------------------------------------------------------

# The array is planned at the origin first, so that its top exit can be
# set under the Z band before anything is drawn.
set cz_options [list \
    -w    [dict get $sizing_params cz_unit_w_um] \
    -l    [dict get $sizing_params cz_unit_l_um] \
    -rows [dict get $sizing_params cz_rows] \
    -cols [dict get $sizing_params cz_cols] \
    -exit top \
    -name cz]
set cz_plan [mim_array::preview 0 0 {*}$cz_options]
set cz_plan_exit [dict get $cz_plan tops top box]
lassign [dict get $cz_plan bbox] - - - cz_height
set z_x [draw::centre_x $z_band]
set cz_x [draw::snap [expr {$z_x - [draw::centre_x $cz_plan_exit]}]]
set cz_top [expr {min([lindex $rd_bbox 1], [lindex $rail 1]) - 2.0}]
set cz_y [draw::snap [expr {$cz_top - $cz_height}]]
set cz [mim_array $cz_x $cz_y {*}$cz_options]
set cz_exit  [dict get $cz tops top box]
set cz_frame [lindex [dict get $cz frame] 1]

# top plate up to the Z band
set cz_stack_y [expr {[lindex $cz_exit 3] + 1.0}]
draw::paint metal4 [lindex $cz_exit 0] [lindex $cz_exit 1] [lindex $cz_exit 2] [expr {$cz_stack_y + 0.3}]
draw::square_via via3 metal3 metal4 $z_x $cz_stack_y
set z_y [expr {([lindex $z_band 1] + [lindex $z_band 3]) / 2.0}]
draw::paint metal3 [expr {$z_x - $half_wire}] $cz_stack_y [expr {$z_x + $half_wire}] $z_y
draw::square_via via2 metal2 metal3 $z_x $z_y

# bottom plate to the rail under S1
set cz_tie_x [draw::centre_x $bank(s1.bbox)]
draw::paint metal3 [expr {$cz_tie_x - $half_wire}] [expr {[lindex $cz_frame 3] - 0.5}] \
    [expr {$cz_tie_x + $half_wire}] $tie_y
draw::square_via via2 metal2 metal3 $cz_tie_x $tie_y
draw::via1_column $cz_tie_x [expr {$tie_y - $via1 / 2.0}] [expr {$tie_y + $via1 / 2.0}]

# ------------------------------------------------------------------
# clock tracks
# ------------------------------------------------------------------

set tracks [dict create]
set index 0
foreach net {CLK1B CLK1 CLK2} {
    set y1 [expr {$bank_y2 + $track_offset + $index * $track_pitch}]
    dict set tracks $net [draw::box $bank_x1 $y1 $bank_x2 [expr {$y1 + $track_height}]]
    draw::paint metal2 {*}[dict get $tracks $net]
    incr index
}

# gate drops
set track_inset [expr {($track_height - $via1) / 2.0}]
foreach {name net} {s1d CLK1B s1 CLK1 s3 CLK2 s4 CLK1 s2 CLK2} {
    set bar $bank($name.gate_n)
    set track [dict get $tracks $net]
    set gate_x [draw::centre_x $bar]
    draw::paint metal1 [expr {$gate_x - $via1 / 2.0}] [lindex $bar 1] \
        [expr {$gate_x + $via1 / 2.0}] [lindex $track 3]
    draw::via1_column $gate_x [expr {[lindex $track 1] + $track_inset}] \
        [expr {[lindex $track 3] - $track_inset}]
}

# clearance check
if {[lindex [dict get $tracks CLK2] 3] > $stack_y - 0.5} {
    error "rc_core: clock tracks reach the C_d exit stack"
}

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------

foreach {net layer box} [list \
        X     metal2 $x_band \
        Z     metal2 $z_band \
        VREF1 metal2 $bank(s1.b) \
        CLK1  metal2 [dict get $tracks CLK1] \
        CLK1B metal2 [dict get $tracks CLK1B] \
        CLK2  metal2 [dict get $tracks CLK2] \
        VSS   metal1 $rail] {
    draw::port [dict create layer $layer box $box] $net
}

layout_finish rc_core
