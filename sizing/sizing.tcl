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
    alpha_target          0.16 \
    beta_target           0.84 \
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
    cz_unit_w_um          3.8 \
    cz_unit_l_um          3.8 \
    cz_rows               1 \
    cz_cols               2 \
    cx_extra_ff           56.7 \
    cz_load_ff            70.4 \
    s1_w_um               3.0 \
    s1_fingers            6 \
    s1d_w_um              1.6 \
    s1d_fingers           2 \
    s2_w_um               4 \
    s2_fingers            12 \
    s3_w_um               1 \
    s4_w_um               1 \
    switch_l_um           0.15 \
    cell_driver_wn_um     2.0 \
    cell_driver_wp_um     4.0 \
    cell_detector_wn_um   0.42 \
    cell_detector_wp_um   0.84 \
    cell_l_um             0.15 \
    zcd_ibias_ua          10 \
    zcd_total_ua          150 \
    zcd_pair_w_um         4 \
    zcd_pair_l_um         0.18 \
    zcd_pair_l_max_um     0.35 \
    zcd_schematic         cells/zcd.spice \
    zcd_vdsat_margin_v    0.05 \
    zcd_division_min      0.8 \
    zcd_division_max      1.0 \
    start_latency_tt_ns   0.20 \
    start_latency_ss_ns   0.25 \
    start_latency_ff_ns   0.10 \
    end_latency_tt_ns     0.10 \
    end_latency_ss_ns     0.20 \
    end_latency_ff_ns     0.10 \
    alpha_min             0.15 \
    beta_max              0.85 \
    row_margin            0.01 \
    rc_row_pct            1.0 \
    s2_ron_ohm            25 \
    zcd_skew_pct          1.0 \
    charge_time_constants 10 \
    steering_ron_ohm      100 \
    body_coefficient_pct  -0.1 \
    gate_asymmetry_pct    0.3 \
    storage_switch_pct    0 \
    systematic_limit_pct  2.5 \
    zcd_offset_sigma_mv   0.75 \
    v0_v                  0.366 \
    mismatch_pct          0.3 \
    random_limit_pct      2.3 \
    td_override_ns        0 \
    cell_spread_override  0 \
    sizing_passes         6 \
    grid_um               0.005 \
    model_dir             [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
                              sky130A libs.tech combined] \
]

# td_override_ns and cell_spread_override are test and study inputs, and 0
# derives the value. A spread sets the ss cell factor to that multiple of
# the ff cell factor, and a T_d replaces the derived pulse width.

# zcd_schematic is read from the repository root unless the path is absolute.
# The input capacitors divide the VREF2 step on the gates by a factor that
# is only bounded here, so the crossing is simulated at both bounds.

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
set locked {tt ss ff}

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
# budget and pulse arithmetic
# ------------------------------------------------------------------

namespace eval sizing {
    variable tolerance 1e-9
}

# Terms of section 5.1 at one condition, in percent of its T_d, each as
# name, kind (spread for a term of either sign, signed otherwise) and value
proc sizing::systematic_terms {settings r_unit_ohm} {
    dict with settings {}
    set rd_ohm [expr {$rd_units * $r_unit_ohm}]
    set rf_ohm [expr {$rf_units * $r_unit_ohm}]
    return [list \
        rc_row          spread $rc_row_pct \
        s2_on           signed [expr {100.0 * $s2_ron_ohm / $rd_ohm}] \
        zcd_skew        spread $zcd_skew_pct \
        incomplete      signed [expr {-100.0 * exp(-$charge_time_constants)}] \
        steering_on     signed [expr {-100.0 * $steering_ron_ohm / $rf_ohm}] \
        body_coeff      signed $body_coefficient_pct \
        gate_asymmetry  spread $gate_asymmetry_pct \
        storage_switch  signed $storage_switch_pct]
}

# Systematic terms add linearly. The upper sum takes every spread term at
# its plus side, the lower at its minus side, and the total is the larger
# magnitude of the two.
proc sizing::systematic {terms} {
    set upper 0.0
    set lower 0.0
    foreach {name kind value} $terms {
        switch -- $kind {
            spread {
                set upper [expr {$upper + abs($value)}]
                set lower [expr {$lower - abs($value)}]
            }
            signed {
                set upper [expr {$upper + $value}]
                set lower [expr {$lower + $value}]
            }
            default {
                error "budget term $name has kind $kind, not spread or signed"
            }
        }
    }
    return [dict create upper $upper lower $lower total [expr {max(abs($upper), abs($lower))}]]
}

# Random terms are independent 3 sigma figures, so they add as a root sum of squares
proc sizing::random {settings} {
    dict with settings {}
    set offset [expr {100.0 * 3 * $zcd_offset_sigma_mv * 1e-3 / ($vref2_v * log($v0_v / double($vref2_v)))}]
    return [dict create offset $offset total [expr {sqrt($offset ** 2 + $mismatch_pct ** 2)}]]
}

# Name of the greatest value, the first one on a tie
proc sizing::worst {values} {
    set found ""
    dict for {name value} $values {
        if {$found eq "" || $value > [dict get $values $found]} {
            set found $name
        }
    }
    return $found
}

proc sizing::verdict {alpha beta alpha_min beta_max margin} {
    variable tolerance
    set row    [expr {$alpha >= $alpha_min - $tolerance && $beta <= $beta_max + $tolerance}]
    set design [expr {$alpha >= $alpha_min + $margin - $tolerance && $beta <= $beta_max - $margin + $tolerance}]
    return [dict create row $row margin $design]
}

# Locked conditions that miss a design margin, in the order given
proc sizing::locked_misses {verdicts locked} {
    set misses {}
    dict for {name verdict} $verdicts {
        if {$name in $locked && ![dict get $verdict margin]} {
            lappend misses $name
        }
    }
    return $misses
}

