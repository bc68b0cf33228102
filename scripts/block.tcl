# ==============================================================================
# block.tcl : Magic script that draws the amplifier from its sizes
# ==============================================================================
# Environment: DASHPAIR_SIZES (sizes file), DASHPAIR_BUILD (output folder).
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require dashpair
source [file join $root tcl dashpair draw magic.tcl]

snap internal
drc off
set status 0
if {[catch {
    set cells [dashpair::cells::load $env(DASHPAIR_SIZES)]
    set layout [dashpair::draw::fdamp $cells]
    set groups [lmap instance [dict get $layout instances] {
        dashpair::cells::layout [dict get $cells [dict get $instance cell]]
    }]
    dashpair::magic::write_block $layout $groups $env(DASHPAIR_BUILD)
    set handle [open [file join $env(DASHPAIR_BUILD) layout fdamp.tcl] w]
    puts $handle "# fdamp : block drawing written by scripts/block.tcl from $env(DASHPAIR_SIZES)"
    foreach key {outline axis bands instances lanes twins ports} {
        puts $handle [list $key [dict get $layout $key]]
    }
    close $handle
    puts "drawn fdamp"
} message]} {
    puts stderr "block: $message"
    set status 1
}
quit $status -noprompt
