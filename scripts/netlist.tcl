# ==============================================================================
# netlist.tcl : write the schematic netlist of every listed cell
# ==============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require dashpair

lassign $argv source folder
if {$source eq "" || $folder eq ""} {
    puts stderr "usage: tclsh scripts/netlist.tcl CELLS.tcl FOLDER"
    exit 2
}
file mkdir $folder
set cells [dashpair::cells::load $source]
dict for {name cell} $cells {
    dashpair::netlist::write $cell [file join $folder $name.spice] $source
}
