# ------------------------------------------------------------------
# docs.test  README, review table and netlist comments
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_text {path} {
    set channel [open [file join $::root $path] r]
    set text [read $channel]
    close $channel
    return $text
}

# Body of a numbered README section, up to the next one
proc section {text number} {
    if {![regexp -line -indices "^## $number\\. .*$" $text heading]} {
        error "README has no section $number"
    }
    set rest [string range $text [lindex $heading 1]+1 end]
    if {[regexp -line -indices {^## } $rest next]} {
        set rest [string range $rest 0 [lindex $next 0]-1]
    }
    return $rest
}

# A python with docutils, or "" when there is none
proc docutils_python {} {
    foreach python {python3 /usr/bin/python3} {
        if {[auto_execok $python] eq "" && ![file executable $python]} continue
        if {![catch {exec $python -c "import docutils" 2>@1}]} {
            return $python
        }
    }
    return ""
}

# ------------------------------------------------------------------
# README
# ------------------------------------------------------------------

test docs-readme-folders {every folder of the repository table exists} -body {
    set missing {}
    foreach {match path} [regexp -all -inline {`([A-Za-z_./]+/)`} [section [read_text README.md] 4]] {
        if {![file isdirectory [file join $root $path]]} {
            lappend missing $path
        }
    }
    set missing
} -result {}

test docs-readme-ci-time {both CI times are recorded with date and commit} -body {
    set text [section [read_text README.md] 5]
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^\|\s*(.*?)\s*\|\s*(\d{4}-\d{2}-\d{2})\s*\|\s*`?([0-9a-f]{7,40})`?\s*\|\s*([0-9]+(?:\.[0-9]+)?) (s|min)\s*\|} \
                $line -> machine date commit time unit]} {
            lappend rows $machine
        }
    }
    list [llength $rows] [llength [lsearch -all -glob $rows "*taskset -c 0,1*"]] \
        [string first CI_TIME_TABLE $text]
} -result {2 1 -1}

# ------------------------------------------------------------------
# review table
# ------------------------------------------------------------------

test docs-review-docutils {the review table parses without a docutils warning} -body {
    set python [docutils_python]
    if {$python eq ""} {
        error "no python3 with docutils, the review table cannot be checked"
    }
    set script {
import sys, docutils.core
docutils.core.publish_file(source_path=sys.argv[1], destination_path="/dev/null",
    writer_name="null", settings_overrides={"halt_level": 2, "report_level": 2, "traceback": False})
}
    set status [catch {exec $python -c $script [file join $root doc design_review.rst] 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {0 {}}

# The S1 dummy ratio is a design choice that the review table states
test docs-review-dummy-ratio {finding P1 gives the S1 dummy ratio of the netlist} -body {
    set s1 0.0
    set dummy 0.0
    foreach {line name width} [regexp -all -inline -line {^(XS1D?[a-z])\s.*\sw=([0-9.]+)} [read_text cells/rc_core.spice]] {
        if {[string match XS1D* $name]} {
            set dummy [expr {$dummy + $width}]
        } else {
            set s1 [expr {$s1 + $width}]
        }
    }
    set percent [format %.0f [expr {100.0 * $dummy / $s1}]]
    regexp {\* - P1\n(.*?)\n   \* - } [read_text doc/design_review.rst] -> row
    list [expr {$s1 > 0 && $dummy > 0}] [regexp "\\m$percent %" $row] [regexp {half-size} $row]
} -result {1 1 0}

# ------------------------------------------------------------------
# netlist comments
# ------------------------------------------------------------------

# A measured figure in a schematic comment names the run that made it
test docs-netlist-figures {figures in netlist comments name their run} -body {
    set orphans {}
    foreach path [glob -directory [file join $root cells] *.spice] {
        set block {}
        foreach line [split [read_text cells/[file tail $path]] \n] {
            if {[regexp {^\*\s?(.*)$} $line -> body] && ![regexp {^\*\s*-+\s*$} $line]} {
                lappend block $body
                continue
            }
            set text [join $block " "]
            if {[regexp {[0-9.]+\s*(?:%|(?:fF|ps|ns|mV)\M)} $text figure]
                    && ![regexp {benches/} $text]} {
                lappend orphans "[file tail $path]: $figure"
            }
            set block {}
        }
    }
    set orphans
} -result {}

cleanupTests