# Operating point from the unit and cell figures of each condition
# (r_ohm, c_ff, rise_ns, fall_ns). tt, ss and ff must be present, and
# the other conditions are evaluated where their figures are given.
proc sizing::design {settings conditions figures} {
    dict with settings {}
    set ts_ns [expr {1e9 / $fs_hz}]
    foreach corner {tt ss ff} {
        if {![dict exists $figures $corner]} {
            error "no unit and cell figures at $corner"
        }
    }

    # factors against tt
    set reference [dict get $figures tt]
    set rc_tt   [expr {[dict get $reference r_ohm] * [dict get $reference c_ff]}]
    set cell_tt [expr {([dict get $reference rise_ns] + [dict get $reference fall_ns]) / 2.0}]
    set entries [dict create]
    foreach {name fet res cap temp_c vdd_v} $conditions {
        if {![dict exists $figures $name]} {
            continue
        }
        set figure [dict get $figures $name]
        set cell_ns [expr {([dict get $figure rise_ns] + [dict get $figure fall_ns]) / 2.0}]
        set sums [systematic [systematic_terms $settings [dict get $figure r_ohm]]]
        dict set entries $name [dict merge $figure [dict create \
            fet $fet res $res cap $cap temp_c $temp_c vdd_v $vdd_v \
            cf_rd   [expr {[dict get $figure r_ohm] / [dict get $reference r_ohm]}] \
            cf_cd   [expr {[dict get $figure c_ff] / [dict get $reference c_ff]}] \
            cf_rdcd [expr {[dict get $figure r_ohm] * [dict get $figure c_ff] / $rc_tt}] \
            cell_ns $cell_ns \
            cf_cell [expr {$cell_ns / $cell_tt}] \
            upper   [dict get $sums upper] \
            lower   [dict get $sums lower] \
            total   [dict get $sums total] \
            start_latency_ns [dict get $settings start_latency_${fet}_ns] \
            end_latency_ns   [dict get $settings end_latency_${fet}_ns]]]
    }
    if {$cell_spread_override > 0} {
        dict set entries ss cf_cell [expr {$cell_spread_override * [dict get $entries ff cf_cell]}]
    }

    # alpha delay that puts alpha at ff on its target
    set alpha_delay_ns [expr {($alpha_target * $ts_ns - $start_latency_ff_ns) / [dict get $entries ff cf_cell]}]
    if {$alpha_delay_ns <= 0} {
        error "alpha_target x Ts is shorter than start_latency_ff_ns ($start_latency_ff_ns ns)"
    }

    # widest pulse with beta at ss on its target
    set ss [dict get $entries ss]
    set alpha_ss [expr {($alpha_delay_ns * [dict get $ss cf_cell] + [dict get $ss start_latency_ns]) / $ts_ns}]
    set lengthening_ss [expr {[dict get $ss upper] / 100.0}]
    if {$td_override_ns > 0} {
        set td_ns $td_override_ns
    } else {
        set td_ns [expr {($beta_target - $alpha_ss) * $ts_ns - [dict get $ss end_latency_ns]}]
        set td_ns [expr {$td_ns / ([dict get $ss cf_rdcd] * (1 + $lengthening_ss))}]
    }
    if {$td_ns <= 0} {
        error "no pulse width fits: alpha at ss is [format %.3f $alpha_ss] against beta_target $beta_target"
    }

    # every condition
    dict for {name entry} $entries {
        set alpha_start [expr {($alpha_delay_ns * [dict get $entry cf_cell] + [dict get $entry start_latency_ns]) / $ts_ns}]
        set td_corner   [expr {$td_ns * [dict get $entry cf_rdcd]}]
        set stretched   [expr {$td_corner * (1 + [dict get $entry upper] / 100.0)}]
        set beta_end    [expr {$alpha_start + ($stretched + [dict get $entry end_latency_ns]) / $ts_ns}]
        dict set entries $name alpha_start $alpha_start
        dict set entries $name td_corner_ns $td_corner
        dict set entries $name beta_end $beta_end
        dict set entries $name end_latency_max_ns [expr {($beta_max - $alpha_start) * $ts_ns - $stretched}]
        dict set entries $name verdict [verdict $alpha_start $beta_end $alpha_min $beta_max $row_margin]
    }

    return [dict create ts_ns $ts_ns td_ns $td_ns alpha_delay_ns $alpha_delay_ns cell_tt_ns $cell_tt \
        spread [expr {[dict get $entries ss cf_cell] / [dict get $entries ff cf_cell]}] \
        lengthening_ss $lengthening_ss entries $entries]
}

# ------------------------------------------------------------------
# ZCD tail headroom
# ------------------------------------------------------------------

# Name of the least value, the first one on a tie
proc sizing::least {values} {
    set found ""
    dict for {name value} $values {
        if {$found eq "" || $value < [dict get $values $found]} {
            set found $name
        }
    }
    return $found
}

proc sizing::headroom_pass {margins} {
    if {![dict size $margins]} {
        error "no ZCD headroom margin to judge"
    }
    return [expr {[dict get $margins [least $margins]] >= 0}]
}

# Fingers of one tail as name {vds vdsat}. The finger with the least
# margin stands for the tail, and its margin is returned with it.
proc sizing::tail_margin {fingers margin_v} {
    set margins [dict map {name figure} $fingers {
        expr {[dict get $figure vds] - [dict get $figure vdsat] - $margin_v}
    }]
    set finger [least $margins]
    return [dict merge [dict get $fingers $finger] [dict create finger $finger margin [dict get $margins $finger]]]
}

