# ------------------------------------------------------------------
# zcd_stimulus.tcl  clocks and supplies of the zcd testbenches
# ------------------------------------------------------------------

namespace eval zcd {
    variable cell  zcd
    variable ports {Z VREF2 CLK1 CLK2 STORE IBIAS VC VDD VSS}

    # One cycle in ns. The storage ends 0.5 ns before clk1 falls, the
    # least that the zcd needs, so a slower clkgen only lengthens it.
    variable period_ns     10.0
    variable edge_ns       0.05
    variable clk2_fall_ns  0.0
    variable clk1_rise_ns  0.15
    variable store_rise_ns 0.30
    variable store_fall_ns 1.45
    variable clk1_fall_ns  1.95
    variable clk2_rise_ns  2.10

    variable vref1_v  0.4
    variable vref2_v  0.2
    variable ibias_ua 10.0
    variable load_ff  5.0
}

# PULSE card of a clock that rises at rise_ns and falls at fall_ns in
# every period, or is high from 0 when rise_ns is above fall_ns
proc zcd::clock {name node vdd rise_ns fall_ns} {
    variable period_ns
    variable edge_ns
    if {$rise_ns < $fall_ns} {
        set levels "0 $vdd"
        set delay $rise_ns
        set width [expr {$fall_ns - $rise_ns - $edge_ns}]
    } else {
        set levels "$vdd 0"
        set delay $fall_ns
        set width [expr {$rise_ns - $fall_ns - $edge_ns}]
    }
    return [format "%-5s %-5s 0 PULSE(%s %gn %gn %gn %gn %gn)" $name $node $levels \
        $delay $edge_ns $edge_ns $width $period_ns]
}

# Supplies, references, bias and clocks. IBIAS is an ideal current
# source from VDD, so the headroom it assumes is VDD - V(ibias).
proc zcd::sources {vdd} {
    variable vref1_v
    variable vref2_v
    variable ibias_ua
    variable clk1_rise_ns
    variable clk1_fall_ns
    variable clk2_rise_ns
    variable clk2_fall_ns
    variable store_rise_ns
    variable store_fall_ns
    variable edge_ns
    return [list \
        "VDD   vdd   0 $vdd" \
        "VR1   vref1 0 $vref1_v" \
        "VR2   vref2 0 $vref2_v" \
        [format "IB    vdd   ibias %gu" $ibias_ua] \
        [clock V1  clk1  $vdd $clk1_rise_ns $clk1_fall_ns] \
        [clock V1B clk1b $vdd $clk1_fall_ns $clk1_rise_ns] \
        [clock V2  clk2  $vdd $clk2_rise_ns $clk2_fall_ns] \
        [clock VS  store $vdd $store_rise_ns $store_fall_ns]]
}

# Instance of the zcd with its ports on the bench nets
proc zcd::instance {{z z} {vref2 vref2}} {
    variable cell
    variable load_ff
    return [list \
        "XZCD $z $vref2 clk1 clk2 store ibias vc vdd 0 $cell" \
        "CVC  vc 0 ${load_ff}f"]
}
