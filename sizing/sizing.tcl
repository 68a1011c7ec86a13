#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# sizing.tcl  operating point of the RCDD feedback DAC
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# design inputs
# ------------------------------------------------------------------

set inputs [dict create \
    fs_hz                 100e6 \
    alpha                 0.2 \
    beta                  0.7 \
    vref1_v               0.4 \
    vref2_v               0.2 \
    vrefp_v               0.8 \
    vcm_v                 0.5 \
    vrefn_v               0.2 \
    cd_unit_w_um          5.42 \
    cd_unit_l_um          5.42 \
    cd_units              16 \
    cd_rows               4 \
    cd_cols               4 \
    rd_unit_w_um          1.41 \
    rd_units              1 \
    rf_units              4 \
    ci_units              16 \
    s1_w_um               3.5 \
    s1_fingers            4 \
    s1d_w_um              1.25 \
    s1d_fingers           4 \
    s2_w_um               4 \
    s2_fingers            10 \
    s3_w_um               1 \
    s4_w_um               1 \
    switch_l_um           0.15 \
    zcd_ibias_ua          10 \
    zcd_total_ua          150 \
    zcd_pair_w_um         4 \
    zcd_pair_l_um         0.18 \
    zcd_pair_l_max_um     0.35 \
    zcd_vov_v             0.1 \
    zcd_tail_v            0.5 \
    zcd_probe_source_v    1.1 \
    zcd_probe_drain_v     0.5 \
    start_latency_tt_ns   0.20 \
    start_latency_ss_ns   0.25 \
    start_latency_ff_ns   0.10 \
    alpha_min             0.15 \
    beta_max              0.85 \
    grid_um               0.005 \
    model_dir             [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
                              sky130A libs.tech combined] \
]

# ------------------------------------------------------------------
# conditions: three locked corners and four crossings
# ------------------------------------------------------------------

#   name         fet  res   cap   temp_c  vdd_v
set conditions {
    tt           tt   nom   nom    27     1.80
    ss           ss   high  high   85     1.62
    ff           ff   low   low   -40     1.98
    ss_cold      ss   high  high  -40     1.62
    ff_hot       ff   low   low    85     1.62
    ss_fastpass  ss   low   low    85     1.62
    ff_slowpass  ff   high  high  -40     1.98
}

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------

proc fail {message} {
    puts stderr "sizing: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh sizing/sizing.tcl --out DIR \[--inputs FILE\]"
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------
# command line and input overrides
# ------------------------------------------------------------------

set out_dir ""
set inputs_file ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set option [lindex $argv $i]
    switch -- $option {
        --out    { set out_dir     [lindex $argv [incr i]] }
        --inputs { set inputs_file [lindex $argv [incr i]] }
        default  { usage }
    }
}
if {$out_dir eq ""} {
    usage
}

