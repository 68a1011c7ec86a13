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

# NMOS switch primitive cell at a sizing point, ports A B G VSS
proc switch_cell {name width_key fingers_key} {
    layout_begin $name
    set nmos [list w  [dict get $::sizing_params $width_key] \
                   l  [dict get $::sizing_params switch_l_um] \
                   nf [dict get $::sizing_params $fingers_key]]
    set switch [switch_draw [string map {prim_sw_ {}} $name] 0 0 -nmos $nmos]
    foreach {terminal port} {a A b B gate_n G vss VSS} {
        draw::port [dict get $switch $terminal] $port
    }
    layout_finish $name
}
