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

proc write_list {name text} {
    global scratch
    set path [file join $scratch $name.groups]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs the check and returns its exit status and output.
proc check {case text {cell top}} {
    global tool scratch
    set list [write_list $case $text]
    set status [catch {exec $tool [file join $scratch $case.gds] $cell $list 2>@1} output]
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