# Bias, pairs, tails and loads of the zcd subcircuit. Returns the lines,
# lower case as ngspice reads them, the two input gates and, per stage,
# the tail node and the tail fingers.
proc sizing::zcd_parts {text where} {
    set lines {}
    foreach line [split [string tolower $text] "\n"] {
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines [string trim $line]
        }
    }

    # subcircuit body
    set body {}
    set state outside
    foreach line $lines {
        if {$state eq "outside" && [regexp {^\.subckt\s+zcd\s+(.*)$} $line -> pins]} {
            set state inside
        } elseif {$state eq "inside" && [regexp {^\.ends} $line]} {
            set state closed
            break
        } elseif {$state eq "inside"} {
            lappend body $line
        }
    }
    if {$state ne "closed"} {
        error "no complete subcircuit zcd in $where"
    }
    foreach pin {ibias vdd vss} {
        if {$pin ni $pins} {
            error "the zcd subcircuit in $where has no pin [string toupper $pin]"
        }
    }

    # devices by group
    set bias {}
    set stages [dict create]
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        if {[regexp {^x(?:rb|mb)} $name]} {
            set group bias
        } elseif {[regexp {^x([mtr])([0-9]+)} $name -> kind stage]} {
            set group $kind
        } else {
            continue
        }
        set model [lsearch -inline -regexp $fields {^sky130_fd_pr__}]
        set position [lsearch -exact $fields $model]
        if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
            set node_count 4
        } elseif {[regexp {^sky130_fd_pr__res_} $model]} {
            set node_count 3
        } else {
            error "instance $name in $where has no sky130 fet or resistor model: $line"
        }
        if {$position != $node_count + 1} {
            error "instance $name in $where has [expr {$position - 1}] nodes, not $node_count: $line"
        }
        foreach setting [lrange $fields [expr {$position + 1}] end] {
            if {![regexp {^[a-z_]+=[^=]+$} $setting]} {
                error "instance $name in $where has a setting that is not name=value: $line"
            }
        }
        if {$group eq "bias"} {
            lappend bias $line
            continue
        }
        if {$group in {m t} && $node_count != 4} {
            error "instance $name in $where must be a fet: $line"
        }
        dict update stages $stage devices {
            dict lappend devices $group [list $name {*}[lrange $fields 1 $node_count] $model]
            dict lappend devices lines $line
        }
    }

    # Every stage needs a pair with one source node, a tail on that node and a load
    if {![llength [lsearch -all -regexp $bias {\sibias\s}]]} {
        error "no bias device (XRB, XMB) on IBIAS in the zcd subcircuit of $where"
    }
    set bias_nodes [concat {*}[lmap line $bias {lrange $line 1 end}]]
    set numbers [lsort -integer [dict keys $stages]]
    set expected {}
    for {set stage 1} {$stage <= [llength $numbers]} {incr stage} {
        lappend expected $stage
    }
    if {![llength $numbers] || $numbers ne $expected} {
        error "the zcd stages in $where are numbered [join $numbers {, }], not from 1 upwards"
    }
    set parts [dict create lines $bias stages [dict create]]
    set drains {}
    foreach stage $numbers {
        set devices [dict get $stages $stage]
        foreach {group label} {m pair t tail r load} {
            if {![dict exists $devices $group]} {
                error "stage $stage of the zcd subcircuit in $where has no $label (X[string toupper $group]$stage)"
            }
        }
        set sources [lsort -unique [lmap device [dict get $devices m] {lindex $device 3}]]
        if {[llength $sources] != 1} {
            error "the stage $stage pair in $where has sources on [join $sources {, }], not on one node"
        }
        set tail_node [lindex $sources 0]
        set gates [lsort -unique [lmap device [dict get $devices m] {lindex $device 2}]]
        if {[llength $gates] != 2} {
            error "the stage $stage pair in $where has [llength $gates] gate nodes, not two"
        }
        if {$stage == 1} {
            dict set parts gates $gates
        } else {
            foreach gate $gates {
                if {$gate ni $drains} {
                    error "gate $gate of the stage $stage pair in $where is no drain of stage [expr {$stage - 1}]"
                }
            }
        }
        set drains [lsort -unique [lmap device [dict get $devices m] {lindex $device 1}]]
        set fingers {}
        foreach device [dict get $devices t] {
            lassign $device name drain gate source body model
            if {$drain ne $tail_node || $source ne "vss"} {
                error "tail $name in $where runs from $drain to $source, not from $tail_node to VSS"
            }
            if {$gate ni $bias_nodes} {
                error "the gate $gate of tail $name in $where is not a node of the bias devices"
            }
            lappend fingers $name m$model
        }
        dict set parts stages $stage [dict create node $tail_node fingers $fingers]
        dict set parts lines [concat [dict get $parts lines] [dict get $devices lines]]
    }
    return $parts
}

# The procedures above are also read by the tests, which stop here
if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches rc.tcl]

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
    if {$key in {model_dir zcd_schematic}} {
        continue
    }
    if {![string is double -strict $value]} {
        fail "input $key is not a number: $value"
    }
}

set positive_keys {
    fs_hz alpha_target beta_target vref1_v vref2_v vrefp_v vcm_v vrefn_v
    cd_unit_w_um cd_unit_l_um cd_units cd_rows cd_cols
    rd_unit_w_um rd_units rf_units ci_units cz_unit_w_um cz_unit_l_um cz_rows cz_cols
    s1_w_um s1_fingers s1d_w_um s1d_fingers s2_w_um s2_fingers s3_w_um s4_w_um switch_l_um
    cell_driver_wn_um cell_driver_wp_um cell_detector_wn_um cell_detector_wp_um cell_l_um
    zcd_ibias_ua zcd_total_ua zcd_pair_w_um zcd_pair_l_um zcd_division_min zcd_division_max
    start_latency_tt_ns start_latency_ss_ns start_latency_ff_ns
    end_latency_tt_ns end_latency_ss_ns end_latency_ff_ns
    charge_time_constants systematic_limit_pct zcd_offset_sigma_mv v0_v random_limit_pct
    sizing_passes grid_um
}
foreach key $positive_keys {
    if {[dict get $inputs $key] <= 0} {
        fail "input $key must be positive, got [dict get $inputs $key]"
    }
}

set non_negative_keys {
    cx_extra_ff cz_load_ff row_margin rc_row_pct s2_ron_ohm zcd_skew_pct steering_ron_ohm
    gate_asymmetry_pct mismatch_pct td_override_ns cell_spread_override zcd_vdsat_margin_v
}
foreach key $non_negative_keys {
    if {[dict get $inputs $key] < 0} {
        fail "input $key must not be negative, got [dict get $inputs $key]"
    }
}

