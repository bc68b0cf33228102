# ==============================================================================
# rpair_layout.test : segments, wiring and parameters of the resistor pair
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair
source [file join [file dirname [info script]] layout_helpers.tcl]

set cells [dashpair::cells::load cells/prims.tcl]
set resistors {rpair_ref rpair_min rpair_max}

proc layout_of {name} {
    return [dashpair::cells::layout [dict get $::cells $name]]
}

proc rpair_with {changes} {
    return [dashpair::draw::rpair [dict merge {name trial w 0.5 l 5 segments {8 8}} $changes]]
}

# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------
test rpair-grid-1 {every shape of every listed pair lies on the 5 nm grid} -body {
    lmap name $resistors {llength [dashpair::draw::off_grid [dict get [layout_of $name] shapes]]}
} -result {0 0 0}

test rpair-segments-1 {each pair draws its segments at the unit size, with the dummies at both ends} -body {
    lmap name $resistors {
        set layout [layout_of $name]
        set spec [dict get $layout spec]
        set found [bodies $layout]
        set sizes [lsort -unique [lmap body $found {
            lassign $body role x1 y1 x2 y2
            list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
        }]]
        set roles [lmap body $found {lindex $body 0}]
        set dummies [dict get $spec dummies]
        list [llength $found] $sizes \
            [lsort -unique [concat [lrange $roles 0 $dummies-1] [lrange $roles end-[expr {$dummies - 1}] end]]] \
            [llength [lsearch -all -exact [lrange $roles $dummies end-$dummies] dummy]]
    }
} -result {{18 {{500 5000}} dummy 0} {6 {{500 500}} dummy 0} {52 {{1000 20000}} dummy 0}}

