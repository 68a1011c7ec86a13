# ------------------------------------------------------------------
# layout_build.test  make rule of the layout scripts
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] layout_build_[pid]]

# ------------------------------------------------------------------
# scratch copy
# ------------------------------------------------------------------

# The copy holds what the layout rule reads, with the sizing output
# newer than its script so that make does not run sizing again.
proc copy_project {folder} {
    global root
    file delete -force $folder
    file mkdir $folder
    foreach name {Makefile lib layout sizing} {
        file copy [file join $root $name] [file join $folder $name]
    }
    set params [file join $root build sizing]
    if {![file exists [file join $params params.tcl]]} {
        error "no build/sizing/params.tcl in $root, run make sizing first"
    }
    file mkdir [file join $folder build]
    file copy $params [file join $folder build sizing]
    set now [clock seconds]
    foreach name {params.tcl params.spice} {
        file mtime [file join $folder build sizing $name] $now
    }
}

proc make_gds {folder cell} {
    set status [catch {exec make -C $folder build/gds/$cell.gds 2>@1} output]
    return [list $status $output]
}

proc replace_in {path old new} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string first $old $text] < 0} {
        error "'$old' is not in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $old $new] $text]
    close $channel
}

testConstraint magic [expr {[auto_execok magic] ne "" && [auto_execok make] ne ""}]

# ------------------------------------------------------------------
# tests
# ------------------------------------------------------------------

test layout-build-clean {an unchanged script writes its GDS} -constraints magic -setup {
    copy_project $scratch
} -body {
    lassign [make_gds $scratch prim_res_rd] status output
    list $status [file size [file join $scratch build gds prim_res_rd.gds]]
} -match glob -result {0 [1-9]*}

# The kit's magicrc reads PDK_ROOT from the environment and otherwise
# looks in HOME, so the default of the Makefile must reach Magic.
test layout-build-pdk-root-default {the layout rule builds with PDK_ROOT unset and an empty HOME} -constraints magic -setup {
    copy_project $scratch
    file mkdir [file join $scratch home]
} -body {
    set status [catch {exec env -u PDK_ROOT HOME=[file join $scratch home] \
        make -C $scratch build/gds/prim_res_rd.gds 2>@1} output]
    list $status [file exists [file join $scratch build gds prim_res_rd.gds]]
} -result {0 1}

# A Tcl error leaves Magic at its console with exit status 0, and the GDS
# of the run before must not stand in for the failed one.
test layout-build-error {a failing script fails make and leaves no GDS} -constraints magic -setup {
    copy_project $scratch
    if {[lindex [make_gds $scratch prim_res_rd] 0] != 0} {
        error "the unchanged script did not build"
    }
} -body {
    replace_in [file join $scratch layout prim_res_rd.tcl] "-units   1" "-units   0"
    lassign [make_gds $scratch prim_res_rd] status output
    list $status [file exists [file join $scratch build gds prim_res_rd.gds]] \
        [regexp {units must be a positive integer} $output] \
        [regexp {layout prim_res_rd: Magic reported an error} $output]
} -cleanup {
    file delete -force $scratch
} -result {1 0 1 1}

# ------------------------------------------------------------------
# ring rule
# ------------------------------------------------------------------

# The layouts are taken as built (-o layouts), so only the rule itself runs
proc make_rings {folder} {
    set status [catch {exec make -C $folder -o layouts rings 2>@1} output]
    return [list $status $output]
}

proc copy_tools {folder} {
    global root
    file copy [file join $root tools] [file join $folder tools]
}

test rings-no-list {the ring rule fails when no cell has a ring list} -constraints magic -setup {
    copy_project $scratch
    copy_tools $scratch
    file delete -force [file join $scratch layout rings]
} -body {
    lassign [make_rings $scratch] status output
    list $status [regexp {rings: no ring list in layout/rings} $output]
} -result {1 1}

test rings-missing-gds {a ring list whose cell has no GDS fails the rule} -constraints magic -setup {
    copy_project $scratch
    copy_tools $scratch
} -body {
    lassign [make_rings $scratch] status output
    list $status [regexp {GDS build/gds/prim_cc_quant.gds does not exist} $output]
} -result {1 1}

test rings-one-failing {one failing cell fails the rule while the others are still checked} -constraints magic -setup {
    copy_project $scratch
    copy_tools $scratch
    if {[lindex [make_gds $scratch prim_gr_p] 0] != 0 || [lindex [make_gds $scratch prim_gr_n] 0] != 0} {
        error "the ring cells did not build"
    }
    foreach list [glob [file join $scratch layout rings *.rings]] {
        if {[file rootname [file tail $list]] ni {prim_gr_p prim_gr_n}} {
            file delete $list
        }
    }
    set channel [open [file join $scratch layout rings prim_gr_n.rings] w]
    puts $channel "switch  n  VSS  gr_p"
    close $channel
} -body {
    lassign [make_rings $scratch] status output
    list $status [regexp {group switch: FAIL \(n ring on net VDD, not VSS\)} $output] \
        [regexp {rings: prim_gr_p\ngroup switch: pass} $output]
} -cleanup {
    file delete -force $scratch
} -result {1 1 1}

cleanupTests