set count_keys {
    cd_units cd_rows cd_cols rd_units rf_units ci_units cz_rows cz_cols
    s1_fingers s1d_fingers s2_fingers sizing_passes
}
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
if {$alpha * 1e9 / $fs_hz <= $start_latency_tt_ns} {
    fail "alpha x Ts is shorter than start_latency_tt_ns ($start_latency_tt_ns ns)"
}
if {$beta_target <= $alpha_target || $beta_target >= 1} {
    fail "inputs alpha_target < beta_target < 1 must hold, got $alpha_target $beta_target"
}
if {$alpha_target * 1e9 / $fs_hz <= $start_latency_ff_ns} {
    fail "alpha_target x Ts is shorter than start_latency_ff_ns ($start_latency_ff_ns ns)"
}
if {$vref1_v / double($vref2_v) <= 1} {
    fail "input vref1_v / vref2_v must be above 1, got $vref1_v / $vref2_v"
}
if {!($v0_v > $vref2_v && $v0_v <= $vref1_v)} {
    fail "input v0_v must lie above vref2_v and at most vref1_v, got $v0_v"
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
if {$zcd_division_min > $zcd_division_max || $zcd_division_max > 1} {
    fail "inputs 0 < zcd_division_min <= zcd_division_max <= 1 must hold,\
          got $zcd_division_min $zcd_division_max"
}

# ------------------------------------------------------------------
# zcd schematic
# ------------------------------------------------------------------

set zcd_file [file join $root $zcd_schematic]
if {![file isfile $zcd_file]} {
    fail "zcd schematic $zcd_file does not exist"
}
if {[catch {sizing::zcd_parts [read_text $zcd_file] $zcd_file} zcd_parts]} {
    fail $zcd_parts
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

# Model text at every condition, reported beside the simulated factors
foreach {name fet res cap temp_c vdd_v} $conditions {
    dict set text_switches $name [corner_switches $fet $res $cap]
    dict set condition_vdd $name $vdd_v
    if {$name eq "tt"} {
        set reference_temp $temp_c
    }
}
set reference_switches [dict get $text_switches tt]

proc text_unit_ohm {length_um} {
    global reference_switches reference_temp rd_unit_w_um
    return [resistor_ohm $reference_switches $rd_unit_w_um $length_um $reference_temp]
}

# Solve L by bisection on the kit expression itself, so a change of its form needs no edit here
proc solve_length {target_ohm} {
    global grid_um
    set low_um  $grid_um
    set high_um 1000.0
    if {[text_unit_ohm $high_um] < $target_ohm} {
        fail "no rd unit length up to $high_um um reaches $target_ohm ohm"
    }
    if {[text_unit_ohm $low_um] > $target_ohm} {
        fail "rd target $target_ohm ohm is below the shortest unit, lower rd_units or raise cd"
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle_um [expr {($low_um + $high_um) / 2.0}]
        if {[text_unit_ohm $middle_um] < $target_ohm} {
            set low_um $middle_um
        } else {
            set high_um $middle_um
        }
    }
    return [format %.3f [expr {round($low_um / $grid_um) * $grid_um}]]
}

# ------------------------------------------------------------------
# kit headers as the sign-off tool writes them
# ------------------------------------------------------------------

set library_file [file join $model_dir sky130.lib.spice]

# Cards of one section of a model library, with whole paths
proc library_section {path name} {
    set cards {}
    set inside 0
    foreach line [split [read_text $path] "\n"] {
        if {!$inside} {
            set inside [regexp "^\\.lib\\s+$name\\s*$" $line]
            continue
        }
        if {[regexp {^\.endl} $line]} {
            return $cards
        }
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word {"'}}]
        switch -glob -- [lindex $words 0] {
            .include { lappend cards ".include [file join [file dirname $path] [lindex $words 1]]" }
            .lib     { lappend cards {*}[library_section [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]] }
            .*       { lappend cards $line }
        }
    }
    fail "section $name not found in $path"
}

# The kit pairs its passive corners with typical transistors only, so the
# sign-off tool swaps the res and cap files into the fet section. This does the same.
proc kit_models {fet res cap} {
    global library_file
    set text [join [library_section $library_file $fet] "\n"]
    if {$res ne "nom" || $cap ne "nom"} {
        if {[string first res_nom $text] < 0} {
            fail "section $fet of $library_file names no passive corner to replace"
        }
        set rescap [string map {nom typical} "res_${res}__cap_${cap}"]
        set text [string map [list res_nom res_$res cap_nom cap_$cap res_typical__cap_typical $rescap] $text]
    }
    foreach {-> path} [regexp -all -line -inline {^\.include\s+(.*)$} $text] {
        if {![file readable $path]} {
            fail "the $fet $res $cap models include $path, which cannot be read"
        }
    }
    return $text
}

proc kit_header {fet res cap temp_c vdd_v} {
    return [join [list [kit_models $fet $res $cap] ".option seed=1" ".temp $temp_c" ".param vdd=$vdd_v"] "\n"]
}

if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH, the sizing cannot run"
}
if {![file readable $library_file]} {
    fail "cannot read $library_file"
}
set headers [dict create]
foreach {name fet res cap temp_c vdd_v} $conditions {
    dict set headers $name [kit_header $fet $res $cap $temp_c $vdd_v]
}

# ------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------

set temp_root [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set run_root [file join $temp_root sizing_[pid]_[clock clicks]]
set env(OMP_NUM_THREADS) 1
set parallel_runs 4

# Runs each deck (name, text) in its own folder, at most four at once, and returns the logs
proc run_decks {decks} {
    global run_root parallel_runs
    set logs [dict create]
    set names [dict keys $decks]
    for {set first 0} {$first < [llength $names]} {incr first $parallel_runs} {
        set running {}
        foreach name [lrange $names $first [expr {$first + $parallel_runs - 1}]] {
            set folder [file join $run_root $name]
            file mkdir $folder
            rc::spiceinit $folder
            set channel [open [file join $folder $name.sp] w]
            puts -nonewline $channel [dict get $decks $name]
            close $channel
            lappend running $name [open |[list sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} \
                sh $folder $name.sp $name.log] r]
        }

        # Every run of the group is waited for before a failure is reported
        set problems {}
        foreach {name channel} $running {
            set deck_file [file join $run_root $name $name.sp]
            set log_file  [file join $run_root $name $name.log]
            set status [catch {close $channel}]
            set log ""
            if {[file exists $log_file]} {
                set log [read_text $log_file]
            }
            if {$status} {
                lappend problems "ngspice failed on $deck_file, see $log_file"
            } elseif {[catch {rc::check_log $log $deck_file $log_file} message]} {
                lappend problems $message
            } else {
                dict set logs $name $log
            }
        }
        if {[llength $problems]} {
            fail [join $problems "\nsizing: "]
        }
    }
    return $logs
}

proc log_figure {log name where} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value]
        || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        fail "ngspice printed no $name in $where"
    }
    return $value
}

# One R_d unit with 1 mV across it (op), one C_d unit from its admittance
# at 1 MHz (ac), and the delay cell on both edges (tran). Each edge has a
# cell of its own that starts from its operating point, so neither edge
# sees a discharge left over from the other.
proc condition_deck {name length_um window_ns} {
    global headers condition_vdd rd_model rd_unit_w_um cd_unit_w_um cd_unit_l_um
    global cell_driver_wn_um cell_driver_wp_um cell_detector_wn_um cell_detector_wp_um cell_l_um
    set vdd_v [dict get $condition_vdd $name]
    set half  [expr {$vdd_v / 2.0}]
    set edge_at 0.200
    set edge_to 0.250
    set stop    [format %.3f [expr {$edge_to + $window_ns}]]
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set driver   [list "w=$cell_driver_wn_um l=$cell_l_um" "w=$cell_driver_wp_um l=$cell_l_um"]
    set detector [list "w=$cell_detector_wn_um l=$cell_l_um" "w=$cell_detector_wp_um l=$cell_l_um"]
    set mim "sky130_fd_pr__cap_mim_m3_1 w=$cd_unit_w_um l=$cd_unit_l_um"

    set lines [list \
        "* delay cell and unit values at $name" \
        [dict get $headers $name] \
        "VDD vdd 0 $vdd_v" \
        "VUP up 0 PWL(0 0 ${edge_at}n 0 ${edge_to}n $vdd_v)" \
        "VDOWN down 0 PWL(0 $vdd_v ${edge_at}n $vdd_v ${edge_to}n 0)"]
    foreach {edge source} {fall up rise down} {
        lappend lines \
            "* $edge edge: input shaping, delay cell and load" \
            "XSN_$edge in_$edge $source 0 0 $nfet [lindex $driver 0]" \
            "XSP_$edge in_$edge $source vdd vdd $pfet [lindex $driver 1]" \
            "XDN_$edge a_$edge in_$edge 0 0 $nfet [lindex $driver 0]" \
            "XDP_$edge a_$edge in_$edge vdd vdd $pfet [lindex $driver 1]" \
            "XRD_$edge a_$edge x_$edge 0 $rd_model l=$length_um" \
            "XCD_$edge x_$edge 0 $mim" \
            "XTN_$edge out_$edge x_$edge 0 0 $nfet [lindex $detector 0]" \
            "XTP_$edge out_$edge x_$edge vdd vdd $pfet [lindex $detector 1]" \
            "XLN_$edge load_$edge out_$edge 0 0 $nfet [lindex $detector 0]" \
            "XLP_$edge load_$edge out_$edge vdd vdd $pfet [lindex $detector 1]"
    }
    lassign [rc::unit_cards [dict create model $rd_model w_um $rd_unit_w_um l_um $length_um] \
        [dict create w_um $cd_unit_w_um l_um $cd_unit_l_um]] unit_elements unit_control
    lappend lines \
        "* units" \
        {*}$unit_elements \
        ".control" \
        "set num_threads=1" \
        {*}$unit_control \
        "tran 2p ${stop}n 0 1.5p" \
        "meas tran fall_s trig v(in_fall) val=$half fall=1 targ v(out_fall) val=$half fall=1" \
        "meas tran rise_s trig v(in_rise) val=$half rise=1 targ v(out_rise) val=$half rise=1" \
        ".endc" \
        ".end"
    return [join $lines "\n"]
}