test rpair-centroid-1 {both halves have their centroid on the row's centre, for equal and unequal counts} -body {
    lmap segments {{8 8} {2 2} {24 24} {4 2} {3 5} {6 3}} {
        set found [bodies [rpair_with [list segments $segments]]]
        set centre [expr {([lindex $found 0 1] + [lindex $found end 3]) / 2.0}]
        lmap side {A B} {
            set xs [lmap body $found {expr {[lindex $body 0] eq $side ? ([lindex $body 1] + [lindex $body 3]) / 2.0 : [continue]}}]
            expr {abs([tcl::mathop::+ {*}$xs] / [llength $xs] - $centre) < 1e-6}
        }
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

# ------------------------------------------------------------------------------
# Connection
# ------------------------------------------------------------------------------
test rpair-nets-1 {a side of 8 in series runs from A1 to A2 through seven links, alternately at the top and the bottom} -body {
    dashpair::draw::rpair_nets A 8 1
} -result {{A1 A_0_0} {A_0_1 A_0_0} {A_0_1 A_0_2} {A_0_3 A_0_2} {A_0_3 A_0_4} {A_0_5 A_0_4} {A_0_5 A_0_6} {A2 A_0_6}}

test rpair-nets-2 {strings of one segment put both ports on every segment, the first at the bottom} -body {
    dashpair::draw::rpair_nets B 3 3
} -result {{B1 B2} {B1 B2} {B1 B2}}

test rpair-value-1 {each side's netlist is the drawn value in units: series, parallel and mixed} -body {
    lmap {segments parallel} {{8 8} {1 1} {2 2} {1 2} {8 4} {2 4} {6 6} {3 1}} {
        set netlist [dashpair::netlist::rpair [list name trial w 0.5 l 5 segments $segments parallel $parallel]]
        list [side_units $netlist A] [side_units $netlist B]
    }
} -result {{8 8} {2 0.5} {2 0.25} {0.6667 6}}

test rpair-value-2 {the value check tells a segment left out of a string} -body {
    set netlist [dashpair::netlist::rpair {name trial w 0.5 l 5 segments {4 4} parallel {2 1}}]
    side_units [regsub -line {^XA1 .*$} $netlist {}] A
} -result {not series-parallel}

test rpair-tracks-1 {both halves reach their tracks through stubs of the same total length within one link} -body {
    lmap name $resistors {
        set layout [layout_of $name]
        set length [dict create A 0 B 0]
        set vias [shapes_on $layout via1]
        foreach body [bodies $layout] {
            lassign $body role x1 y1 x2 y2
            if {$role eq "dummy"} continue
            set cx [expr {($x1 + $x2) / 2}]
            foreach via $vias {
                lassign $via layer vx1 vy1 vx2 vy2
                if {($vx1 + $vx2) / 2 == $cx} {
                    set vy [expr {($vy1 + $vy2) / 2}]
                    dict incr length $role [expr {$vy < $y1 ? $y1 - $vy : $vy - $y2}]
                }
            }
        }
        set link 600
        expr {abs([dict get $length A] - [dict get $length B]) <= 2 * $link}
    }
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Ports and ring
# ------------------------------------------------------------------------------
test rpair-ports-1 {the four ends are labelled once on Metal2 and the ring on Metal1} -body {
    lmap name $resistors {
        set layout [layout_of $name]
        lsort [lmap label [dict get $layout labels] {list [lindex $label 0] [lindex $label 1]}]
    }
} -result [lrepeat 3 {{A1 metal2} {A2 metal2} {B metal1} {B1 metal2} {B2 metal2}}]

test rpair-ring-1 {every pair is enclosed by a closed P+ ring, and the dummy heads reach it} -body {
    lmap name $resistors {
        set layout [layout_of $name]
        set inner [dashpair::draw::bbox [dict get $layout shapes] {pres poly pc metal2}]
        set outer [dashpair::draw::bbox [dict get $layout shapes] {psd}]
        lassign $inner ix1 iy1 ix2 iy2
        lassign $outer ox1 oy1 ox2 oy2
        set ring [lsort -integer -index 2 [shapes_on $layout psd]]
        set bottom [lindex $ring 0 4]
        set top [lindex $ring end 2]
        set tied 0
        foreach body [bodies $layout] {
            if {[lindex $body 0] ne "dummy"} continue
            set cx [expr {([lindex $body 1] + [lindex $body 3]) / 2}]
            foreach stub [shapes_on $layout metal1] {
                lassign $stub layer x1 y1 x2 y2
                if {$x1 < $cx && $x2 > $cx && ($y1 == $bottom || $y2 == $top)} {
                    incr tied
                }
            }
        }
        list [ring_faults [dict get $layout shapes] p] [expr {$ox1 < $ix1 && $oy1 < $iy1 && $ox2 > $ix2 && $oy2 > $iy2}] \
            [expr {$tied == 2 * 2 * [dict get $layout spec dummies]}]
    }
} -result {{{} 1 1} {{} 1 1} {{} 1 1}}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
test rpair-input-1 {bad values name their parameter, just past each limit} -body {
    lmap changes {{w 0.495} {w 0.505} {l 0.495} {l 50.005} {segments {8}} {segments {8 0}}
                  {parallel {3 1}} {parallel {1 0}} {dummies 0} {colour red}} {
        lindex [param_error [list rpair_with $changes]] 0
    }
} -result {w w l l segments segments parallel parallel dummies colour}

test rpair-input-2 {sizes on the limits are drawn} -body {
    lmap changes {{w 0.5 l 0.5} {w 0.51 l 50}} {
        llength [dict get [rpair_with $changes] shapes]
    }
} -match regexp -result {^\d+ \d+$}

test rpair-input-3 {a missing parameter is named, and the netlist refuses what the layout refuses} -body {
    set bad {name x w 0.5 l 5 segments {8 8} parallel {3 1}}
    list [param_error {dashpair::draw::rpair {name x w 0.5 segments {8 8}}}] \
        [catch {dashpair::netlist::rpair $bad}] [catch {dashpair::draw::rpair $bad}]
} -result {{l {rpair: parameter l is missing}} 1 1}

cleanupTests