if {$inputs_file ne ""} {
    if {![file isfile $inputs_file]} {
        fail "inputs file $inputs_file does not exist"
    }
    set text ""
    foreach line [split [read_text $inputs_file] "\n"] {
        if {![regexp {^\s*#} $line]} {
            append text $line "\n"
        }
    }
    if {[catch {dict size $text}]} {
        fail "inputs file $inputs_file is not a Tcl dict of key value pairs"
    }
    dict for {key value} $text {
        if {![dict exists $inputs $key]} {
            fail "inputs file $inputs_file sets unknown key $key"
        }
        dict set inputs $key $value
    }
}

# ------------------------------------------------------------------
# input limits
# ------------------------------------------------------------------

dict for {key value} $inputs {
    if {$key eq "model_dir"} {
        continue
    }
    if {![string is double -strict $value]} {
        fail "input $key is not a number: $value"
    }
}

set positive_keys {
    fs_hz vref1_v vref2_v vrefp_v vcm_v vrefn_v
    cd_unit_w_um cd_unit_l_um cd_units cd_rows cd_cols
    rd_unit_w_um rd_units rf_units ci_units
    s1_w_um s1_fingers s1d_w_um s1d_fingers s2_w_um s2_fingers s3_w_um s4_w_um switch_l_um
    zcd_ibias_ua zcd_total_ua zcd_pair_w_um zcd_pair_l_um zcd_vov_v zcd_tail_v
    zcd_probe_source_v start_latency_tt_ns start_latency_ss_ns start_latency_ff_ns grid_um
}
foreach key $positive_keys {
    if {[dict get $inputs $key] <= 0} {
        fail "input $key must be positive, got [dict get $inputs $key]"
    }
}

set count_keys {cd_units cd_rows cd_cols rd_units rf_units ci_units s1_fingers s1d_fingers s2_fingers}
foreach key $count_keys {
    if {![string is wide -strict [dict get $inputs $key]]} {
        fail "input $key must be a whole count, got [dict get $inputs $key]"
    }
}

dict with inputs {}

if {$alpha <= 0} {
    fail "input alpha must be above 0, got $alpha"
}
if {$beta <= $alpha} {
    fail "input beta ($beta) must be above alpha ($alpha)"
}
if {$beta >= 1} {
    fail "input beta must be below 1, got $beta"
}
if {$vref1_v / double($vref2_v) <= 1} {
    fail "input vref1_v / vref2_v must be above 1, got $vref1_v / $vref2_v"
}
if {!($vrefp_v > $vcm_v && $vcm_v > $vrefn_v)} {
    fail "inputs vrefp_v > vcm_v > vrefn_v must hold, got $vrefp_v $vcm_v $vrefn_v"
}
if {abs(($vrefp_v - $vcm_v) - ($vcm_v - $vrefn_v)) > 1e-3} {
    fail "inputs vrefp_v and vrefn_v must sit symmetric about vcm_v within 1 mV"
}
if {$cd_rows * $cd_cols != $cd_units} {
    fail "inputs cd_rows x cd_cols ($cd_rows x $cd_cols) must equal cd_units ($cd_units)"
}
if {$zcd_pair_l_um > $zcd_pair_l_max_um + 1e-9} {
    fail "input zcd_pair_l_um must be at most $zcd_pair_l_max_um, got $zcd_pair_l_um"
}
if {$zcd_probe_drain_v >= $zcd_probe_source_v} {
    fail "input zcd_probe_drain_v must be below zcd_probe_source_v"
}

# ------------------------------------------------------------------
# kit model expressions
# ------------------------------------------------------------------

if {![file isdirectory $model_dir]} {
    fail "model folder $model_dir does not exist"
}
set continuous [file join $model_dir continuous]

# Join SPICE continuation lines and drop comment lines
proc spice_lines {path} {
    set lines {}
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Corner parameter a+corner_factor*b with corner_factor 1, Monte Carlo terms dropped
proc corner_param {path name} {
    foreach line [spice_lines $path] {
        if {[regexp "^\\s*\\.param\\s+$name\\s*=\\s*\\{(\[^\}\]*)\\}" $line -> body]} {
            set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
            if {![regexp "^\\s*($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*($number)\\s*$" $body -> base step]} {
                fail "parameter $name in $path has an unexpected form: $body"
            }
            return [expr {$base + $step}]
        }
    }
    fail "parameter $name not found in $path"
}

proc subckt_text {path name} {
    set inside 0
    set block {}
    foreach line [spice_lines $path] {
        if {[regexp "^\\s*\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend block $line
            if {[regexp {^\s*\.ends} $line]} {
                return [join $block "\n"]
            }
        }
    }
    fail "subcircuit $name not found in $path"
}

proc kit_expression {text name where} {
    if {![regexp "(?:^|\\s)$name\\s*=\\s*\\{(\[^\{\}\]*)\\}" $text -> body]} {
        fail "expression $name not found in $where"
    }
    return [string trim $body]
}

proc model_value {text model key where} {
    if {![regexp -line "^\\s*\\.model\\s+$model\\s+r\\s+(.*)$" $text -> fields]} {
        fail "model $model not found in $where"
    }
    if {![regexp "(?:^|\\s)$key\\s*=\\s*(\\{\[^\}\]*\\}|\\S+)" $fields -> value]} {
        fail "$key of model $model not found in $where"
    }
    return [string trim $value "{}"]
}

# Evaluate a SPICE expression with names taken from a dict
proc evaluate {expression values} {
    set tokens [regexp -all -inline {[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?|[A-Za-z_][A-Za-z0-9_]*|\*\*|\S} $expression]
    set result ""
    for {set i 0} {$i < [llength $tokens]} {incr i} {
        set token [lindex $tokens $i]
        if {[regexp {^[A-Za-z_]} $token] && [lindex $tokens [expr {$i + 1}]] ne "("} {
            if {![dict exists $values $token]} {
                fail "kit expression {$expression} uses $token, which the sizing script does not know"
            }
            append result "([dict get $values $token])"
        } else {
            append result $token
        }
    }
    if {[catch {expr $result} value]} {
        fail "kit expression {$expression} cannot be evaluated: $value"
    }
    return $value
}

set resistor_file  [file join $continuous models_resistors.spice]
set capacitor_file [file join $continuous models_capacitors.spice]
set resistor_text  [subckt_text $resistor_file sky130_fd_pr__res_xhigh_po]
set capacitor_text [subckt_text $capacitor_file sky130_fd_pr__cap_mim_m3_1]

set expression_leff   [kit_expression $resistor_text leff   $resistor_file]
set expression_weff   [kit_expression $resistor_text weff   $resistor_file]
set expression_rhead0 [kit_expression $resistor_text rhead0 $resistor_file]
set expression_rbody0 [kit_expression $resistor_text rbody0 $resistor_file]
set expression_wc     [kit_expression $capacitor_text wc    $capacitor_file]
set expression_lc     [kit_expression $capacitor_text lc    $capacitor_file]

# The script scales rhead0 by sw_poly_head_res and counts the head resistors, so stop if the kit changes that shape
if {![regexp {^rhead0\s*\*\s*sw_poly_head_res\s*\*} [kit_expression $resistor_text rhead $resistor_file]]} {
    fail "rhead in $resistor_file is no longer rhead0*sw_poly_head_res*(...)"
}
if {![regexp {^rbody0\s*\*\s*\(\s*1\s*\+} [kit_expression $resistor_text rbody $resistor_file]]} {
    fail "rbody in $resistor_file is no longer rbody0*(1+...)"
}
if {![regexp {^sw_cap_mim_ca\s*\*\s*wc\s*\*\s*lc\s*\*} [kit_expression $capacitor_text carea $capacitor_file]]} {
    fail "carea in $capacitor_file is no longer sw_cap_mim_ca*wc*lc*(...)"
}
set head_count [regexp -all -line {^\s*\S+\s+\S+\s+\S+\s+reshead\s+r\s*=\s*\{rhead\}} $resistor_text]
if {$head_count != 2} {
    fail "expected two reshead resistors in $resistor_file, found $head_count"
}

set body_tc1_expression [model_value $resistor_text resbody tc1  $resistor_file]
set body_tc2            [model_value $resistor_text resbody tc2  $resistor_file]
set body_tnom           [model_value $resistor_text resbody tnom $resistor_file]
set head_tc1            [model_value $resistor_text reshead tc1  $resistor_file]
set head_tc2            [model_value $resistor_text reshead tc2  $resistor_file]
set head_tnom           [model_value $resistor_text reshead tnom $resistor_file]

set rd_model [format "sky130_fd_pr__res_xhigh_po_%s" [string map {. p} [format %.2f $rd_unit_w_um]]]
set rescap_file [file join $model_dir rescap sky130_fd_pr__model__res.model.spice]
if {![regexp "\\.subckt\\s+$rd_model\\s" [read_text $rescap_file]]} {
    fail "input rd_unit_w_um $rd_unit_w_um has no $rd_model in $rescap_file"
}

# Corner switches per parameter file
proc corner_switches {fet res cap} {
    global continuous
    set values [dict create]
    dict set values sw_polycd \
        [corner_param [file join $continuous parameters_fet_$fet.spice] sw_polycd]
    foreach name {sw_sky130_fd_pr__res_xhigh_po_rs sw_poly_head_res} {
        dict set values $name [corner_param [file join $continuous parameters_res_$res.spice] $name]
    }
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        dict set values $name [corner_param [file join $continuous parameters_cap_$cap.spice] $name]
    }
    return $values
}

# Note that weff adds sw_polycd (metres) to a width in microns, so the fet corner
# moves R_d by under 1e-6. The kit expression is used exactly as written.
proc resistor_ohm {switches w_um l_um temp_c} {
    global expression_leff expression_weff expression_rhead0 expression_rbody0
    global body_tc1_expression body_tc2 body_tnom head_tc1 head_tc2 head_tnom head_count

    set values [dict merge $switches [dict create w $w_um l $l_um]]
    dict set values leff [evaluate $expression_leff $values]
    dict set values weff [evaluate $expression_weff $values]
    set rhead [expr {[evaluate $expression_rhead0 $values] * [dict get $values sw_poly_head_res]}]
    set rbody [evaluate $expression_rbody0 $values]

    set tc1 [evaluate $body_tc1_expression $values]
    set dt_body [expr {$temp_c - $body_tnom}]
    set dt_head [expr {$temp_c - $head_tnom}]
    set body_factor [expr {1 + $tc1 * $dt_body + $body_tc2 * $dt_body ** 2}]
    set head_factor [expr {1 + $head_tc1 * $dt_head + $head_tc2 * $dt_head ** 2}]
    return [expr {$head_count * $rhead * $head_factor + $rbody * $body_factor}]
}

proc capacitor_ff {switches w_um l_um} {
    global expression_wc expression_lc
    set values [dict merge $switches [dict create w $w_um l $l_um]]
    set wc [evaluate $expression_wc $values]
    set lc [evaluate $expression_lc $values]
    return [expr {[dict get $switches sw_cap_mim_ca] * $wc * $lc * 1e15}]
}

# ------------------------------------------------------------------
# operating point at the reference condition
# ------------------------------------------------------------------

set reference       [corner_switches tt nom nom]
set reference_temp  $body_tnom

set ts_ns           [expr {1e9 / $fs_hz}]
set td_ns           [expr {($beta - $alpha) * $ts_ns}]
set log_ratio       [expr {log($vref1_v / double($vref2_v))}]
set rdcd_target_ns  [expr {$td_ns / $log_ratio}]

set cd_unit_ff      [capacitor_ff $reference $cd_unit_w_um $cd_unit_l_um]
set cd_ff           [expr {$cd_units * $cd_unit_ff}]
set rd_target_ohm   [expr {$rdcd_target_ns * 1e6 / $cd_ff / $rd_units}]

# Solve L by bisection on the kit expression itself, so a change of its form needs no edit here
set low_um  [expr {$grid_um}]
set high_um 1000.0
if {[resistor_ohm $reference $rd_unit_w_um $high_um $reference_temp] < $rd_target_ohm} {
    fail "no rd unit length up to $high_um um reaches $rd_target_ohm ohm"
}
if {[resistor_ohm $reference $rd_unit_w_um $low_um $reference_temp] > $rd_target_ohm} {
    fail "rd target $rd_target_ohm ohm is below the shortest unit, lower rd_units or raise cd"
}
for {set step 0} {$step < 200} {incr step} {
    set middle_um [expr {($low_um + $high_um) / 2.0}]
    if {[resistor_ohm $reference $rd_unit_w_um $middle_um $reference_temp] < $rd_target_ohm} {
        set low_um $middle_um
    } else {
        set high_um $middle_um
    }
}
set rd_unit_l_um    [expr {round($low_um / $grid_um) * $grid_um}]
set rd_unit_l_um    [format %.3f $rd_unit_l_um]
set rd_unit_ohm     [resistor_ohm $reference $rd_unit_w_um $rd_unit_l_um $reference_temp]
set rd_ohm          [expr {$rd_units * $rd_unit_ohm}]
set rdcd_ns         [expr {$rd_ohm * $cd_ff * 1e-6}]
set td_drawn_ns     [expr {$rdcd_ns * $log_ratio}]
set slope_mv_per_ns [expr {$vref2_v * 1e3 / $rdcd_ns}]

set rf_ohm          [expr {$rf_units * $rd_unit_ohm}]
set vref3_v         [expr {$vrefp_v - $vcm_v}]
set ifb_ua          [expr {$vref3_v / $rf_ohm * 1e6}]
set q_fc            [expr {$ifb_ua * $td_drawn_ns}]
set ci_ff           [expr {$ci_units * $cd_unit_ff}]
set vint_mv         [expr {$vref3_v * $rdcd_ns * $log_ratio / ($rf_ohm * $ci_ff * 1e-6) * 1e3}]

# ------------------------------------------------------------------
# alpha delay chain
# ------------------------------------------------------------------

set alpha_delay_ns  [expr {$alpha * $ts_ns - $start_latency_tt_ns}]
if {$alpha_delay_ns <= 0} {
    fail "alpha x Ts is shorter than start_latency_tt_ns ($start_latency_tt_ns ns)"
}
set stage_ns        [expr {$rd_unit_ohm * $cd_unit_ff * 1e-6 * log(2)}]
set delay_stages    [expr {max(1, round($alpha_delay_ns / $stage_ns))}]

# ------------------------------------------------------------------
# corner factors and budget
# ------------------------------------------------------------------

set cd_reference_ff $cd_unit_ff
set budget [dict create]
foreach {name fet res cap temp_c vdd_v} $conditions {
    set switches [corner_switches $fet $res $cap]
    set cf_rd   [expr {[resistor_ohm $switches $rd_unit_w_um $rd_unit_l_um $temp_c] / $rd_unit_ohm}]
    set cf_cd   [expr {[capacitor_ff $switches $cd_unit_w_um $cd_unit_l_um] / $cd_reference_ff}]
    set cf_rdcd [expr {$cf_rd * $cf_cd}]

    set latency         [set start_latency_${fet}_ns]
    set delay_corner    [expr {$alpha_delay_ns * $cf_rdcd}]
    set alpha_start     [expr {($delay_corner + $latency) / $ts_ns}]
    set td_corner       [expr {$td_drawn_ns * $cf_rdcd}]
    set end_latency_max [expr {$beta_max * $ts_ns - $delay_corner - $td_corner}]

    dict set budget $name [dict create fet $fet res $res cap $cap temp_c $temp_c vdd_v $vdd_v \
        cf_rd $cf_rd cf_cd $cf_cd cf_rdcd $cf_rdcd latency_ns $latency delay_ns $delay_corner \
        alpha_start $alpha_start td_ns $td_corner end_latency_max_ns $end_latency_max]
}

# ------------------------------------------------------------------
# ZCD input pair threshold from ngspice
# ------------------------------------------------------------------

if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH, the ZCD headroom check cannot run"
}
set library_file [file join $model_dir sky130.lib.spice]
if {![file readable $library_file]} {
    fail "cannot read $library_file"
}

set temp_root [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set run_dir [file join $temp_root sizing_vth_[pid]_[clock clicks]]
file mkdir $run_dir
set env(OMP_NUM_THREADS) 1

# One deck per fet corner, at most two ngspice runs at once
proc vth_deck {fet temps} {
    global run_dir library_file vref2_v zcd_probe_source_v zcd_probe_drain_v zcd_pair_w_um zcd_pair_l_um
    set deck [file join $run_dir vth_$fet.cir]
    set channel [open $deck w]
    puts $channel "* pfet_01v8 threshold of the ZCD input pair, $fet"
    puts $channel ".lib $library_file $fet"
    puts $channel ".option num_threads=1"
    puts $channel "vs s 0 $zcd_probe_source_v"
    puts $channel "vg g 0 $vref2_v"
    puts $channel "vd d 0 $zcd_probe_drain_v"
    puts $channel "xm1 d g s s sky130_fd_pr__pfet_01v8 w=$zcd_pair_w_um l=$zcd_pair_l_um"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    foreach temp_c $temps {
        puts $channel "option temp=$temp_c"
        puts $channel "op"
        puts $channel "let vth = @m.xm1.msky130_fd_pr__pfet_01v8\[vth\]"
        puts $channel "echo \"vth_result $temp_c \$&vth\""
    }
    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return $deck
}

set fet_temps [dict create]
foreach {name fet res cap temp_c vdd_v} $conditions {
    if {![dict exists $fet_temps $fet] || $temp_c ni [dict get $fet_temps $fet]} {
        dict lappend fet_temps $fet $temp_c
    }
}

set vth [dict create]
set fets [dict keys $fet_temps]
for {set first 0} {$first < [llength $fets]} {incr first 2} {
    set running {}
    foreach fet [lrange $fets $first [expr {$first + 1}]] {
        set deck [vth_deck $fet [dict get $fet_temps $fet]]
        lappend running $fet [open "|ngspice -b $deck 2>@1" r]
    }
    foreach {fet channel} $running {
        set log [read $channel]
        set channel_failed [catch {close $channel} message]
        set log_file [file join $run_dir vth_$fet.log]
        set log_channel [open $log_file w]
        puts -nonewline $log_channel $log
        close $log_channel
        if {$channel_failed} {
            fail "ngspice threshold run at $fet failed ($message), see $log_file"
        }
        foreach temp_c [dict get $fet_temps $fet] {
            if {![regexp -line "^vth_result $temp_c (\\S+)" $log -> value] || ![string is double -strict $value]} {
                fail "ngspice threshold run at $fet gave no vth at $temp_c C, see $log_file"
            }
            dict set vth $fet,$temp_c [expr {abs($value)}]
        }
    }
}
file delete -force $run_dir

set headroom_pass 1
dict for {name entry} $budget {
    set threshold [dict get $vth [dict get $entry fet],[dict get $entry temp_c]]
    set needed [expr {$vref2_v + $threshold + $zcd_vov_v + $zcd_tail_v}]
    set margin [expr {[dict get $entry vdd_v] - $needed}]
    dict set budget $name vth_v $threshold
    dict set budget $name source_v [expr {$vref2_v + $threshold + $zcd_vov_v}]
    dict set budget $name headroom_v $margin
    if {$margin < 0} {
        set headroom_pass 0
    }
}

# ------------------------------------------------------------------
# parameter set
# ------------------------------------------------------------------

set params [dict create \
    fs_hz            [format %.10g $fs_hz] \
    ts_ns            [format %.6f $ts_ns] \
    alpha            $alpha \
    beta             $beta \
    td_ns            [format %.6f $td_ns] \
    vref1_v          $vref1_v \
    vref2_v          $vref2_v \
    rdcd_target_ns   [format %.6f $rdcd_target_ns] \
    rdcd_ns          [format %.6f $rdcd_ns] \
    slope_mv_per_ns  [format %.4f $slope_mv_per_ns] \
    cd_unit_w_um     $cd_unit_w_um \
    cd_unit_l_um     $cd_unit_l_um \
    cd_unit_ff       [format %.4f $cd_unit_ff] \
    cd_units         $cd_units \
    cd_rows          $cd_rows \
    cd_cols          $cd_cols \
    cd_ff            [format %.4f $cd_ff] \
    rd_model         $rd_model \
    rd_unit_w_um     $rd_unit_w_um \
    rd_unit_l_um     $rd_unit_l_um \
    rd_unit_ohm      [format %.3f $rd_unit_ohm] \
    rd_units         $rd_units \
    rd_ohm           [format %.3f $rd_ohm] \
    rf_units         $rf_units \
    rf_ohm           [format %.3f $rf_ohm] \
    vrefp_v          $vrefp_v \
    vcm_v            $vcm_v \
    vrefn_v          $vrefn_v \
    vref3_v          [format %.6g $vref3_v] \
    ifb_ua           [format %.5f $ifb_ua] \
    q_fc             [format %.4f $q_fc] \
    ci_units         $ci_units \
    ci_ff            [format %.4f $ci_ff] \
    vint_mv          [format %.4f $vint_mv] \
    zcd_ibias_ua     $zcd_ibias_ua \
    zcd_total_ua     $zcd_total_ua \
    alpha_delay_ns   [format %.4f $alpha_delay_ns] \
    delay_stages     $delay_stages \
    delay_stage_ns   [format %.4f $stage_ns] \
    s1_w_um          $s1_w_um \
    s1_fingers       $s1_fingers \
    s1d_w_um         $s1d_w_um \
    s1d_fingers      $s1d_fingers \
    s2_w_um          $s2_w_um \
    s2_fingers       $s2_fingers \
    s3_w_um          $s3_w_um \
    s4_w_um          $s4_w_um \
    switch_l_um      $switch_l_um \
    zcd_pair_w_um    $zcd_pair_w_um \
    zcd_pair_l_um    $zcd_pair_l_um \
]
dict for {name entry} $budget {
    dict set params cf_${name}_rd                 [format %.5f [dict get $entry cf_rd]]
    dict set params cf_${name}_cd                 [format %.5f [dict get $entry cf_cd]]
    dict set params cf_${name}_rdcd               [format %.5f [dict get $entry cf_rdcd]]
    dict set params alpha_start_${name}           [format %.4f [dict get $entry alpha_start]]
    dict set params end_latency_max_${name}_ns    [format %.4f [dict get $entry end_latency_max_ns]]
    dict set params zcd_vth_${name}_v             [format %.4f [dict get $entry vth_v]]
    dict set params zcd_headroom_${name}_v        [format %.4f [dict get $entry headroom_v]]
}
dict set params zcd_headroom_pass $headroom_pass

# ------------------------------------------------------------------
# output files
# ------------------------------------------------------------------

file mkdir $out_dir
set banner "Generated by sizing/sizing.tcl from the sky130A model files. Do not edit."
set width [tcl::mathfunc::max {*}[lmap key [dict keys $params] {string length $key}]]

set channel [open [file join $out_dir params.tcl] w]
puts $channel "# $banner"
puts $channel "set ::sizing_params \[dict create \\"
dict for {key value} $params {
    puts $channel [format "    %-*s %s \\" $width $key [list $value]]
}
puts $channel "\]"
close $channel

set channel [open [file join $out_dir params.spice] w]
puts $channel "* $banner"
dict for {key value} $params {
    if {[string is double -strict $value]} {
        puts $channel [format ".param %s=%s" $key $value]
    }
}
close $channel

# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

puts "operating point (reference: nominal models at $body_tnom C)"
foreach key {ts_ns td_ns rdcd_target_ns rdcd_ns slope_mv_per_ns cd_unit_ff cd_ff
             rd_model rd_unit_w_um rd_unit_l_um rd_unit_ohm rf_ohm vref3_v ifb_ua q_fc
             ci_ff vint_mv alpha_delay_ns delay_stage_ns delay_stages} {
    puts [format "  %-16s %s" $key [dict get $params $key]]
}

puts ""
puts "corner factors against the reference"
puts [format "  %-12s %-4s %-5s %-5s %6s %6s  %7s %7s %7s" \
    condition fet res cap temp vdd R_d C_d R_dC_d]
dict for {name entry} $budget {
    dict with entry {
        puts [format "  %-12s %-4s %-5s %-5s %6.0f %6.2f  %7.3f %7.3f %7.3f" \
            $name $fet $res $cap $temp_c $vdd_v $cf_rd $cf_cd $cf_rdcd]
    }
}

puts ""
puts "alpha and beta budget (alpha at least $alpha_min, beta at most $beta_max)"
puts [format "  %-12s %9s %9s %9s %9s %11s  %s" \
    condition delay_ns start_ns alpha td_ns end_max_ns result]
dict for {name entry} $budget {
    dict with entry {
        set problems {}
        if {$alpha_start < $alpha_min} {
            lappend problems "alpha low"
        }
        if {$end_latency_max_ns <= 0} {
            lappend problems "no end latency left"
        }
        set result [expr {[llength $problems] ? [join $problems ", "] : "ok"}]
        puts [format "  %-12s %9.3f %9.3f %9.3f %9.3f %11.3f  %s" \
            $name $delay_ns $latency_ns $alpha_start $td_ns $end_latency_max_ns $result]
    }
}

puts ""
puts "ZCD headroom: VREF2 + |Vth| + $zcd_vov_v V + $zcd_tail_v V tail <= VDD\
      (pfet_01v8 W $zcd_pair_w_um um, L $zcd_pair_l_um um)"
puts [format "  %-12s %6s %8s %9s %9s  %s" condition vdd_v vth_v source_v margin_v result]
dict for {name entry} $budget {
    dict with entry {
        puts [format "  %-12s %6.2f %8.3f %9.3f %9.3f  %s" \
            $name $vdd_v $vth_v $source_v $headroom_v [expr {$headroom_v >= 0 ? "pass" : "FAIL"}]]
    }
}
puts "  zcd_headroom_pass $headroom_pass"
