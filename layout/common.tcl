# ------------------------------------------------------------------
# common.tcl  shared set-up for every layout script
# ------------------------------------------------------------------

# paths
set ::root [pwd]
set ::build_gds [file join $::root build gds]
set ::build_mag [file join $::root build mag]
file mkdir $::build_gds $::build_mag

# sizing and primitives
set ::sizing_file [file join $::root build sizing params.tcl]
if {![file exists $::sizing_file]} {
    puts stderr "layout: $::sizing_file is missing, run make sizing first"
    quit -noprompt
}
source $::sizing_file
source [file join $::root lib rules_sky130.tcl]
source [file join $::root lib draw.tcl]
foreach primitive [lsort [glob -nocomplain [file join $::root lib *.tcl]]] {
    if {[file tail $primitive] ni {rules_sky130.tcl draw.tcl}} {
        source $primitive
    }
}

# cell start and finish
# Start from an empty cell. A stale .mag would bring back device cells of
# an earlier run that were never saved, and gencell reuses their names.
proc layout_begin {name} {
    cd $::build_mag
    file delete -force $name.mag
    load $name -force
    select top cell
    erase
    box 0 0 0 0
}

# Save by bare name, because a path given to save becomes the cell name and
# then the GDS structure name.
proc layout_finish {name} {
    select top cell
    save $name
    gds write [file join $::build_gds $name.gds]
    cd $::root
    quit -noprompt
}
