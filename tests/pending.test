# ------------------------------------------------------------------
# pending.test  open items that must stand in signoff/pending
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pending_test_[pid]]

# Targets of the planted faults, from the fault table of the plan
# (section 10). The guard ring faults are left out, because their
# target is the project's own ring check.
set fault_targets {
    cd_half            spec:rc
    cd_half            spec:charge_error
    rd_open            spec:rc
    rd_open            spec:pulse_end_beta
    rd_open            lvs
    zcd_inputs_swapped spec:zcd_delay
    zcd_inputs_swapped spec:charge_error
    zcd_inputs_swapped spec:pulse_end_beta
    clk2_delay_short   spec:pulse_start_alpha
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of a pending list as key and reason
proc pending_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "pending row without a reason: $line"
        }
        lappend rows $key $reason
    }
    return $rows
}

# Conditions of each FAIL line of the sizing output that no pending row
# names together with the title of its table
proc uncovered_fails {output pending} {
    set title ""
    set missing {}
    foreach line [split $output \n] {
        if {[regexp {^(\S[^:]*):} $line -> heading]} {
            set title [string tolower $heading]
            continue
        }
        if {![regexp {^\s+(\S+)\s.*\sFAIL\s*$} $line -> condition]} continue
        if {$title eq ""} {
            error "FAIL line before any table title: $line"
        }
        set found 0
        foreach {key reason} [pending_rows $pending] {
            set text [string tolower "$key $reason"]
            if {[string first $title $text] >= 0 && [string first $condition $text] >= 0} {
                set found 1
            }
        }
        if {!$found} {
            lappend missing "$title $condition"
        }
    }
    return $missing
}

# Fault entries of the configurations as name and target
proc fault_entries {texts} {
    set entries {}
    foreach text $texts {
        foreach block [regexp -all -inline -line {^\[\[fault\]\](?:\n(?!\[).*)*} $text] {
            if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
                error "fault entry without a name: $block"
            }
            if {[regexp -line {^fails\s*=\s*"([^"]+)"} $block -> target]} {
                lappend entries $name $target
            }
        }
    }
    return $entries
}

# Fault targets that neither an entry nor an unbuilt:fault row covers
proc uncovered_targets {targets entries pending} {
    set missing {}
    foreach {fault target} $targets {
        set found 0
        foreach {name fails} $entries {
            if {($name eq $fault || [string match ${fault}_* $name]) && $fails eq $target} {
                set found 1
            }
        }
        set row_name [lindex [split $target :] end]
        foreach {key reason} [pending_rows $pending] {
            if {![string match unbuilt:fault:* $key]} continue
            set text "$key $reason"
            if {[string first $fault $text] >= 0 && [string first $row_name $text] >= 0} {
                set found 1
            }
        }
        if {!$found} {
            lappend missing "$fault $target"
        }
    }
    return $missing
}

# ------------------------------------------------------------------
# sizing misses
# ------------------------------------------------------------------

# Rows of the sizing run on tests/cases/sizing_zcd_low_bias.dict, shortened
set sizing_output "ZCD headroom: tail VDS at least Vdsat + 0.05 V, every tail of the zcd schematic
  VB is IBIAS at 10 uA. The gates sit at VB in the storage and at VB + 0.2 V x the input
  condition    state          vdd_v   vb_v  gate_v source_v  vds1_v vdsat1_v  margin1  margin2  margin3  result
  ss_cold      storage         1.62  0.984   0.984    0.200   0.199    0.080    0.069    0.478    0.479  pass
  ff_hot       storage         1.62  0.822   0.822    0.164   0.164    0.116   -0.002    0.617    0.614  FAIL
  ff_hot       crossing_min    1.62  0.822   0.982    0.292   0.292    0.116    0.126    0.612    0.614  pass
  ss_fastpass  storage         1.62  0.863   0.863    0.165   0.165    0.119   -0.005    0.536    0.534  FAIL"

test pending-1.1 {a FAIL without a row is found, and one with a row is not} -body {
    uncovered_fails $sizing_output "unbuilt:check:zcd  the ZCD headroom at ss_fastpass fails"
} -result {{zcd headroom ff_hot}}

test pending-1.2 {a row that names the condition of another table does not cover it} -body {
    uncovered_fails $sizing_output "unbuilt:study:crossings  beta 0.888 at ss_fastpass and ff_hot"
} -result {{zcd headroom ff_hot} {zcd headroom ss_fastpass}}

test pending-1.3 {a FAIL line before any title fails} -body {
    uncovered_fails "  ss_cold  1.62  FAIL" ""
} -returnCodes error -result {FAIL line before any table title:   ss_cold  1.62  FAIL}

test pending-1.4 {a pending row without a reason fails} -body {
    uncovered_fails $sizing_output "unbuilt:check:zcd"
} -returnCodes error -result {pending row without a reason: unbuilt:check:zcd}

test pending-1.5 {every FAIL of the sizing script stands in signoff/pending} -body {
    file mkdir $scratch
    set output [exec [info nameofexecutable] [file join $root sizing sizing.tcl] --out $scratch 2>@1]
    file delete -force $scratch
    uncovered_fails $output [read_text [file join $root signoff pending]]
} -result {}

# ------------------------------------------------------------------
# fault targets
# ------------------------------------------------------------------

set toml {
[[fault]]
name  = "cd_half"
fails = "spec:rc"

[[fault]]
name  = "rd_open_lvs"
fails = "lvs"
}

test pending-2.1 {a target with an entry or a row is covered, either way round} -body {
    uncovered_targets {cd_half spec:rc cd_half spec:charge_error rd_open lvs rd_open spec:rc} \
        [fault_entries [list $toml]] "unbuilt:fault:cd_half_charge  must fail spec:charge_error"
} -result {{rd_open spec:rc}}

test pending-2.2 {a row of another fault does not cover the target} -body {
    uncovered_targets {cd_half spec:charge_error} [fault_entries [list $toml]] \
        "unbuilt:fault:rd_open_beta  must fail spec:pulse_end_beta, not spec:charge_error"
} -result {{cd_half spec:charge_error}}

test pending-2.3 {a row outside unbuilt:fault does not cover the target} -body {
    uncovered_targets {cd_half spec:charge_error} {} \
        "rcdd_dac:spec:charge_error  the pulse bench needs cd_half"
} -result {{cd_half spec:charge_error}}

test pending-2.4 {a fault entry without a name fails} -body {
    fault_entries [list "\[\[fault\]\]\nfails = \"lvs\""]
} -returnCodes error -match glob -result {fault entry without a name:*}

test pending-2.5 {every target of the fault table has an entry or a row} -body {
    set texts {}
    foreach path [glob [file join $root signoff *.toml]] {
        lappend texts [read_text $path]
    }
    uncovered_targets $fault_targets [fault_entries $texts] [read_text [file join $root signoff pending]]
} -result {}

cleanupTests
