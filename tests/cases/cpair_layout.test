# ==============================================================================
# cpair_layout.test : placement, wiring and parameters of the MIM pair
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair
source [file join [file dirname [info script]] layout_helpers.tcl]

set cells [dashpair::cells::load cells/prims.tcl]
set cpairs {cpair_ref cpair_min cpair_max}

proc layout_of {name} {
    return [dashpair::cells::layout [dict get $::cells $name]]
}

proc cpair_with {changes} {
    return [dashpair::draw::cpair [dict merge {name trial unit 4 units 4} $changes]]
}

# Count and mean centre of the units of one role.
proc unit_centroid {units role} {
    set sx 0
    set sy 0
    set n 0
    foreach unit $units {
        lassign $unit name x y
        if {$name ne $role} continue
        incr sx $x
        incr sy $y
        incr n
    }
    return [list $n [expr {double($sx) / $n}] [expr {double($sy) / $n}]]
}

proc shapes_on {layout layer} {
    return [lsearch -all -inline -index 0 -exact [dict get $layout shapes] $layer]
}

proc total_length {shapes} {
    set sum 0
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        incr sum [expr {max($x2 - $x1, $y2 - $y1)}]
    }
    return $sum
}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
test cpair-grid-1 {every shape of every listed MIM pair lies on the 5 nm grid} -body {
    lmap name $cpairs {llength [dashpair::draw::off_grid [dict get [layout_of $name] shapes]]}
} -result {0 0 0}

test cpair-grid-2 {the listed cells hold their units in a ring of dummy units} -body {
    lmap name $cpairs {dict get [layout_of $name] grid}
} -result {{{dummy dummy dummy dummy dummy dummy} {dummy A B A B dummy} {dummy B A B A dummy} {dummy dummy dummy dummy dummy dummy}} {{dummy dummy dummy dummy} {dummy A B dummy} {dummy B A dummy} {dummy dummy dummy dummy}} {{dummy dummy dummy dummy dummy dummy} {dummy A B A B dummy} {dummy A B A B dummy} {dummy B A B A dummy} {dummy B A B A dummy} {dummy dummy dummy dummy dummy dummy}}}

