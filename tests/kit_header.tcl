# ------------------------------------------------------------------
# kit_header.tcl  sign-off kit header for the tests
# ------------------------------------------------------------------

# The kit files are listed one by one, apart from the sizing script's own
# reading of the kit library, so that the tests check that reading too.
proc kit_header {fet res cap temp_c vdd_v} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
    set kit [file join $pdk sky130A libs.tech combined]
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
    return [join $lines \n]
}

# The same header at a locked corner of the limits files
proc kit_corner_header {corner} {
    set table {
        tt  tt  nom   nom   27   1.80
        ss  ss  high  high  85   1.62
        ff  ff  low   low   -40  1.98
    }
    foreach {name fet res cap temp_c vdd_v} $table {
        if {$name eq $corner} {
            return [kit_header $fet $res $cap $temp_c $vdd_v]
        }
    }
    error "kit_header: no corner $corner"
}

proc kit_header_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}
