# ==============================================================================
# layout.tcl : Magic script that draws the listed cells
# ==============================================================================
# Environment: DASHPAIR_CELLS (cell file), DASHPAIR_NAMES (cells, all if
# empty), DASHPAIR_BUILD (output folder).
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require dashpair
source [file join $root tcl dashpair draw magic.tcl]

snap internal
drc off
set status 0
if {[catch {
    set cells [dashpair::cells::load $env(DASHPAIR_CELLS)]
    set names [expr {[info exists env(DASHPAIR_NAMES)] ? $env(DASHPAIR_NAMES) : ""}]
    if {$names eq ""} {
        set names [dict keys $cells]
    }
    foreach name $names {
        if {![dict exists $cells $name]} {
            error "no cell $name in $env(DASHPAIR_CELLS)"
        }
        set layout [dashpair::cells::layout [dict get $cells $name]]
        dashpair::magic::write $layout $env(DASHPAIR_BUILD)
        puts "drawn $name"
    }
} message]} {
    puts stderr "layout: $message"
    set status 1
}
quit $status -noprompt
