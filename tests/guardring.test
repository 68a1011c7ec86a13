# ------------------------------------------------------------------
# guardring.test  guard ring check on synthetic layouts
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set tool    [file join $root tools guardring_check]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] guardring_[pid]]

# ------------------------------------------------------------------
# cases and helpers
# ------------------------------------------------------------------

# The GDS of every case is written afresh, and a generator that fails
# stops the file, so no test passes on a stale layout.
file delete -force $scratch
file mkdir $scratch
exec python3 [file join $root tests cases guardring_cases.py] $scratch 2>@1

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc write_list {name text} {
    return [write_file $name.groups $text]
}

# Runs the check and returns its exit status and output.
proc check {case text {cell top} args} {
    global tool scratch
    set list [write_list $case $text]
    set status [catch {exec $tool [file join $scratch $case.gds] $cell $list {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$status} {
        set code [lindex $::errorCode 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex $::errorCode 2]
        } else {
            set status $code
        }
    }
    return [list $status $output]
}

set pair "# group  ring  net  devices\npair     p     VSS  pair_*\n"

# ------------------------------------------------------------------
# rings
# ------------------------------------------------------------------

test guardring-closed {a closed p ring on VSS passes} -body {
    check closed $pair
} -result {0 {group pair: pass (p ring closed on tap, li1 and met1, net VSS)
guardring_check: PASS}}

test guardring-gap {a gap of one grid step on every layer is open} -body {
    check gap $pair
} -result {1 {group pair: FAIL (p ring open on tap, li1 and met1)
guardring_check: FAIL (1 of 1 groups)}}

test guardring-met1-cut {a ring cut only on met1 fails naming met1} -body {
    check met1_cut $pair
} -result {1 {group pair: FAIL (p ring open on met1)
guardring_check: FAIL (1 of 1 groups)}}

test guardring-segment {a ring without its right side is open} -body {
    check segment $pair
} -result {1 {group pair: FAIL (p ring open on tap, li1 and met1)
guardring_check: FAIL (1 of 1 groups)}}

test guardring-missing {a group without any ring has no ring} -body {
    check missing $pair
} -result {1 {group pair: FAIL (no p ring, no p tap around the gates)
guardring_check: FAIL (1 of 1 groups)}}

# A closed ring of another device close by is not an open ring of the pair.
test guardring-neighbour {the ring of a neighbour does not count as an open ring} -body {
    check neighbour "$pair\nnext p VSS next_a\n"
} -result {1 {group pair: FAIL (no p ring, no p tap around the gates)
group next: pass (p ring closed on tap, li1 and met1, net VSS)
guardring_check: FAIL (1 of 2 groups)}}

test guardring-wrong-net {a ring labelled OTHER fails a VSS group} -body {
    check wrong_net $pair
} -result {1 {group pair: FAIL (p ring on net OTHER, not VSS)
guardring_check: FAIL (1 of 1 groups)}}

test guardring-met2-label {a label on met2 over via1 names the ring net} -body {
    check met2_label $pair
} -result {0 {group pair: pass (p ring closed on tap, li1 and met1, net VSS)
guardring_check: PASS}}

test guardring-wiring {met1 wiring across the inside joined to the ring passes} -body {
    check wiring $pair
} -result {0 {group pair: pass (p ring closed on tap, li1 and met1, net VSS)
guardring_check: PASS}}

test guardring-n-ring {an n ring in nwell passes an n group} -body {
    check n_ring "pair n VDD pair_*\n"
} -result {0 {group pair: pass (n ring closed on tap, li1 and met1, net VDD)
guardring_check: PASS}}

test guardring-n-ring-as-p {an n ring fails a p group} -body {
    check n_ring "pair p VDD pair_*\n"
} -result {1 {group pair: FAIL (no p ring, no p tap around the gates)
guardring_check: FAIL (1 of 1 groups)}}

# ------------------------------------------------------------------
# nested rings and group order
# ------------------------------------------------------------------

test guardring-inner-vss {the inner of two closed rings gives the net, VSS inside} -body {
    check nested_inner_vss $pair
} -result {0 {group pair: pass (p ring closed on tap, li1 and met1, net VSS)
guardring_check: PASS}}

test guardring-inner-other {the inner of two closed rings gives the net, OTHER inside} -body {
    check nested_inner_other $pair
} -result {1 {group pair: FAIL (p ring on net OTHER, not VSS)
guardring_check: FAIL (1 of 1 groups)}}

# A device's own tap ring has no met1, and the whole ring around it guards
# the group.
test guardring-nested-cut {an inner ring cut on met1 inside a whole outer ring passes} -body {
    check nested_cut $pair
} -result {0 {group pair: pass (p ring closed on tap, li1 and met1, net VSS)
guardring_check: PASS}}

# An outer ring closed on met1 alone must not stand in for the cut met1 of
# the inner ring, even on the same net.
test guardring-nested-mixed {an inner ring cut on met1 inside a ring closed on met1 alone fails} -body {
    check nested_mixed $pair
} -result {1 {group pair: FAIL (p ring open on met1, no closed met1 ring has mcon to its li1 ring)
guardring_check: FAIL (1 of 1 groups)}}

test guardring-second-unguarded {two groups with the second unguarded fail} -body {
    check two_groups "$pair\nlone p VSS lone_a\n"
} -result {1 {group pair: pass (p ring closed on tap, li1 and met1, net VSS)
group lone: FAIL (no p ring, no p tap around the gates)
guardring_check: FAIL (1 of 2 groups)}}

test guardring-first-unguarded {two groups with the first unguarded fail} -body {
    check two_groups "lone p VSS lone_a\n$pair"
} -result {1 {group lone: FAIL (no p ring, no p tap around the gates)
group pair: pass (p ring closed on tap, li1 and met1, net VSS)
guardring_check: FAIL (1 of 2 groups)}}

# ------------------------------------------------------------------
# corner points
# ------------------------------------------------------------------

# Two arms that meet at one point are not connected on the mask.
foreach layer {tap li1 met1} {
    test guardring-corner-$layer "a $layer ring without a corner square is open" -body {
        check corner_$layer $pair
    } -result [list 1 "group pair: FAIL (p ring open on $layer)
guardring_check: FAIL (1 of 1 groups)"]
}

test guardring-kiss {a side cut into pieces that meet at one point is open} -body {
    check kiss $pair
} -result {1 {group pair: FAIL (p ring open on tap, li1 and met1)
guardring_check: FAIL (1 of 1 groups)}}

# ------------------------------------------------------------------
# contacts along the sides
# ------------------------------------------------------------------

test guardring-no-licon-side {a side without licon fails} -body {
    check no_licon_side $pair
} -result {1 {group pair: FAIL (p ring has no licon on its right side at x 5.500 um)
guardring_check: FAIL (1 of 1 groups)}}

test guardring-no-mcon-side {a side without mcon fails} -body {
    check no_mcon_side $pair
} -result {1 {group pair: FAIL (p ring has no mcon on its right side at x 5.500 um)
guardring_check: FAIL (1 of 1 groups)}}

# Every gap between cuts of the closed ring is exactly the space, so the
# closed test passes at both spacing limits.
test guardring-licon-space-past {a licon gap 5 nm over licon.space fails} -body {
    check licon_space_past $pair
} -result {1 {group pair: FAIL (p ring has a 0.175 um stretch without licon (limit 0.170 um) on its right side at x 5.500 um)
guardring_check: FAIL (1 of 1 groups)}}

test guardring-mcon-space-past {an mcon gap 5 nm over mcon.space fails} -body {
    check mcon_space_past $pair
} -result {1 {group pair: FAIL (p ring has a 0.195 um stretch without mcon (limit 0.190 um) on its right side at x 5.500 um)
guardring_check: FAIL (1 of 1 groups)}}

test guardring-licon-end-limit {the first licon 0.48 um from the corner passes} -body {
    check licon_end_limit $pair
} -result {0 {group pair: pass (p ring closed on tap, li1 and met1, net VSS)
guardring_check: PASS}}

test guardring-licon-end-past {the first licon 0.485 um from the corner fails} -body {
    check licon_end_past $pair
} -result {1 {group pair: FAIL (p ring has a 0.485 um stretch without licon (limit 0.480 um) on its right side at x 5.500 um)
guardring_check: FAIL (1 of 1 groups)}}

test guardring-mcon-end-limit {the last mcon 0.50 um from the corner passes} -body {
    check mcon_end_limit $pair
} -result {0 {group pair: pass (p ring closed on tap, li1 and met1, net VSS)
guardring_check: PASS}}

test guardring-mcon-end-past {the last mcon 0.505 um from the corner fails} -body {
    check mcon_end_past $pair
} -result {1 {group pair: FAIL (p ring has a 0.505 um stretch without mcon (limit 0.500 um) on its right side at x 5.500 um)
guardring_check: FAIL (1 of 1 groups)}}

test guardring-chamfer {a ring with an inner edge at 45 degrees fails} -body {
    check chamfer $pair
} -result {1 {group pair: FAIL (p ring has an inner edge from (-2.000, -1.500) to (-1.500, -2.000) um that is not horizontal or vertical)
guardring_check: FAIL (1 of 1 groups)}}

test guardring-plate {plates without a hole around the gates fail} -body {
    check plate $pair
} -result {1 {group pair: FAIL (p ring has no inner edge around the gates)
guardring_check: FAIL (1 of 1 groups)}}

# ------------------------------------------------------------------
# a device's own tap ring inside the ring
# ------------------------------------------------------------------

test guardring-device-ring {a device tap ring without met1 inside a whole ring passes} -body {
    check device_ring $pair
} -result {0 {group pair: pass (p ring closed on tap, li1 and met1, net VSS)
guardring_check: PASS}}

# Both stacks have two layers, and the outer one names the open layer.
test guardring-device-tap-gap {a tap gap around a device tap ring is open on tap} -body {
    check device_tap_gap $pair
} -result {1 {group pair: FAIL (p ring open on tap)
guardring_check: FAIL (1 of 1 groups)}}

test guardring-device-li1-gap {an li1 gap around a device tap ring is open on li1} -body {
    check device_li1_gap $pair
} -result {1 {group pair: FAIL (p ring open on li1, no closed li1 ring has licon to its tap ring)
guardring_check: FAIL (1 of 1 groups)}}

test guardring-device-tap-corner {a tap corner point around a device tap ring is open on tap} -body {
    check device_tap_corner $pair
} -result {1 {group pair: FAIL (p ring open on tap)
guardring_check: FAIL (1 of 1 groups)}}

# The outer stack has three layers and the device ring two.
test guardring-device-no-licon {a side without licon around a device tap ring fails} -body {
    check device_no_licon $pair
} -result {1 {group pair: FAIL (p ring has no licon on its right side at x 5.500 um)
guardring_check: FAIL (1 of 1 groups)}}

# The inner stack has three layers and the outer ring, cut on met1, two.
test guardring-inner-no-mcon {an inner ring without an mcon side inside a ring cut on met1 fails} -body {
    check inner_no_mcon $pair
} -result {1 {group pair: FAIL (p ring has no mcon on its right side at x 5.500 um)
guardring_check: FAIL (1 of 1 groups)}}

# ------------------------------------------------------------------
# device names
# ------------------------------------------------------------------

test guardring-path {a slash pattern matches the path and a bare one any depth} -body {
    check hierarchy "pair p VSS blk/m1 m2\n"
} -result {0 {group pair: pass (p ring closed on tap, li1 and met1, net VSS)
guardring_check: PASS}}

test guardring-path-unmatched {a path pattern that matches nothing fails} -body {
    check hierarchy "pair p VSS blk/m3 m1\n"
} -result {1 {group pair: FAIL (no device matches blk/m3)
guardring_check: FAIL (1 of 1 groups)}}

test guardring-no-device {a group that names no device fails} -body {
    check closed "pair p VSS nmos_*\n"
} -result {1 {group pair: FAIL (no device matches nmos_*)
guardring_check: FAIL (1 of 1 groups)}}

test guardring-one-pattern-unmatched {a second pattern that matches nothing fails} -body {
    check closed "pair p VSS pair_a pair_z\n"
} -result {1 {group pair: FAIL (no device matches pair_z)
guardring_check: FAIL (1 of 1 groups)}}

test guardring-resistor {a device without a gate is enclosed by its poly} -body {
    check no_gate "res p VSS res_*\n"
} -result {0 {group res: pass (p ring closed on tap, li1 and met1, net VSS)
guardring_check: PASS}}

test guardring-no-poly {a device without gate or poly fails} -body {
    check no_gate "res p VSS res_* plate_a\n"
} -result {1 {group res: FAIL (device plate_a has no gate or poly)
guardring_check: FAIL (1 of 1 groups)}}

# ------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------

test guardring-no-gds {a missing GDS fails} -body {
    lassign [check nofile $pair] status output
    list $status [regexp {GDS \S+/nofile.gds does not exist} $output] \
        [string match "*guardring_check: FAIL (input)" $output]
} -result {1 1 1}

test guardring-unreadable-gds {a GDS that is not a stream fails} -setup {
    set channel [open [file join $scratch junk.gds] w]
    puts $channel "not a stream"
    close $channel
} -body {
    lassign [check junk $pair] status output
    list $status [regexp {cannot read GDS \S+/junk.gds} $output] \
        [string match "*guardring_check: FAIL (input)" $output]
} -result {1 1 1}

test guardring-no-cell {a cell that is not in the GDS fails} -body {
    lassign [check closed $pair nocell] status output
    list $status [regexp {cell nocell is not in \S+/closed.gds \(top cells: top\)} $output]
} -result {1 1}

test guardring-no-list {a missing group list fails} -body {
    set status [catch {exec $tool [file join $scratch closed.gds] top \
        [file join $scratch nolist.groups] 2>@1} output]
    list $status [regexp {cannot read group list \S+/nolist.groups} $output]
} -result {1 1}

test guardring-garbled {a line without a device list fails with its line number} -body {
    lassign [check closed "# groups\n\npair p VSS\n"] status output
    list $status [regexp {closed.groups line 3: expected GROUP RING NET DEVICE..., got 3 field\(s\)} $output]
} -result {1 1}

test guardring-short-line {a line of two fields fails with its line number} -body {
    lassign [check closed "$pair\nload n\n"] status output
    list $status [regexp {closed.groups line 4: expected GROUP RING NET DEVICE..., got 2 field\(s\)} $output]
} -result {1 1}

test guardring-ring-type {an unknown ring type fails} -body {
    lassign [check closed "pair x VSS pair_*\n"] status output
    list $status [regexp {line 1: unknown ring type 'x', must be p or n} $output]
} -result {1 1}

test guardring-duplicate {a group given twice fails} -body {
    lassign [check closed "$pair\npair p VSS pair_a\n"] status output
    list $status [regexp {line 4: group 'pair' is already given on line 2} $output]
} -result {1 1}

test guardring-empty-list {a list of comments only fails} -body {
    lassign [check closed "# group ring net devices\n\n"] status output
    list $status [regexp {closed.groups names no group} $output]
} -result {1 1}

test guardring-rules-given {the rule table of the library given as RULES passes} -body {
    check closed $pair top [file join $root lib rules_sky130.tcl]
} -result {0 {group pair: pass (p ring closed on tap, li1 and met1, net VSS)
guardring_check: PASS}}

test guardring-no-rules {a missing rule table fails} -body {
    lassign [check closed $pair top [file join $scratch norules.tcl]] status output
    list $status [regexp {cannot read rule table \S+/norules.tcl} $output] \
        [string match "*guardring_check: FAIL (input)" $output]
} -result {1 1 1}

test guardring-rules-garbled {a rule line without a value fails with its line number} -body {
    set rules [write_file garbled.tcl "set rules \[dict create\]\ndict set rules licon.space 0.17\ndict set rules mcon.space\n"]
    lassign [check closed $pair top $rules] status output
    list $status [regexp {garbled.tcl line 3: cannot read 'dict set rules mcon.space'} $output]
} -result {1 1}

test guardring-rules-no-key {a rule table without mcon.space fails} -body {
    set rules [write_file no_key.tcl "dict set rules licon.space 0.17\ndict set rules guardring.corner_gap 0.31\n"]
    lassign [check closed $pair top $rules] status output
    list $status [regexp {no_key.tcl gives no mcon.space} $output]
} -result {1 1}

test guardring-rules-not-number {a rule that is not a length fails} -body {
    set rules [write_file not_number.tcl "dict set rules licon.space 0.17\ndict set rules mcon.space wide\ndict set rules guardring.corner_gap 0.31\n"]
    lassign [check closed $pair top $rules] status output
    list $status [regexp {not_number.tcl: mcon.space 'wide' is not a length in um} $output]
} -result {1 1}

# Without its site folders python finds no klayout module, as on a
# machine without KLayout.
test guardring-no-klayout {a python without klayout.db fails} -body {
    set list [write_list closed $pair]
    set status [catch {exec python3 -I -S $tool [file join $scratch closed.gds] top $list 2>@1} output]
    list $status [regexp {cannot import klayout.db} $output] \
        [string match "*guardring_check: FAIL (input)*" $output]
} -result {1 1 1}

test guardring-usage {a wrong argument count fails} -body {
    set status [catch {exec $tool [file join $scratch closed.gds] top 2>@1} output]
    list $status [regexp {usage: guardring_check GDS CELL GROUPS} $output]
} -result {1 1}

test guardring-usage-long {five arguments fail} -body {
    set status [catch {exec $tool [file join $scratch closed.gds] top a b c 2>@1} output]
    list $status [regexp {usage: guardring_check GDS CELL GROUPS} $output]
} -result {1 1}

test guardring-empty-home {the check runs with an empty environment and HOME} -setup {
    file mkdir [file join $scratch home]
    set list [write_list closed $pair]
} -body {
    exec env -i PATH=$env(PATH) HOME=[file join $scratch home] \
        $tool [file join $scratch closed.gds] top $list 2>@1
} -result {group pair: pass (p ring closed on tap, li1 and met1, net VSS)
guardring_check: PASS}

file delete -force $scratch
cleanupTests