proc condition_figures {log where window_ns} {
    set figures [dict create \
        r_ohm   [log_figure $log r_unit_ohm $where] \
        c_ff    [log_figure $log c_unit_ff $where] \
        rise_ns [expr {[log_figure $log rise_s $where] * 1e9}] \
        fall_ns [expr {[log_figure $log fall_s $where] * 1e9}]]
    foreach edge {rise_ns fall_ns} {
        set delay [dict get $figures $edge]
        if {$delay <= 0 || $delay >= $window_ns} {
            fail "delay cell $edge of $delay ns in $where lies outside its $window_ns ns window"
        }
    }
    return $figures
}

# Window of each edge, wide against the unit time constant
proc cell_window_ns {length_um} {
    global reference_switches cd_unit_w_um cd_unit_l_um
    set rc_ns [expr {[text_unit_ohm $length_um] * [capacitor_ff $reference_switches $cd_unit_w_um $cd_unit_l_um] * 1e-6}]
    return [format %.3f [expr {max(1.5, 6 * $rc_ns)}]]
}

# ------------------------------------------------------------------
# unit length, cell delays and T_d
# ------------------------------------------------------------------

# The first pass starts from the requested point on the model text. Each
# later pass corrects the text target by the simulated over text ratio of
# the unit, and the passes stop when the length repeats on its grid.
set ts_ns        [expr {1e9 / $fs_hz}]
set log_ratio    [expr {log($vref1_v / double($vref2_v))}]
set td_requested [expr {($beta - $alpha) * $ts_ns}]
set cd_text_ff   [capacitor_ff $reference_switches $cd_unit_w_um $cd_unit_l_um]
set length_um    [solve_length [expr {$td_requested / $log_ratio * 1e6 / ($cd_units * $cd_text_ff) / $rd_units}]]

set passes {}
set settled 0
for {set pass 1} {$pass <= $sizing_passes} {incr pass} {
    set window_ns [cell_window_ns $length_um]
    set decks [dict create]
    foreach name $locked {
        dict set decks pass${pass}_$name [condition_deck $name $length_um $window_ns]
    }
    set logs [run_decks $decks]
    set figures [dict create]
    foreach name $locked {
        dict set figures $name [condition_figures [dict get $logs pass${pass}_$name] "pass $pass at $name" $window_ns]
    }
    if {[catch {sizing::design $inputs $conditions $figures} point]} {
        fail $point
    }

    set r_tt [dict get $figures tt r_ohm]
    set target_ohm [expr {[dict get $point td_ns] / $log_ratio * 1e6 / ($cd_units * [dict get $figures tt c_ff]) / $rd_units}]
    set next_um [solve_length [expr {$target_ohm * [text_unit_ohm $length_um] / $r_tt}]]
    lappend passes [list $pass $length_um [dict get $point td_ns] $r_tt $target_ohm $next_um]
    if {$next_um == $length_um} {
        set settled 1
        break
    }
    set length_um $next_um
}
if {!$settled} {
    fail "the R_d unit length did not settle on its $grid_um um grid within $sizing_passes passes\
          (lengths [join [lmap row $passes {lindex $row 1}] {, }] um)"
}
set rd_unit_l_um $length_um

# ------------------------------------------------------------------
# crossings and ZCD tail headroom
# ------------------------------------------------------------------

# Input division of each state, none while the offset is stored
set zcd_states [dict create storage 0 crossing_min $zcd_division_min crossing_max $zcd_division_max]

