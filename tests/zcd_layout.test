# ------------------------------------------------------------------
# zcd_layout.test  channel and row limits of the zcd layout script
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] zcd_layout_[pid]]

# ------------------------------------------------------------------
# scratch copy
# ------------------------------------------------------------------

# The sizing output is made newer than its script, so make does not run
# sizing again in the copy.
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

proc build_zcd {folder} {
    set status [catch {exec make -C $folder build/gds/zcd.gds 2>@1} output]
    set log [file join $folder build mag zcd.out]
    if {[file exists $log]} {
        set channel [open $log r]
        append output \n [read $channel]
        close $channel
    }
    return [list $status $output [file exists [file join $folder build gds zcd.gds]]]
}

proc set_value {folder name value} {
    set path [file join $folder layout zcd.tcl]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regsub -line "^set $name +\[0-9.\]+\$" $text "set $name $value" text]} {
        error "no value $name in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

testConstraint magic [expr {[auto_execok magic] ne "" && [auto_execok make] ne ""}]

# ------------------------------------------------------------------
# tests
# ------------------------------------------------------------------

test zcd-layout-clean {the drawn script builds and reports the tracks it used} -constraints magic -setup {
    copy_project $scratch
} -body {
    lassign [build_zcd $scratch] status output gds
    list $status $gds [regexp {zcd: 11 of 12 channel tracks used} $output]
} -result {0 1 1}

test zcd-layout-channel-exact {a channel of exactly the used tracks builds} -constraints magic -setup {
    copy_project $scratch
    set_value $scratch channel_tracks 11
} -body {
    lassign [build_zcd $scratch] status output gds
    list $status $gds [regexp {zcd: 11 of 11 channel tracks used} $output]
} -result {0 1 1}

test zcd-layout-channel-short {a channel one track short fails and writes no GDS} -constraints magic -setup {
    copy_project $scratch
    set_value $scratch channel_tracks 10
} -body {
    lassign [build_zcd $scratch] status output gds
    list $status $gds [regexp {the channel needs more than 10 tracks} $output]
} -result {1 0 1}

test zcd-layout-top-row-short {a PMOS row too low for the loads fails} -constraints magic -setup {
    copy_project $scratch
    set_value $scratch top_row_height 10.0
} -body {
    lassign [build_zcd $scratch] status output gds
    list $status $gds [regexp {top cell r[0-9b]+ reaches down to} $output]
} -cleanup {
    file delete -force $scratch
} -result {1 0 1}

cleanupTests