# ------------------------------------------------------------------------------
# Common centroid
# ------------------------------------------------------------------------------
test cpair-centroid-1 {A and B sit on the array's centre with the units asked, for each count and row count} -body {
    set found {}
    foreach {units rows dummies} {4 2 1 2 2 1 8 4 1 6 2 1 6 3 1 3 1 1 3 3 1 5 1 0 4 1 0} {
        set layout [cpair_with [list units $units rows $rows dummies $dummies]]
        set all [dict get $layout units]
        set xs [lsort -integer [lmap unit $all {lindex $unit 1}]]
        set ys [lsort -integer [lmap unit $all {lindex $unit 2}]]
        set centre [list [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]]
        lassign [unit_centroid $all A] na ax ay
        lassign [unit_centroid $all B] nb bx by
        lappend found [expr {$na == $units && $nb == $units && [list $ax $ay] eq $centre && [list $bx $by] eq $centre}]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1}

test cpair-centroid-2 {the centroid test tells an A and a B unit swapped between rows} -body {
    set layout [layout_of cpair_ref]
    set all [dict get $layout units]
    set a [lsearch -index 0 -exact $all A]
    set b [lsearch -index 0 -exact [lreverse $all] B]
    set b [expr {[llength $all] - 1 - $b}]
    lset all $a 0 B
    lset all $b 0 A
    expr {[lrange [unit_centroid $all A] 1 2] eq [lrange [unit_centroid $all B] 1 2]}
} -result 0

test cpair-centroid-3 {an odd count in an even number of rows fails naming units} -body {
    param_error {cpair_with {units 3 rows 2}}
} -result {units {cpair: parameter units 3:3 holds an odd count, which needs an odd number of rows, got 2}}

# ------------------------------------------------------------------------------
# Dummy ring
# ------------------------------------------------------------------------------
test cpair-dummies-1 {the dummy ring is complete, and with dummies 0 no unit is a dummy} -body {
    set found {}
    foreach name $cpairs {
        set grid [dict get [layout_of $name] grid]
        set ring [concat [lindex $grid 0] [lindex $grid end] [lmap row $grid {lindex $row 0}] [lmap row $grid {lindex $row end}]]
        lappend found [lsort -unique $ring]
    }
    lappend found [lsort -unique [concat {*}[dict get [cpair_with {dummies 0}] grid]]]
} -result {dummy dummy dummy {A B}}

test cpair-dummies-2 {every unit, dummy or not, is one MIM under its own contact area} -body {
    lmap name $cpairs {
        set layout [layout_of $name]
        set mims [shapes_on $layout mimcap]
        list [expr {[llength $mims] == [llength [concat {*}[dict get $layout grid]]]}] \
            [expr {[lsort $mims] eq [lsort [lmap shape [shapes_on $layout mimcc] {lreplace $shape 0 0 mimcap}]]}] \
            [llength [shapes_on $layout pblock]]
    }
} -result {{1 1 0} {1 1 0} {1 1 0}}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
# Every unit's two Metal5 stubs cross the whole channel, so the top plates'
# stubs are of one length and the bottom plates' of another, and each unit
# holds exactly two Via4 cuts.
test cpair-wiring-1 {plate stubs are of two lengths, one a unit each, with two Via4 cuts a unit} -body {
    lmap name $cpairs {
        set layout [layout_of $name]
        set stubs [lmap shape [shapes_on $layout metal5] {
            lassign $shape layer x1 y1 x2 y2
            expr {$x2 - $x1 == 300 ? $y2 - $y1 : [continue]}
        }]
        set units [llength [concat {*}[dict get $layout grid]]]
        set lengths [lsort -unique $stubs]
        list [llength $lengths] [lmap length $lengths {expr {[llength [lsearch -all -exact $stubs $length]] == $units}}] \
            [expr {[llength [shapes_on $layout via4]] == 2 * $units}]
    }
} -result {{2 {1 1} 1} {2 {1 1} 1} {2 {1 1} 1}}

test cpair-wiring-2 {the trunks and straps of A and B are of equal length} -body {
    lmap name $cpairs {
        set wires [dict get [layout_of $name] wires]
        set length [dict create]
        foreach net {TA TB BA BB} {
            dict set length $net [total_length [dict get $wires $net]]
        }
        list [expr {[dict get $length TA] == [dict get $length TB]}] [expr {[dict get $length BA] == [dict get $length BB]}]
    }
} -result {{1 1} {1 1} {1 1}}

# No wire of A lies beside one of B: the dummies' trunk and strap lie between
# them, so that the two plates' nets are not coupled side by side. Metal4
# trunks are beside each other when they share a row's run one pitch apart,
# Metal3 straps when they share a height one pitch apart.
proc beside {a b} {
    lassign $a layer ax1 ay1 ax2 ay2
    lassign $b other bx1 by1 bx2 by2
    set pitch [expr {$dashpair::draw::size(track) + $dashpair::draw::size(track_space)}]
    if {$layer ne $other} {
        return 0
    }
    if {$layer eq "metal4"} {
        return [expr {abs(($ay1 + $ay2) - ($by1 + $by2)) / 2 == $pitch && $ax1 < $bx2 && $bx1 < $ax2}]
    }
    return [expr {abs(($ax1 + $ax2) - ($bx1 + $bx2)) / 2 == $pitch && $ay1 < $by2 && $by1 < $ay2}]
}

proc sides_beside {wires} {
    set found 0
    foreach a {TA BA} {
        foreach b {TB BB} {
            foreach wa [dict get $wires $a] {
                foreach wb [dict get $wires $b] {
                    incr found [beside $wa $wb]
                }
            }
        }
    }
    return $found
}

test cpair-wiring-3 {no trunk or strap of A lies beside one of B, while A's two nets do} -body {
    lmap name $cpairs {
        set wires [dict get [layout_of $name] wires]
        set same 0
        foreach wa [dict get $wires TA] {
            foreach wb [dict get $wires BA] {
                incr same [beside $wa $wb]
            }
        }
        list [sides_beside $wires] [expr {$same > 0}]
    }
} -result {{0 1} {0 1} {0 1}}

# ------------------------------------------------------------------------------
# Ports and labels
# ------------------------------------------------------------------------------
test cpair-ports-1 {every port is labelled once, on metal} -body {
    lmap name $cpairs {
        set layout [layout_of $name]
        set texts [lsort [lmap label [dict get $layout labels] {lindex $label 0}]]
        set layers [lsort -unique [lmap label [dict get $layout labels] {lindex $label 1}]]
        list [dict get $layout ports] [expr {$texts eq [lsort [dict get $layout ports]]}] $layers
    }
} -result {{{TA BA TB BB B} 1 {metal1 metal3}} {{TA BA TB BB B} 1 {metal1 metal3}} {{TA BA TB BB B} 1 {metal1 metal3}}}

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------
test cpair-ring-1 {every MIM pair is enclosed by a closed P+ ring that its dummies reach on Metal1} -body {
    lmap name $cpairs {
        set layout [layout_of $name]
        set shapes [dict get $layout shapes]
        set inner [dashpair::draw::bbox $shapes {mimcap metal2 metal3 metal4 metal5 metal6}]
        set outer [dashpair::draw::bbox $shapes {psd}]
        lassign $inner ix1 iy1 ix2 iy2
        lassign $outer ox1 oy1 ox2 oy2
        set feet [lmap shape [shapes_on $layout metal1] {expr {[lindex $shape 2] < $iy1 && [lindex $shape 3] - [lindex $shape 1] == 300 ? $shape : [continue]}}]
        list [ring_faults $shapes p] [expr {$ox1 < $ix1 && $oy1 < $iy1 && $ox2 > $ix2 && $oy2 > $iy2}] [llength $feet]
    }
} -result {{{} 1 2} {{} 1 2} {{} 1 2}}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
test cpair-netlist-1 {cpair_min: one cap_cmim a unit, top plate first, dummies on the ring} -body {
    dashpair::netlist::cpair [dict get $cells cpair_min params]
} -result {.subckt cpair_min TA BA TB BB B
XA1 TA BA cap_cmim w=2u l=2u
XA2 TA BA cap_cmim w=2u l=2u
XB1 TB BB cap_cmim w=2u l=2u
XB2 TB BB cap_cmim w=2u l=2u
XD1 B B cap_cmim w=2u l=2u
XD2 B B cap_cmim w=2u l=2u
XD3 B B cap_cmim w=2u l=2u
XD4 B B cap_cmim w=2u l=2u
XD5 B B cap_cmim w=2u l=2u
XD6 B B cap_cmim w=2u l=2u
XD7 B B cap_cmim w=2u l=2u
XD8 B B cap_cmim w=2u l=2u
XD9 B B cap_cmim w=2u l=2u
XD10 B B cap_cmim w=2u l=2u
XD11 B B cap_cmim w=2u l=2u
XD12 B B cap_cmim w=2u l=2u
.ends cpair_min}

test cpair-netlist-2 {the netlist's units of each role are the ones drawn} -body {
    lmap name $cpairs {
        set cell [dict get $cells $name]
        set text [dashpair::netlist::cpair [dict get $cell params]]
        set cells_drawn [concat {*}[dict get [dashpair::cells::layout $cell] grid]]
        set listed [lmap prefix {XA XB XD} {llength [regexp -all -inline -line "^$prefix\\d+ " $text]}]
        set drawn [lmap role {A B dummy} {llength [lsearch -all -exact $cells_drawn $role]}]
        expr {$listed eq $drawn}
    }
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
test cpair-input-1 {bad values name their parameter} -body {
    lmap changes {{unit 1.99} {unit 75.01} {unit 10.005} {unit ten} {units 1} {units 2.5} {rows 0} {rows 9}
                  {dummies 2} {ring_pitch 0.3333} {colour red}} {
        lindex [param_error [list cpair_with $changes]] 0
    }
} -result {unit unit unit unit units units rows rows dummies ring_pitch colour}

test cpair-input-2 {the smallest and largest units are drawn} -body {
    lmap unit {2 75} {llength [dict get [cpair_with [list unit $unit units 2]] units]}
} -result {16 16}

test cpair-input-3 {a missing parameter is named} -body {
    param_error {dashpair::draw::cpair {name x unit 10}}
} -result {units {cpair: parameter units is missing}}

test cpair-input-4 {the layout and the netlist refuse the same bad input} -body {
    lmap bad {{name x unit 10 units 3 rows 2} {name x unit 1 units 4}} {
        list [catch {dashpair::netlist::cpair $bad}] [catch {dashpair::draw::cpair $bad}]
    }
} -result {{1 1} {1 1}}

cleanupTests
