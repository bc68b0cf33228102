# ==============================================================================
# rquad_layout.test : segments and wiring of the four-resistor rpair
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair
source [file join [file dirname [info script]] layout_helpers.tcl]

set cells [dashpair::cells::load cells/prims.tcl]

proc quad_with {changes} {
    return [dashpair::draw::rpair [dict merge {name trial w 1 l 7.5 segments {3 2 2 3}} $changes]]
}

# Centre of each resistor's segments against the row's centre, in nm, and
# its count; the row's centre is that of its outer segment edges.
proc centroids {layout sides} {
    set found [bodies $layout]
    set centre [expr {([lindex $found 0 1] + [lindex $found end 3]) / 2.0}]
    lmap side $sides {
        set xs [lmap body $found {expr {[lindex $body 0] eq $side ? ([lindex $body 1] + [lindex $body 3]) / 2.0 : [continue]}}]
        list [llength $xs] [expr {abs([tcl::mathop::+ {*}$xs] / [llength $xs] - $centre) < 1e-6}]
    }
}

test rquad-centroid-1 {every resistor of a quad has its centroid on the row's centre, two odd counts round a centre dummy} -body {
    lmap segments {{3 2 2 3} {6 4 4 6} {2 2 4 2} {3 3 2 2}} {
        centroids [quad_with [list segments $segments]] {A B C D}
    }
} -result {{{3 1} {2 1} {2 1} {3 1}} {{6 1} {4 1} {4 1} {6 1}} {{2 1} {2 1} {4 1} {2 1}} {{3 1} {3 1} {2 1} {2 1}}}

test rquad-centroid-2 {the two signed-off quads place their counts and the ref's centre is a dummy} -body {
    set ref [dashpair::cells::layout [dict get $cells rquad_ref]]
    set roles [dict get $ref grid]
    list [centroids $ref {A B C D}] [lindex $roles [expr {[llength $roles] / 2}]] \
        [centroids [dashpair::cells::layout [dict get $cells rquad_min]] {A B C D}]
} -result {{{3 1} {2 1} {2 1} {3 1}} dummy {{2 1} {2 1} {4 1} {2 1}}}

test rquad-value-1 {each resistor's netlist is the drawn value in units, with D's ports} -body {
    set netlist [dashpair::netlist::rpair [dict get $cells rquad_min params]]
    set ref [dashpair::netlist::rpair [dict get $cells rquad_ref params]]
    list [lmap side {A B C D} {side_units $netlist $side}] [lmap side {A B C D} {side_units $ref $side}] \
        [lrange [lindex [split $ref \n] 0] 2 end]
} -result {{2 0.5 4 2} {3 2 2 3} {A1 A2 B1 B2 C1 C2 D1 D2 B}}

test rquad-input-1 {five counts, and a parallel list of another length, are refused naming their parameter} -body {
    lmap changes {{segments {3 2 2 3 2}} {parallel {1 1 1}} {segments {3 2 2 0}}} {
        lindex [param_error [list quad_with $changes]] 0
    }
} -result {segments parallel segments}

cleanupTests
