# ------------------------------------------------------------------
# sizing.test  tests of the sizing script
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root sizing sizing.tcl]
set cases   [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sizing_test_[pid]]
set pdk     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
file mkdir $scratch [file join $scratch tmp]

# Run folders of the script, kept by a failed run, go under scratch
set env(TMPDIR) [file join $scratch tmp]
set env(OMP_NUM_THREADS) 1

source [file join $root benches rc.tcl]

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------

# Run the script into its own folder and return exit code, stdout, stderr and params
proc run_sizing {name args} {
    global script scratch root
    set out [file join $scratch $name]
    file delete -force $out
    file mkdir $out
    set error_file [file join $scratch $name.stderr]
    set code 0
    if {[catch {exec [info nameofexecutable] $script --out $out {*}$args 2> $error_file} stdout options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code -1
        }
    }
    set channel [open $error_file r]
    set stderr [string trim [read $channel]]
    close $channel

    set params {}
    set params_file [file join $out params.tcl]
    if {$code == 0 && [file exists $params_file]} {
        set ::sizing_params {}
        uplevel #0 [list source $params_file]
        set params $::sizing_params
    }
    return [dict create code $code stdout $stdout stderr $stderr params $params out $out]
}

proc param {run key} {
    return [dict get $run params $key]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc near_ratio {value expected tolerance} {
    return [expr {abs($value / double($expected) - 1.0) <= $tolerance}]
}

proc report_line {run section condition} {
    set text [dict get $run stdout]
    set start [string first $section $text]
    if {$start < 0} {
        return ""
    }
    foreach line [split [string range $text $start end] "\n"] {
        if {[lindex $line 0] eq $condition} {
            return $line
        }
    }
    return ""
}

proc write_inputs {name text} {
    set file [file join $::scratch $name.dict]
    set channel [open $file w]
    puts $channel $text
    close $channel
    return $file
}

# Header of the sign-off tool for one condition, written out file by file
proc kit_header_file {name fet res cap temp_c vdd_v} {
    set kit [file join $::pdk sky130A libs.tech combined]
    set rescap [string map {nom typical} "res_${res}__cap_${cap}"]
    set lines {
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    }
    foreach path [list \
        continuous/parameters_fet_$fet.spice continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice continuous/models_global.spice \
        continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
        continuous/models_resistors.spice continuous/models_capacitors.spice \
        corners/$fet.spice corners/$fet/specialized_cells.spice \
        rescap/$rescap.spice rescap/${rescap}__lin.spice] {
        lappend lines ".include [file join $kit $path]"
    }
    lappend lines ".option seed=1" ".temp $temp_c" ".param vdd=$vdd_v"
    set file [file join $::scratch header_$name.spice]
    set channel [open $file w]
    puts $channel [join $lines "\n"]
    close $channel
    return $file
}

# One R_d unit and one C_d unit through the rc bench's own deck
proc unit_figures {name fet res cap temp_c vdd_v length_um} {
    set folder [file join $::scratch units_$name]
    file mkdir $folder
    rc::spiceinit $folder
    set header [kit_header_file $name $fet $res $cap $temp_c $vdd_v]
    return [rc::unit_values $folder $header \
        [dict create model sky130_fd_pr__res_xhigh_po_1p41 w_um 1.41 l_um $length_um] \
        [dict create w_um 5.42 l_um 5.42]]
}

# One full run with the design inputs, shared by the tests below
set nominal [run_sizing nominal]

# ------------------------------------------------------------------
# pulse width and R_d C_d target
# ------------------------------------------------------------------

test sizing-1.1 {nominal run succeeds and writes both files} -body {
    list [dict get $nominal code] \
        [file exists [file join [dict get $nominal out] params.tcl]] \
        [file exists [file join [dict get $nominal out] params.spice]]
} -result {0 1 1}

test sizing-1.2 {both files open with the generated-by line} -body {
    set heads {}
    foreach name {params.tcl params.spice} {
        set channel [open [file join [dict get $nominal out] $name] r]
        gets $channel line
        close $channel
        lappend heads [regexp {Generated by sizing/sizing\.tcl.*Do not edit} $line]
    }
    set heads
} -result {1 1}

test sizing-1.3 {T_d from the printed factors, alpha 0.16 at ff and beta 0.84 at ss} -body {
    # alpha delay = (0.16 x 10 ns - 0.10 ns) / cell factor at ff
    # alpha at ss = (alpha delay x cell factor at ss + 0.25 ns) / 10 ns
    # T_d = ((0.84 - alpha at ss) x 10 ns - 0.20 ns) / (R_d C_d factor at ss x (1 + upper sum at ss))
    set delay [expr {(0.16 * 10 - 0.10) / [param $nominal cf_ff_cell]}]
    set alpha_ss [expr {($delay * [param $nominal cf_ss_cell] + 0.25) / 10}]
    set td [expr {((0.84 - $alpha_ss) * 10 - 0.20)
                  / ([param $nominal cf_ss_rdcd] * (1 + [param $nominal budget_upper_ss_pct] / 100))}]
    list [near [param $nominal td_ns] $td 1e-3] \
        [expr {[param $nominal td_ns] > 3.4 && [param $nominal td_ns] < 3.8}]
} -result {1 1}

test sizing-1.4 {R_d C_d target from eq. (1)} -body {
    # R_d C_d = T_d / ln(0.4 / 0.2)
    near [param $nominal rdcd_target_ns] [expr {[param $nominal td_ns] / log(2.0)}] 1e-5
} -result 1

test sizing-1.5 {drawn R_d C_d lands on the target within the length grid} -body {
    # One 0.005 um step of L on a 1.354 um wide 2 kohm/sq body is 7.4 ohm, 0.14 % of R_d
    set drawn [expr {[param $nominal rd_unit_ohm] * [param $nominal cd_ff] * 1e-6}]
    list [near [param $nominal rdcd_ns] $drawn 1e-5] \
        [near_ratio [param $nominal rdcd_ns] [param $nominal rdcd_target_ns] 0.0014] \
        [expr {abs([param $nominal rd_unit_l_um] / 0.005 - round([param $nominal rd_unit_l_um] / 0.005)) < 1e-6}]
} -result {1 1 1}

test sizing-1.6 {params.spice carries the numeric keys of params.tcl} -body {
    set channel [open [file join [dict get $nominal out] params.spice] r]
    set text [read $channel]
    close $channel
    set missing {}
    dict for {key value} [dict get $nominal params] {
        if {[string is double -strict $value] && ![regexp -line "^\\.param $key=" $text]} {
            lappend missing $key
        }
    }
    set missing
} -result {}

test sizing-1.7 {C_z and node x inputs pass through unchanged} -body {
    set file [write_inputs cz {cz_unit_w_um 3.25 cz_unit_l_um 2.75 cz_rows 2 cz_cols 3 cx_extra_ff 37.5}]
    set run [run_sizing cz --inputs $file]
    set channel [open [file join [dict get $run out] params.spice] r]
    set text [read $channel]
    close $channel
    set found {}
    foreach key {cz_unit_w_um cz_unit_l_um cz_rows cz_cols cx_extra_ff} {
        regexp -line "^\\.param $key=(\\S+)$" $text -> spice
        lappend found [param $run $key] $spice
    }
    list [dict get $run code] $found \
        [param $nominal cz_unit_w_um] [param $nominal cz_unit_l_um] [param $nominal cz_rows] \
        [param $nominal cz_cols] [param $nominal cx_extra_ff]
} -result {0 {3.25 3.25 2.75 2.75 2 2 3 3 37.5 37.5} 4.0 4.0 1 2 62.4}

# Hand figure from the written R_d and C_d and the two load inputs
#   0.2 V / (R_d (C_d + 62.4 fF + 77.1 fF))
test sizing-1.13 {crossing slope counts the load on X and on Z} -body {
    set total_ff [expr {[param $nominal cd_ff] + 62.4 + 77.1}]
    set hand [expr {200.0 / ([param $nominal rd_ohm] * $total_ff * 1e-6)}]
    list [expr {abs([param $nominal slope_mv_per_ns] / $hand - 1.0) < 1e-4}] \
        [expr {[param $nominal slope_mv_per_ns] < 200.0 / [param $nominal rdcd_ns]}] \
        [param $nominal cz_load_ff]
} -result {1 1 77.1}

test sizing-1.8 {keys read by the layouts and benches, and the new keys, are written} -body {
    set missing {}
    foreach key {
        rd_model rd_unit_w_um rd_unit_l_um rd_units cd_unit_w_um cd_unit_l_um cd_units cd_rows
        cd_cols cd_unit_ff cd_ff vref1_v vref2_v ts_ns td_ns slope_mv_per_ns s1_w_um s1_fingers
        s1d_w_um s1d_fingers s2_w_um s2_fingers s3_w_um s4_w_um switch_l_um rf_units
        zcd_pair_w_um zcd_pair_l_um
        cf_ss_rd cf_ss_rdcd cf_ss_rd_tc cf_ss_rdcd_tc cf_ss_cell cell_tt_ns cell_ss_rise_ns
        cell_ff_fall_ns cell_spread alpha_start_ss_cold beta_end_ff_hot td_ss_ns
        budget_systematic_pct budget_systematic_ss_pct budget_random_pct lengthening_ss_pct
    } {
        if {![dict exists [dict get $nominal params] $key]} {
            lappend missing $key
        }
    }
    set missing
} -result {}

test sizing-1.9 {R_f, feedback current and charge follow the simulated R_d} -body {
    # q = VREF3 C_d ln 2 R_d / R_f = 0.3 V x C_d x ln 2 / 4, independent of the unit length
    set rf [expr {4 * [param $nominal rd_unit_ohm]}]
    set ifb [expr {0.3 / $rf * 1e6}]
    list [near [param $nominal rf_ohm] $rf 0.01] \
        [near_ratio [param $nominal ifb_ua] $ifb 1e-5] \
        [near_ratio [param $nominal q_fc] [expr {$ifb * [param $nominal td_drawn_ns]}] 1e-5] \
        [near_ratio [param $nominal q_fc] [expr {0.3 * [param $nominal cd_ff] * log(2.0) / 4}] 1e-4]
} -result {1 1 1 1}

test sizing-1.10 {alpha delay and stage count from the cell delays} -body {
    set delay [expr {(0.16 * 10 - 0.10) / [param $nominal cf_ff_cell]}]
    list [near [param $nominal alpha_delay_ns] $delay 2e-4] \
        [near [param $nominal delay_stage_ns] [param $nominal cell_tt_ns] 1e-4] \
        [expr {[param $nominal delay_stages] == round($delay / [param $nominal cell_tt_ns])}] \
        [near [param $nominal alpha_start_ff] 0.16 1e-4] \
        [near [param $nominal alpha_start_tt] [expr {($delay + 0.20) / 10}] 1e-4]
} -result {1 1 1 1 1}

test sizing-1.11 {requested point is reported as unable to meet the beta row at ss} -body {
    set text [dict get $nominal stdout]
    list [param $nominal alpha] [param $nominal beta] [param $nominal td_requested_ns] \
        [expr {[param $nominal beta_ss_requested] > 0.85}] \
        [regexp {requested point cannot meet the beta row 0\.85 at ss} $text] \
        [regexp {T_d is shortened as in the reference paper's section on RC variation} $text]
} -result {0.2 0.7 5.000000 1 1 1}

test sizing-1.12 {unit length passes stop when the length repeats} -body {
    set text [dict get $nominal stdout]
    set start [string first "unit length passes" $text]
    set rows {}
    foreach line [lrange [split [string range $text $start end] "\n"] 2 end] {
        if {![string is integer -strict [lindex $line 0]]} {
            break
        }
        lappend rows $line
    }
    set last [lindex $rows end]
    list [expr {[llength $rows] >= 2 && [llength $rows] <= 6}] \
        [expr {[lindex $last 1] == [lindex $last end]}] \
        [expr {[lindex $last 1] == [param $nominal rd_unit_l_um]}] \
        [expr {[param $nominal sizing_passes_run] == [llength $rows]}]
} -result {1 1 1 1}

# ------------------------------------------------------------------
# corner factors from ngspice
# ------------------------------------------------------------------

# The test simulates its own R_d and C_d units with the rc bench's deck
set length [param $nominal rd_unit_l_um]
set units_tt [unit_figures tt tt nom  nom   27 1.80 $length]
set units_ss [unit_figures ss ss high high  85 1.62 $length]
set units_ff [unit_figures ff ff low  low  -40 1.98 $length]

test sizing-2.1 {ss factor against two ngspice figures of each unit} -body {
    set rd [expr {[dict get $units_ss r_ohm] / [dict get $units_tt r_ohm]}]
    set cd [expr {[dict get $units_ss c_ff] / [dict get $units_tt c_ff]}]
    list [near_ratio [param $nominal cf_ss_rd] $rd 1e-3] \
        [near_ratio [param $nominal cf_ss_cd] $cd 1e-3] \
        [near_ratio [param $nominal cf_ss_rdcd] [expr {$rd * $cd}] 1e-3] \
        [near [param $nominal cf_ss_rdcd] 1.324 0.01]
} -result {1 1 1 1}

test sizing-2.2 {ff factor against two ngspice figures of each unit} -body {
    set rd [expr {[dict get $units_ff r_ohm] / [dict get $units_tt r_ohm]}]
    set cd [expr {[dict get $units_ff c_ff] / [dict get $units_tt c_ff]}]
    list [near_ratio [param $nominal cf_ff_rd] $rd 1e-3] \
        [near_ratio [param $nominal cf_ff_cd] $cd 1e-3] \
        [near_ratio [param $nominal cf_ff_rdcd] [expr {$rd * $cd}] 1e-3] \
        [near [param $nominal cf_ff_rdcd] 0.731 0.01]
} -result {1 1 1 1}

test sizing-2.3 {R_d and C_d units are the ngspice figures at tt} -body {
    list [near_ratio [param $nominal rd_unit_ohm] [dict get $units_tt r_ohm] 1e-4] \
        [near_ratio [param $nominal cd_unit_ff] [dict get $units_tt c_ff] 1e-4] \
        [near_ratio [param $nominal rd_unit_ss_ohm] [dict get $units_ss r_ohm] 1e-4]
} -result {1 1 1}

# Hand calculation of the tc column for the 1.41 um unit, written out from
# the sky130A res_xhigh_po and cap_mim_m3_1 expressions
#   weff  = w - 0.056 + 2 sw_polycd, leff = l - 0.0592
#   rhead = 188.2 / (weff + 1.41) x sw_poly_head_res, two heads
#   rbody = rs x leff / weff
#   body temperature factor 1 + tc1 dT + 2.7e-6 dT^2 with tc1 = -1.47e-3 - 5e-7 rs, tnom 25
#   head temperature factor 1 - 4.3e-4 dT - 1.3e-5 dT^2, tnom 25
#   C unit = ca (w + dw)(l + dw)
proc hand_rd {l rs head polycd temp} {
    set weff  [expr {1.41 - 0.056 + 2 * $polycd}]
    set leff  [expr {$l - 0.0592}]
    set dt    [expr {$temp - 25.0}]
    set body  [expr {$rs * $leff / $weff * (1 + (-1.47e-3 - 5e-7 * $rs) * $dt + 2.7e-6 * $dt * $dt)}]
    set heads [expr {2 * 188.2 / ($weff + 1.41) * $head * (1 - 4.3e-4 * $dt - 1.3e-5 * $dt * $dt)}]
    return [expr {$body + $heads}]
}
proc hand_cd {ca dw} {
    return [expr {$ca * (5.42 + $dw) * (5.42 + $dw)}]
}

test sizing-2.4 {tc column at ss and ff against the hand calculation} -body {
    # ss: rs 2300, head 1.125, polycd +5.5e-9, 85 C; ca 2.23e-15, dw 0.245 um
    # ff: rs 1700, head 0.875, polycd -5.5e-9, -40 C; ca 1.78e-15, dw 0.055 um
    # tt: rs 2000, head 1.0, polycd 0, 27 C; ca 2e-15, dw 0.15 um
    set tt [expr {[hand_rd $length 2000 1.0 0 27] * [hand_cd 2e-15 0.15]}]
    set ss [expr {[hand_rd $length 2300 1.125 5.5e-9 85] * [hand_cd 2.23e-15 0.245]}]
    set ff [expr {[hand_rd $length 1700 0.875 -5.5e-9 -40] * [hand_cd 1.78e-15 0.055]}]
    list [near [param $nominal cf_ss_rdcd_tc] [expr {$ss / $tt}] 5e-4] \
        [near [param $nominal cf_ff_rdcd_tc] [expr {$ff / $tt}] 5e-4] \
        [near [param $nominal cf_tt_rdcd_tc] 1.0 1e-6] \
        [near [param $nominal cf_ss_rdcd_tc] 1.138 0.005]
} -result {1 1 1 1}

test sizing-2.5 {simulated R_d is flat over temperature, the tc column is not, and both are labelled} -body {
    set text [dict get $nominal stdout]
    list [near_ratio [param $nominal cf_ss_cold_rd] [param $nominal cf_ss_rd] 3e-3] \
        [expr {[param $nominal cf_ss_cold_rd_tc] / [param $nominal cf_ss_rd_tc] > 1.3}] \
        [regexp {ngspice applies no tc1 or tc2 to the res_xhigh_po body} $text] \
        [regexp {tc columns are the model text with tc1 and tc2 applied, not simulated} $text]
} -result {1 1 1 1}

test sizing-2.6 {cell delay is the mean of both edges and its factor is against tt} -body {
    set wrong {}
    foreach name {tt ss ff ss_cold ff_hot ss_fastpass ff_slowpass} {
        set mean [expr {([param $nominal cell_${name}_rise_ns] + [param $nominal cell_${name}_fall_ns]) / 2}]
        if {![near [param $nominal cell_${name}_ns] $mean 2e-5]
            || ![near [param $nominal cf_${name}_cell] [expr {$mean / [param $nominal cell_tt_ns]}] 2e-4]} {
            lappend wrong $name
        }
    }
    list $wrong \
        [near [param $nominal cell_spread] [expr {[param $nominal cf_ss_cell] / [param $nominal cf_ff_cell]}] 1e-3] \
        [expr {[param $nominal cf_ss_cell] > 1.0 && [param $nominal cf_ff_cell] < 1.0}] \
        [expr {[param $nominal cell_spread] > [param $nominal cf_ss_rdcd] / [param $nominal cf_ff_rdcd]}]
} -result {{} 1 1 1}

# ------------------------------------------------------------------
# ZCD headroom inequality
# ------------------------------------------------------------------

set short_pair [run_sizing short_pair --inputs [file join $cases sizing_zcd_short_pair.dict]]
set plan_pair [run_sizing plan_pair --inputs [file join $cases sizing_zcd_plan_pair.dict]]
set vref2_past [run_sizing vref2_past --inputs [file join $cases sizing_zcd_vref2_past.dict]]

test sizing-3.1 {ss headroom passes with the plan references and a 0.18 um pair} -body {
    list [dict get $short_pair code] \
        [expr {[param $short_pair zcd_headroom_ss_v] >= 0}] \
        [lindex [report_line $short_pair "ZCD headroom" ss] end]
} -result {0 1 pass}

test sizing-3.2 {ss margin is the inequality on the written threshold} -body {
    # margin = 1.62 - (0.2 + |Vth| + 0.1 + 0.5)
    set vth [param $short_pair zcd_vth_ss_v]
    near [param $short_pair zcd_headroom_ss_v] [expr {1.62 - (0.2 + $vth + 0.1 + 0.5)}] 2e-4
} -result 1

test sizing-3.3 {VREF2 raised just past the ss margin fails} -body {
    # The 0.18 um pair keeps under 70 mV at ss, so VREF2 at 0.27 V must go negative
    list [expr {[param $short_pair zcd_headroom_ss_v] < 0.07}] \
        [dict get $vref2_past code] \
        [expr {[param $vref2_past zcd_headroom_ss_v] < 0}] \
        [expr {[param $vref2_past zcd_headroom_ss_v] > -0.02}] \
        [param $vref2_past zcd_headroom_pass] \
        [lindex [report_line $vref2_past "ZCD headroom" ss] end]
} -result {1 0 1 1 0 FAIL}

# A flag that read one row only, or the last row, would pass one of the
# two orders below.
test sizing-3.4 {flag reads a failure that comes before a passing condition} -body {
    # 0.35 um pair: ss fails, and ff_slowpass, the last condition, passes
    list [expr {[param $plan_pair zcd_headroom_ss_v] < 0}] \
        [expr {[param $plan_pair zcd_headroom_ff_slowpass_v] >= 0}] \
        [param $plan_pair zcd_headroom_pass]
} -result {1 1 0}

test sizing-3.6 {flag reads a failure that comes after a passing condition} -body {
    # 0.18 um pair of the design: ss passes, ss_cold after it fails
    list [expr {[param $nominal zcd_headroom_ss_v] >= 0}] \
        [expr {[param $nominal zcd_headroom_ss_cold_v] < 0}] \
        [expr {[param $nominal zcd_headroom_ff_slowpass_v] >= 0}] \
        [param $nominal zcd_headroom_pass] \
        [lindex [report_line $nominal "ZCD headroom" ss_cold] end] \
        [lindex [report_line $nominal "ZCD headroom" ss] end]
} -result {1 1 1 0 FAIL pass}

test sizing-3.5 {pair longer than 0.35 um is refused} -body {
    set run [run_sizing long_pair --inputs [file join $cases sizing_zcd_long_pair.dict]]
    list [dict get $run code] [string match "*zcd_pair_l_um*at most 0.35*" [dict get $run stderr]]
} -result {1 1}

# ------------------------------------------------------------------
# input limits
# ------------------------------------------------------------------

test sizing-4.1 {beta equal to alpha fails} -body {
    set run [run_sizing beta_equal --inputs [file join $cases sizing_beta_equal.dict]]
    list [dict get $run code] [string match "*beta*must be above alpha*" [dict get $run stderr]]
} -result {1 1}

test sizing-4.2 {VREF1 / VREF2 equal to one fails} -body {
    set run [run_sizing ratio_one --inputs [file join $cases sizing_ratio_one.dict]]
    list [dict get $run code] [string match "*vref1_v / vref2_v must be above 1*" [dict get $run stderr]]
} -result {1 1}

test sizing-4.3 {zero sample rate fails} -body {
    set run [run_sizing rate_zero --inputs [file join $cases sizing_rate_zero.dict]]
    list [dict get $run code] [string match "*input fs_hz must be positive*" [dict get $run stderr]]
} -result {1 1}

test sizing-4.4 {negative sample rate fails} -body {
    set run [run_sizing rate_negative --inputs [file join $cases sizing_rate_negative.dict]]
    list [dict get $run code] [string match "*input fs_hz must be positive*" [dict get $run stderr]]
} -result {1 1}

test sizing-4.5 {every count and size refuses zero and a negative value} -body {
    set escaped {}
    foreach key {cd_units cd_rows rd_units rf_units ci_units cd_unit_w_um rd_unit_w_um
                 s1_w_um s2_fingers switch_l_um zcd_ibias_ua zcd_total_ua} {
        foreach value {0 -1} {
            set file [file join $::scratch limit_$key.dict]
            set channel [open $file w]
            puts $channel "$key $value"
            close $channel
            set run [run_sizing limit_$key --inputs $file]
            if {[dict get $run code] != 1 || ![string match "*input $key must be positive*" [dict get $run stderr]]} {
                lappend escaped $key=$value
            }
        }
    }
    set escaped
} -result {}

test sizing-4.6 {fractional count fails} -body {
    set file [file join $::scratch fractional.dict]
    set channel [open $file w]
    puts $channel "rf_units 4.5"
    close $channel
    set run [run_sizing fractional --inputs $file]
    list [dict get $run code] [string match "*rf_units must be a whole count*" [dict get $run stderr]]
} -result {1 1}

test sizing-4.7 {C_d array shape must match the unit count} -body {
    set file [file join $::scratch shape.dict]
    set channel [open $file w]
    puts $channel "cd_rows 3"
    close $channel
    set run [run_sizing shape --inputs $file]
    list [dict get $run code] [string match "*cd_rows x cd_cols*" [dict get $run stderr]]
} -result {1 1}

test sizing-4.8 {feedback references out of order, swapped or off centre fail} -body {
    set messages {}
    foreach {name text expected} {
        order   {vrefp_v 0.4}             {sizing: inputs vrefp_v > vcm_v > vrefn_v must hold, got 0.4 0.5 0.2}
        swapped {vrefp_v 0.2 vrefn_v 0.8} {sizing: inputs vrefp_v > vcm_v > vrefn_v must hold, got 0.2 0.5 0.8}
        centre  {vrefn_v 0.1}             {sizing: inputs vrefp_v and vrefn_v must sit symmetric about vcm_v within 1 mV}
    } {
        set file [file join $::scratch refs_$name.dict]
        set channel [open $file w]
        puts $channel $text
        close $channel
        set run [run_sizing refs_$name --inputs $file]
        lappend messages $name [dict get $run code] [expr {[dict get $run stderr] eq $expected}]
    }
    set messages
} -result {order 1 1 swapped 1 1 centre 1 1}

test sizing-4.9 {beta at one fails} -body {
    set file [file join $::scratch beta_one.dict]
    set channel [open $file w]
    puts $channel "beta 1"
    close $channel
    set run [run_sizing beta_one --inputs $file]
    list [dict get $run code] [string match "*beta must be below 1*" [dict get $run stderr]]
} -result {1 1}

# ------------------------------------------------------------------
# inputs file and kit faults
# ------------------------------------------------------------------

test sizing-5.1 {garbled inputs file fails} -body {
    set run [run_sizing garbled --inputs [file join $cases sizing_garbled.dict]]
    list [dict get $run code] [string match "*is not a Tcl dict*" [dict get $run stderr]]
} -result {1 1}

test sizing-5.2 {missing inputs file fails} -body {
    set run [run_sizing missing --inputs [file join $cases sizing_no_such_file.dict]]
    list [dict get $run code] [string match "*does not exist*" [dict get $run stderr]]
} -result {1 1}

test sizing-5.3 {unknown key fails} -body {
    set run [run_sizing unknown --inputs [file join $cases sizing_unknown_key.dict]]
    list [dict get $run code] [string match "*unknown key betta*" [dict get $run stderr]]
} -result {1 1}

test sizing-5.4 {value that is not a number fails} -body {
    set run [run_sizing not_number --inputs [file join $cases sizing_not_number.dict]]
    list [dict get $run code] [string match "*input alpha is not a number*" [dict get $run stderr]]
} -result {1 1}

test sizing-5.5 {unknown kit fails} -body {
    set run [run_sizing nokit --inputs [file join $cases sizing_nokit.dict]]
    list [dict get $run code] [string match "*nokit*does not exist*" [dict get $run stderr]]
} -result {1 1}

test sizing-5.6 {kit file without a needed parameter fails} -body {
    # Copy the files the script reads and drop sw_cap_mim_dw from the high cap corner
    set kit [file join $::scratch kit]
    set source [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech combined]
    file mkdir [file join $kit continuous] [file join $kit rescap]
    foreach name [glob -tails -directory [file join $source continuous] models_resistors.spice \
                      models_capacitors.spice parameters_*.spice] {
        file copy -force [file join $source continuous $name] [file join $kit continuous $name]
    }
    file copy -force [file join $source rescap sky130_fd_pr__model__res.model.spice] [file join $kit rescap]
    set path [file join $kit continuous parameters_cap_high.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    foreach line [split $text "\n"] {
        if {![string match "*sw_cap_mim_dw*" $line]} {
            puts $channel $line
        }
    }
    close $channel

    set file [file join $::scratch stripped_kit.dict]
    set channel [open $file w]
    puts $channel [list model_dir $kit]
    close $channel
    set run [run_sizing stripped_kit --inputs $file]
    list [dict get $run code] [string match "*sw_cap_mim_dw not found*parameters_cap_high*" [dict get $run stderr]]
} -result {1 1}

# ------------------------------------------------------------------
# design targets and budget inputs
# ------------------------------------------------------------------

test sizing-4.10 {targets, V0 and the overrides refuse values out of range before any run} -body {
    set messages {}
    foreach {name text expected} {
        targets  {alpha_target 0.5 beta_target 0.4}  {*alpha_target < beta_target < 1*}
        v0_low   {v0_v 0.2}                          {*v0_v must lie above vref2_v*}
        v0_high  {v0_v 0.41}                         {*v0_v must lie above vref2_v*}
        td       {td_override_ns -1}                 {*td_override_ns must not be negative*}
        spread   {cell_spread_override -2}           {*cell_spread_override must not be negative*}
        passes   {sizing_passes 2.5}                 {*sizing_passes must be a whole count*}
        latency  {start_latency_ff_ns 1.6}           {*alpha_target x Ts is shorter than start_latency_ff_ns*}
    } {
        set folders [llength [glob -nocomplain -directory $::env(TMPDIR) sizing_*]]
        set run [run_sizing input_$name --inputs [write_inputs input_$name $text]]
        lappend messages $name [dict get $run code] [string match $expected [dict get $run stderr]] \
            [expr {[llength [glob -nocomplain -directory $::env(TMPDIR) sizing_*]] - $folders}]
    }
    set messages
} -result {targets 1 1 0 v0_low 1 1 0 v0_high 1 1 0 td 1 1 0 spread 1 1 0 passes 1 1 0 latency 1 1 0}

test sizing-5.7 {an ngspice error fails the run and names the log} -body {
    # A 0.01 um cell length has no model bin
    set run [run_sizing no_bin --inputs [write_inputs no_bin {cell_l_um 0.01}]]
    list [dict get $run code] [string match "*ngspice failed on *pass1_tt.sp, see *pass1_tt.log*" [dict get $run stderr]] \
        [file exists [file join [dict get $run out] params.tcl]]
} -result {1 1 0}

test sizing-5.8 {a unit length that has not settled within the passes fails} -body {
    # One pass cannot show a repeated length
    set run [run_sizing one_pass --inputs [write_inputs one_pass {sizing_passes 1}]]
    list [dict get $run code] \
        [string match "*did not settle on its 0.005 um grid within 1 passes*" [dict get $run stderr]]
} -result {1 1}

# ------------------------------------------------------------------
# alpha and beta rows and the charge budget
# ------------------------------------------------------------------

test sizing-6.1 {nominal design sits on both margins and passes every locked row} -body {
    set verdicts {}
    foreach name {tt ss ff} {
        set line [report_line $nominal "alpha and beta" $name]
        lappend verdicts [param $nominal row_pass_$name] [param $nominal margin_pass_$name] \
            [lrange $line end-1 end]
    }
    list [near [param $nominal alpha_start_ff] 0.16 1e-4] [near [param $nominal beta_end_ss] 0.84 1e-4] \
        {*}$verdicts
} -result {1 1 1 1 {pass pass} 1 1 {pass pass} 1 1 {pass pass}}

test sizing-6.2 {alpha 0.159 at ff is a miss and fails} -body {
    set run [run_sizing alpha_past --inputs [file join $cases sizing_alpha_past.dict]]
    list [dict get $run code] [dict get $run stderr] \
        [lrange [report_line $run "alpha and beta" ff] end-1 end] \
        [file exists [file join [dict get $run out] params.tcl]]
} -result {1 {sizing: alpha at ff is 0.1590, below the design margin 0.16} {pass miss} 0}

test sizing-6.3 {beta 0.841 at ss is a miss and fails} -body {
    set run [run_sizing beta_past --inputs [file join $cases sizing_beta_past.dict]]
    list [dict get $run code] [dict get $run stderr] \
        [lrange [report_line $run "alpha and beta" ss] end-1 end]
} -result {1 {sizing: beta at ss is 0.8410, above the design margin 0.84} {pass miss}}

test sizing-6.4 {systematic budget just past 2.5 % fails at every locked corner} -body {
    # lower sum = -(1.096 + 1.0 + 0.3) - 0.1 - 100 exp(-10) + 25 / R_d - 100 / (4 R_d) = -2.5005 %
    set run [run_sizing systematic_past --inputs [file join $cases sizing_systematic_past.dict]]
    set lines [split [dict get $run stderr] "\n"]
    list [dict get $run code] [llength $lines] \
        [string match "sizing: systematic charge budget at tt is 2.5005 %, not below 2.5 %" [lindex $lines 0]] \
        [lindex [report_line $run "charge budget" total] 2]
} -result {1 3 1 2.5005}

test sizing-6.5 {random budget just past 2.3 % fails} -body {
    # 3 x 0.894 mV / (0.2 V x ln(0.36 / 0.2)) = 2.2814 %, with 0.3 % by root sum of squares 2.3011 %
    set run [run_sizing random_past --inputs [file join $cases sizing_random_past.dict]]
    list [dict get $run code] [dict get $run stderr]
} -result {1 {sizing: random charge budget is 2.3011 % at 3 sigma, not below 2.3 %}}

test sizing-6.6 {budgets just inside both limits pass} -body {
    set run [run_sizing budget_inside --inputs [file join $cases sizing_budget_inside.dict]]
    list [dict get $run code] \
        [expr {[param $run budget_systematic_pct] < 2.5 && [param $run budget_systematic_pct] > 2.499}] \
        [expr {[param $run budget_random_pct] < 2.3 && [param $run budget_random_pct] > 2.298}]
} -result {0 1 1}

test sizing-6.7 {cell spread 2.05 with T_d 4.0 ns misses beta at ss} -body {
    # alpha at ss = (1.5 ns x 2.05 + 0.25 ns) / 10 ns = 0.3325, and
    # beta at ss = 0.3325 + (4.0 ns x 1.323 x 1.022 + 0.2 ns) / 10 ns, near 0.89
    set run [run_sizing r15 --inputs [file join $cases sizing_r15.dict]]
    set line [report_line $run "alpha and beta" ss]
    list [dict get $run code] \
        [regexp {^sizing: beta at ss is 0\.8[6-9]\d\d, above the design margin 0\.84$} [dict get $run stderr]] \
        [near [lindex $line 3] 0.3325 2e-4] [expr {[lindex $line 6] > 0.86 && [lindex $line 6] < 0.91}] \
        [lrange $line end-1 end] [near [lindex [report_line $run "alpha and beta" tt] 4] 4.0 1e-6]
} -result {1 1 1 1 {miss miss} 1}

test sizing-6.8 {a miss at a crossing is reported and the run passes} -body {
    # The delay cell is slower at ss and -40 C than at ss and 85 C, while R_d C_d is the same
    list [dict get $nominal code] [param $nominal margin_pass_ss_cold] \
        [lrange [report_line $nominal "alpha and beta" ss_cold] end-1 end] \
        [expr {[param $nominal beta_end_ss_cold] > 0.84}]
} -result {0 0 {miss miss} 1}

test sizing-6.9 {lengthening at ss is the upper systematic sum, not the larger side} -body {
    list [near [param $nominal lengthening_ss_pct] [param $nominal budget_upper_ss_pct] 1e-4] \
        [expr {abs([param $nominal budget_lower_ss_pct]) > [param $nominal budget_upper_ss_pct]}] \
        [near [param $nominal budget_systematic_ss_pct] [expr {abs([param $nominal budget_lower_ss_pct])}] 1e-4]
} -result {1 1 1}

# ------------------------------------------------------------------
# picks over sides, corners and conditions, in both orders
# ------------------------------------------------------------------

# The arithmetic is read from the script itself, which stops before its run
set arithmetic [interp create]
$arithmetic eval [list source $script]

test sizing-7.1 {systematic total takes the larger side whichever it is} -body {
    list [$arithmetic eval {sizing::systematic {a spread 1.0 b signed 0.5}}] \
        [$arithmetic eval {sizing::systematic {a spread 1.0 b signed -0.5}}]
} -result {{upper 1.5 lower -0.5 total 1.5} {upper 0.5 lower -1.5 total 1.5}}

test sizing-7.2 {worst corner is found first, in the middle and last} -body {
    list [$arithmetic eval {sizing::worst {tt 2.4 ss 2.1 ff 2.2}}] \
        [$arithmetic eval {sizing::worst {tt 2.1 ss 2.4 ff 2.2}}] \
        [$arithmetic eval {sizing::worst {tt 2.1 ss 2.2 ff 2.4}}]
} -result {tt ss ff}

test sizing-7.3 {locked misses are found first and last, and crossings are left out} -body {
    set miss {row 1 margin 0}
    set pass {row 1 margin 1}
    list [$arithmetic eval [list sizing::locked_misses [list tt $miss ss $pass ff $pass ss_cold $miss] {tt ss ff}]] \
        [$arithmetic eval [list sizing::locked_misses [list ss_cold $miss tt $pass ss $pass ff $miss] {tt ss ff}]]
} -result {tt ff}

test sizing-7.4 {verdict on the margins passes and just past fails, alpha and beta alone} -body {
    list [$arithmetic eval {sizing::verdict 0.16 0.84 0.15 0.85 0.01}] \
        [$arithmetic eval {sizing::verdict 0.1599 0.84 0.15 0.85 0.01}] \
        [$arithmetic eval {sizing::verdict 0.16 0.8401 0.15 0.85 0.01}] \
        [$arithmetic eval {sizing::verdict 0.149 0.70 0.15 0.85 0.01}] \
        [$arithmetic eval {sizing::verdict 0.30 0.851 0.15 0.85 0.01}]
} -result {{row 1 margin 1} {row 1 margin 0} {row 1 margin 0} {row 0 margin 0} {row 0 margin 0}}

test sizing-7.5 {random terms add as a root sum of squares} -body {
    set result [$arithmetic eval {sizing::random {zcd_offset_sigma_mv 0.75 vref2_v 0.2 v0_v 0.36 mismatch_pct 0.3}}]
    set offset [expr {100 * 3 * 0.75e-3 / (0.2 * log(1.8))}]
    list [near [dict get $result offset] $offset 1e-9] \
        [near [dict get $result total] [expr {hypot($offset, 0.3)}] 1e-9] \
        [near [dict get $result total] 1.9373 1e-4]
} -result {1 1 1}

test sizing-7.6 {a budget term of unknown kind is refused} -body {
    $arithmetic eval {sizing::systematic {a spread 1.0 b both 0.5}}
} -returnCodes error -result {budget term b has kind both, not spread or signed}

interp delete $arithmetic
file delete -force $scratch
cleanupTests