# Bias, pairs and tails of the zcd schematic, one copy per state with its
# own IBIAS current. The copy's gates follow its own VB through a VCVS.
proc zcd_deck {name} {
    global headers condition_vdd zcd_parts zcd_states zcd_ibias_ua vref2_v
    lassign [dict get $zcd_parts gates] gate_a gate_b
    set lines [list \
        "* zcd tail headroom at $name" \
        [dict get $headers $name] \
        "vsupply vdd 0 [dict get $condition_vdd $name]" \
        ".subckt zcd_tails ibias $gate_a $gate_b vdd vss" \
        {*}[dict get $zcd_parts lines] \
        ".ends zcd_tails"]
    dict for {state division} $zcd_states {
        set lift [format %.6f [expr {$vref2_v * $division}]]
        lappend lines \
            "* $state, gates at VB + $lift V" \
            "i$state vdd b$state ${zcd_ibias_ua}u" \
            "e$state g$state l$state b$state 0 1" \
            "v$state l$state 0 $lift" \
            "x$state b$state g$state g$state vdd 0 zcd_tails"
    }

    lappend lines ".control" "set num_threads=1" "op"
    set tail_node [dict get $zcd_parts stages 1 node]
    dict for {state division} $zcd_states {
        set names [list ${state}_vb ${state}_gate ${state}_source]
        lappend lines \
            "let ${state}_vb = v(b$state)" \
            "let ${state}_gate = v(g$state)" \
            "let ${state}_source = v(x$state.$tail_node)"
        dict for {stage tail} [dict get $zcd_parts stages] {
            foreach {finger model} [dict get $tail fingers] {
                foreach quantity {vds vdsat} {
                    lappend lines "let ${state}_${finger}_$quantity = @m.x$state.$finger.$model\[$quantity\]"
                    lappend names ${state}_${finger}_$quantity
                }
            }
        }
        foreach vector $names {
            lappend lines "print $vector"
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines "\n"]
}

# Rows of one condition by state, each tail as its finger with the least margin
proc zcd_figures {log where} {
    global zcd_parts zcd_states zcd_vdsat_margin_v
    set rows [dict create]
    dict for {state division} $zcd_states {
        set row [dict create division $division]
        foreach quantity {vb gate source} {
            dict set row ${quantity}_v [log_figure $log ${state}_$quantity $where]
        }
        dict for {stage tail} [dict get $zcd_parts stages] {
            set fingers [dict create]
            foreach {finger model} [dict get $tail fingers] {
                foreach quantity {vds vdsat} {
                    dict set fingers $finger $quantity [log_figure $log ${state}_${finger}_$quantity $where]
                }
            }
            dict set row tails $stage [sizing::tail_margin $fingers $zcd_vdsat_margin_v]
        }
        dict set row margin_v [tcl::mathfunc::min {*}[lmap {stage tail} [dict get $row tails] {dict get $tail margin}]]
        dict set rows $state $row
    }
    return $rows
}

set decks [dict create]
foreach {name fet res cap temp_c vdd_v} $conditions {
    if {$name ni $locked} {
        dict set decks crossing_$name [condition_deck $name $rd_unit_l_um $window_ns]
    }
    dict set decks zcd_$name [zcd_deck $name]
}
set logs [run_decks $decks]

set zcd [dict create]
foreach {name fet res cap temp_c vdd_v} $conditions {
    if {$name ni $locked} {
        dict set figures $name [condition_figures [dict get $logs crossing_$name] "crossing $name" $window_ns]
    }
    dict set zcd $name [zcd_figures [dict get $logs zcd_$name] "the zcd run at $name, [file join $run_root zcd_$name zcd_$name.log]"]
}
file delete -force $run_root

# ------------------------------------------------------------------
# operating point at every condition
# ------------------------------------------------------------------

if {[catch {sizing::design $inputs $conditions $figures} point]} {
    fail $point
}
set budget [dict get $point entries]
set td_ns  [dict get $point td_ns]

# model text with tc1 and tc2, not simulated
set text_rd_tt [text_unit_ohm $rd_unit_l_um]
dict for {name entry} $budget {
    set switches [dict get $text_switches $name]
    set cf_rd_tc [expr {[resistor_ohm $switches $rd_unit_w_um $rd_unit_l_um [dict get $entry temp_c]] / $text_rd_tt}]
    set cf_cd_tc [expr {[capacitor_ff $switches $cd_unit_w_um $cd_unit_l_um] / $cd_text_ff}]
    dict set budget $name cf_rd_tc   $cf_rd_tc
    dict set budget $name cf_cd_tc   $cf_cd_tc
    dict set budget $name cf_rdcd_tc [expr {$cf_rd_tc * $cf_cd_tc}]
}

set rd_unit_ohm     [dict get $figures tt r_ohm]
set cd_unit_ff      [dict get $figures tt c_ff]
set rd_ohm          [expr {$rd_units * $rd_unit_ohm}]
set cd_ff           [expr {$cd_units * $cd_unit_ff}]
set rdcd_target_ns  [expr {$td_ns / $log_ratio}]
set rdcd_ns         [expr {$rd_ohm * $cd_ff * 1e-6}]
set td_drawn_ns     [expr {$rdcd_ns * $log_ratio}]
# The slope at the crossing sees C_z and the load on X besides C_d
set slope_mv_per_ns [expr {$vref2_v * 1e3 / ($rd_ohm * ($cd_ff + $cx_extra_ff + $cz_load_ff) * 1e-6)}]

set rf_ohm          [expr {$rf_units * $rd_unit_ohm}]
set vref3_v         [expr {$vrefp_v - $vcm_v}]
set ifb_ua          [expr {$vref3_v / $rf_ohm * 1e6}]
set q_fc            [expr {$ifb_ua * $td_drawn_ns}]
set ci_ff           [expr {$ci_units * $cd_unit_ff}]
set vint_mv         [expr {$vref3_v * $rdcd_ns * $log_ratio / ($rf_ohm * $ci_ff * 1e-6) * 1e3}]

# The stage count is rounded, so the cell load is trimmed to the alpha delay
set alpha_delay_ns  [dict get $point alpha_delay_ns]
set stage_ns        [dict get $point cell_tt_ns]
set delay_stages    [expr {max(1, round($alpha_delay_ns / $stage_ns))}]
set stage_target_ns [expr {$alpha_delay_ns / $delay_stages}]

# requested point with an alpha delay that follows the cell
set ss_entry        [dict get $budget ss]
set alpha_ss_requested [expr {(($alpha * $ts_ns - $start_latency_tt_ns) * [dict get $ss_entry cf_cell]
                               + $start_latency_ss_ns) / $ts_ns}]
set beta_ss_requested  [expr {$alpha_ss_requested + ($td_requested * [dict get $ss_entry cf_rdcd]
                               * (1 + [dict get $ss_entry upper] / 100.0) + $end_latency_ss_ns) / $ts_ns}]

# budget totals
set random_budget [sizing::random $inputs]
set locked_totals [dict create]
foreach name $locked {
    dict set locked_totals $name [dict get $budget $name total]
}
set worst_corner [sizing::worst $locked_totals]
set systematic_pct [dict get $locked_totals $worst_corner]

# ZCD headroom, least margin of every condition over its states and tails
set condition_margins [dict create]
dict for {name rows} $zcd {
    dict set condition_margins $name [dict get $rows [sizing::least [dict map {state row} $rows {
        dict get $row margin_v}]] margin_v]
}
set headroom_pass [sizing::headroom_pass $condition_margins]

# ------------------------------------------------------------------
# failures
# ------------------------------------------------------------------

set alpha_margin [expr {$alpha_min + $row_margin}]
set beta_margin  [expr {$beta_max - $row_margin}]
set verdicts [dict map {name entry} $budget {dict get $entry verdict}]
set failures {}
foreach name [sizing::locked_misses $verdicts $locked] {
    set entry [dict get $budget $name]
    if {[dict get $entry alpha_start] < $alpha_margin - $sizing::tolerance} {
        lappend failures [format "alpha at %s is %.4f, below the design margin %.2f" \
            $name [dict get $entry alpha_start] $alpha_margin]
    }
    if {[dict get $entry beta_end] > $beta_margin + $sizing::tolerance} {
        lappend failures [format "beta at %s is %.4f, above the design margin %.2f" \
            $name [dict get $entry beta_end] $beta_margin]
    }
}
foreach name $locked {
    if {[dict get $budget $name total] >= $systematic_limit_pct} {
        lappend failures [format "systematic charge budget at %s is %.4f %%, not below %g %%" \
            $name [dict get $budget $name total] $systematic_limit_pct]
    }
}
if {[dict get $random_budget total] >= $random_limit_pct} {
    lappend failures [format "random charge budget is %.4f %% at 3 sigma, not below %g %%" \
        [dict get $random_budget total] $random_limit_pct]
}

# ------------------------------------------------------------------
# parameter set
# ------------------------------------------------------------------

set params [dict create \
    fs_hz                 [format %.10g $fs_hz] \
    ts_ns                 [format %.6f $ts_ns] \
    alpha                 $alpha \
    beta                  $beta \
    alpha_target          $alpha_target \
    beta_target           $beta_target \
    td_requested_ns       [format %.6f $td_requested] \
    beta_ss_requested     [format %.4f $beta_ss_requested] \
    td_ns                 [format %.6f $td_ns] \
    td_drawn_ns           [format %.6f $td_drawn_ns] \
    vref1_v               $vref1_v \
    vref2_v               $vref2_v \
    rdcd_target_ns        [format %.6f $rdcd_target_ns] \
    rdcd_ns               [format %.6f $rdcd_ns] \
    slope_mv_per_ns       [format %.4f $slope_mv_per_ns] \
    cd_unit_w_um          $cd_unit_w_um \
    cd_unit_l_um          $cd_unit_l_um \
    cd_unit_ff            [format %.4f $cd_unit_ff] \
    cd_units              $cd_units \
    cd_rows               $cd_rows \
    cd_cols               $cd_cols \
    cd_ff                 [format %.4f $cd_ff] \
    cz_unit_w_um          $cz_unit_w_um \
    cz_unit_l_um          $cz_unit_l_um \
    cz_rows               $cz_rows \
    cz_cols               $cz_cols \
    cx_extra_ff           $cx_extra_ff \
    cz_load_ff            $cz_load_ff \
    rd_model              $rd_model \
    rd_unit_w_um          $rd_unit_w_um \
    rd_unit_l_um          $rd_unit_l_um \
    rd_unit_ohm           [format %.3f $rd_unit_ohm] \
    rd_unit_text_ohm      [format %.3f $text_rd_tt] \
    rd_units              $rd_units \
    rd_ohm                [format %.3f $rd_ohm] \
    rf_units              $rf_units \
    rf_ohm                [format %.3f $rf_ohm] \
    vrefp_v               $vrefp_v \
    vcm_v                 $vcm_v \
    vrefn_v               $vrefn_v \
    vref3_v               [format %.6g $vref3_v] \
    ifb_ua                [format %.5f $ifb_ua] \
    q_fc                  [format %.4f $q_fc] \
    ci_units              $ci_units \
    ci_ff                 [format %.4f $ci_ff] \
    vint_mv               [format %.4f $vint_mv] \
    zcd_ibias_ua          $zcd_ibias_ua \
    zcd_total_ua          $zcd_total_ua \
    alpha_delay_ns        [format %.4f $alpha_delay_ns] \
    delay_stages          $delay_stages \
    delay_stage_ns        [format %.4f $stage_ns] \
    delay_stage_target_ns [format %.4f $stage_target_ns] \
    cell_spread           [format %.4f [dict get $point spread]] \
    lengthening_ss_pct    [format %.4f [expr {100 * [dict get $point lengthening_ss]}]] \
    budget_systematic_pct [format %.4f $systematic_pct] \
    budget_worst_corner   $worst_corner \
    budget_offset_pct     [format %.4f [dict get $random_budget offset]] \
    budget_random_pct     [format %.4f [dict get $random_budget total]] \
    sizing_passes_run     [llength $passes] \
    s1_w_um               $s1_w_um \
    s1_fingers            $s1_fingers \
    s1d_w_um              $s1d_w_um \
    s1d_fingers           $s1d_fingers \
    s2_w_um               $s2_w_um \
    s2_fingers            $s2_fingers \
    s3_w_um               $s3_w_um \
    s4_w_um               $s4_w_um \
    switch_l_um           $switch_l_um \
    cell_driver_wn_um     $cell_driver_wn_um \
    cell_driver_wp_um     $cell_driver_wp_um \
    cell_detector_wn_um   $cell_detector_wn_um \
    cell_detector_wp_um   $cell_detector_wp_um \
    cell_l_um             $cell_l_um \
    zcd_pair_w_um         $zcd_pair_w_um \
    zcd_pair_l_um         $zcd_pair_l_um \
    zcd_vdsat_margin_v    $zcd_vdsat_margin_v \
    zcd_division_min      $zcd_division_min \
    zcd_division_max      $zcd_division_max \
]
dict for {name entry} $budget {
    dict with entry {
        dict set params cf_${name}_rd                 [format %.5f $cf_rd]
        dict set params cf_${name}_cd                 [format %.5f $cf_cd]
        dict set params cf_${name}_rdcd               [format %.5f $cf_rdcd]
        dict set params cf_${name}_rd_tc              [format %.5f $cf_rd_tc]
        dict set params cf_${name}_cd_tc              [format %.5f $cf_cd_tc]
        dict set params cf_${name}_rdcd_tc            [format %.5f $cf_rdcd_tc]
        dict set params cf_${name}_cell               [format %.5f $cf_cell]
        dict set params rd_unit_${name}_ohm           [format %.3f $r_ohm]
        dict set params cd_unit_${name}_ff            [format %.4f $c_ff]
        dict set params cell_${name}_rise_ns          [format %.5f $rise_ns]
        dict set params cell_${name}_fall_ns          [format %.5f $fall_ns]
        dict set params cell_${name}_ns               [format %.5f $cell_ns]
        dict set params alpha_start_${name}           [format %.4f $alpha_start]
        dict set params beta_end_${name}              [format %.4f $beta_end]
        dict set params td_${name}_ns                 [format %.4f $td_corner_ns]
        dict set params end_latency_max_${name}_ns    [format %.4f $end_latency_max_ns]
        dict set params row_pass_${name}              [dict get $verdict row]
        dict set params margin_pass_${name}           [dict get $verdict margin]
        dict set params budget_upper_${name}_pct      [format %.4f $upper]
        dict set params budget_lower_${name}_pct      [format %.4f $lower]
        dict set params budget_systematic_${name}_pct [format %.4f $total]
    }
}
dict for {name rows} $zcd {
    dict set params zcd_vb_${name}_v [format %.4f [dict get $rows storage vb_v]]
    dict for {state row} $rows {
        dict set params zcd_gate_${name}_${state}_v   [format %.4f [dict get $row gate_v]]
        dict set params zcd_source_${name}_${state}_v [format %.4f [dict get $row source_v]]
        dict for {stage tail} [dict get $row tails] {
            dict set params zcd_tail${stage}_vds_${name}_${state}_v    [format %.4f [dict get $tail vds]]
            dict set params zcd_tail${stage}_vdsat_${name}_${state}_v  [format %.4f [dict get $tail vdsat]]
            dict set params zcd_tail${stage}_margin_${name}_${state}_v [format %.4f [dict get $tail margin]]
        }
    }
    dict set params zcd_headroom_${name}_v [format %.4f [dict get $condition_margins $name]]
}
dict set params zcd_headroom_pass $headroom_pass

# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

puts "operating point (units simulated at tt, $reference_temp C)"
foreach key {ts_ns td_ns td_drawn_ns rdcd_target_ns rdcd_ns slope_mv_per_ns cd_unit_ff cd_ff
             rd_model rd_unit_w_um rd_unit_l_um rd_unit_ohm rd_unit_text_ohm rf_ohm vref3_v ifb_ua
             q_fc ci_ff vint_mv alpha_delay_ns delay_stage_ns delay_stages delay_stage_target_ns
             cell_spread lengthening_ss_pct} {
    puts [format "  %-21s %s" $key [dict get $params $key]]
}

puts ""
puts "requested point"
puts [format "  alpha %g, beta %g and T_d %.3f ns give beta %.3f at ss" \
    $alpha $beta $td_requested $beta_ss_requested]
if {$beta_ss_requested > $beta_max} {
    puts "  The requested point cannot meet the beta row $beta_max at ss."
    puts "  T_d is shortened as in the reference paper's section on RC variation."
}
if {$td_override_ns > 0} {
    puts "  T_d is given as $td_override_ns ns (td_override_ns)."
}
if {$cell_spread_override > 0} {
    puts "  The ss cell factor is given as $cell_spread_override x the ff factor (cell_spread_override)."
}

puts ""
puts "unit length passes"
puts [format "  %4s %10s %9s %11s %11s %10s" pass length_um td_ns r_unit_ohm target_ohm next_um]
foreach row $passes {
    puts [format "  %4d %10.3f %9.4f %11.2f %11.2f %10.3f" {*}$row]
}

puts ""
puts "corner factors against tt"
puts "  ngspice applies no tc1 or tc2 to the res_xhigh_po body, whose value is an"
puts "  expression of its node voltages, so the simulated R_d is flat over temperature."
puts "  The tc columns are the model text with tc1 and tc2 applied, not simulated."
puts [format "  %-12s %-4s %-5s %-5s %6s %6s  %7s %7s %7s  %8s %8s" \
    condition fet res cap temp vdd R_d C_d R_dC_d R_d_tc R_dC_d_tc]
dict for {name entry} $budget {
    dict with entry {
        puts [format "  %-12s %-4s %-5s %-5s %6.0f %6.2f  %7.4f %7.4f %7.4f  %8.4f %8.4f" \
            $name $fet $res $cap $temp_c $vdd_v $cf_rd $cf_cd $cf_rdcd $cf_rd_tc $cf_rdcd_tc]
    }
}

puts ""
puts "delay cell, inverter (n $cell_driver_wn_um um, p $cell_driver_wp_um um) into one R_d and one C_d unit,"
puts "detecting inverter (n $cell_detector_wn_um um, p $cell_detector_wp_um um), L $cell_l_um um, rise and fall averaged"
puts [format "  %-12s %9s %9s %9s %8s" condition rise_ps fall_ps mean_ps factor]
dict for {name entry} $budget {
    dict with entry {
        puts [format "  %-12s %9.1f %9.1f %9.1f %8.4f" \
            $name [expr {$rise_ns * 1e3}] [expr {$fall_ns * 1e3}] [expr {$cell_ns * 1e3}] $cf_cell]
    }
}
puts [format "  spread ss over ff %.4f" [dict get $point spread]]

puts ""
puts "charge budget in % of T_d (systematic below $systematic_limit_pct, random below $random_limit_pct at 3 sigma)"
set names [dict keys $budget]
puts [format "  %-15s%s" term [join [lmap name $names {format %12s $name}] ""]]
foreach {term kind value} [sizing::systematic_terms $inputs $rd_unit_ohm] {
    set row {}
    foreach name $names {
        set terms [sizing::systematic_terms $inputs [dict get $budget $name r_ohm]]
        set value [lindex $terms [expr {[lsearch -exact $terms $term] + 2}]]
        lappend row [format %12s [format [expr {$kind eq "spread" ? "+-%.3f" : "%.3f"}] $value]]
    }
    puts [format "  %-15s%s" $term [join $row ""]]
}
foreach sum {upper lower total} {
    puts [format "  %-15s%s" $sum [join [lmap name $names {format %12.4f [dict get $budget $name $sum]}] ""]]
}
puts [format "  %-15s%s" result [join [lmap name $names {
    format %12s [expr {[dict get $budget $name total] < $systematic_limit_pct ? "pass" : "FAIL"}]}] ""]]
puts [format "  worst locked corner %s, %.4f %%" $worst_corner $systematic_pct]
puts [format "  random: ZCD offset %.4f, mismatch %.4f, total %.4f %%  %s" \
    [dict get $random_budget offset] $mismatch_pct [dict get $random_budget total] \
    [expr {[dict get $random_budget total] < $random_limit_pct ? "pass" : "FAIL"}]]

puts ""
puts "alpha and beta (rows $alpha_min and $beta_max, design margins $alpha_margin and $beta_margin)"
puts [format "  %-12s %8s %8s %8s %8s %8s %8s  %-4s %-6s" \
    condition delay_ns start_ns alpha td_ns end_ns beta row margin]
dict for {name entry} $budget {
    dict with entry {
        puts [format "  %-12s %8.3f %8.3f %8.4f %8.4f %8.3f %8.4f  %-4s %-6s" \
            $name [expr {$alpha_delay_ns * $cf_cell}] $start_latency_ns $alpha_start $td_corner_ns \
            $end_latency_ns $beta_end [expr {[dict get $verdict row] ? "pass" : "miss"}] \
            [expr {[dict get $verdict margin] ? "pass" : "miss"}]]
    }
}
puts "  A miss at a crossing is reported only."

puts ""
set stages [dict keys [dict get $zcd_parts stages]]
puts "ZCD headroom: tail VDS at least Vdsat + $zcd_vdsat_margin_v V, every tail of the zcd schematic"
puts "  VB is IBIAS at $zcd_ibias_ua uA. The gates sit at VB in the storage and at VB + $vref2_v V x the input"
puts "  division at the crossing, with the division bounded by $zcd_division_min and $zcd_division_max."
puts "  Vdsat is the simulated operating point of each tail. The margin columns are VDS - Vdsat - $zcd_vdsat_margin_v V."
puts [format "  %-12s %-13s %6s %6s %7s %8s %7s %8s%s  %s" condition state vdd_v vb_v gate_v source_v     vds1_v vdsat1_v [join [lmap stage $stages {format " %8s" margin$stage}] ""] result]
dict for {name rows} $zcd {
    dict for {state row} $rows {
        set first [dict get $row tails 1]
        puts [format "  %-12s %-13s %6.2f %6.3f %7.3f %8.3f %7.3f %8.3f%s  %s" \
            $name $state [dict get $budget $name vdd_v] [dict get $row vb_v] [dict get $row gate_v] \
            [dict get $row source_v] [dict get $first vds] [dict get $first vdsat] \
            [join [lmap stage $stages {format " %8.3f" [dict get $row tails $stage margin]}] ""] \
            [expr {[dict get $row margin_v] >= 0 ? "pass" : "FAIL"}]]
    }
}
puts "  zcd_headroom_pass $headroom_pass"

if {[llength $failures]} {
    fail [join $failures "\nsizing: "]
}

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
