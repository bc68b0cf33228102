# ==============================================================================
# mirror_layout.test : placement, geometry and parameters of the mirrors
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair
source [file join [file dirname [info script]] layout_helpers.tcl]

set cells [dashpair::cells::load cells/prims.tcl]
set mirrors {mirror2_ref mirror2_min mirror2_max mirror3_ref mirror3_min mirror3_max}

proc layout_of {name} {
    return [dashpair::cells::layout [dict get $::cells $name]]
}

proc mirror_with {changes} {
    set params [dict merge {name trial type nmos w 2 l 1 units {4 4}} $changes]
    set primitive [expr {[llength [dict get $params units]] == 3 ? "mirror3" : "mirror2"}]
    return [dashpair::draw::$primitive $params]
}

# Every device's finger centroid, and the middle of the finger array.
proc centroids {layout} {
    set fingers [dict get $layout fingers]
    set ys [lsort -unique -integer [lmap finger $fingers {lindex $finger 3}]]
    set found [list [list centre 0.0 [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]]]
    foreach name [dict get $layout spec devices] {
        lassign [centroid $fingers $name] count x y
        lappend found [list $name $x $y]
    }
    return $found
}

proc all_equal {points} {
    set first [lrange [lindex $points 0] 1 2]
    foreach point $points {
        if {[lrange $point 1 2] ne $first} {
            return 0
        }
    }
    return 1
}

proc roles_of_row {fingers row} {
    return [lmap finger $fingers {expr {[lindex $finger 2] == $row ? [lindex $finger 0] : [continue]}}]
}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
test mirror-grid-1 {every shape of every listed mirror lies on the 5 nm grid} -body {
    lmap name $mirrors {llength [dashpair::draw::off_grid [dict get [layout_of $name] shapes]]}
} -result {0 0 0 0 0 0}

# ------------------------------------------------------------------------------
# Common centroid
# ------------------------------------------------------------------------------
test mirror-centroid-1 {every device sits on the array's centre, with two fingers a unit, for each ratio and row count} -body {
    set found {}
    foreach {units rows} {{4 4} 1 {4 4} 2 {1 2} 1 {2 6} 2 {3 5} 1 {3 5} 3 {2 3 3} 3 {2 3 3} 1
                          {4 2 2} 1 {4 6 6} 2 {1 4 4} 3 {3 3 3} 3 {5 3 3} 1} {
        set layout [mirror_with [list units $units rows $rows]]
        set counts [lmap name [dict get $layout spec devices] {lindex [centroid [dict get $layout fingers] $name] 0}]
        lappend found [expr {[all_equal [centroids $layout]] && $counts eq [lmap count $units {expr {2 * $count}}]}]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test mirror-centroid-2 {the centroid test tells two fingers of different devices swapped between rows} -body {
    set layout [layout_of mirror3_ref]
    set fingers [dict get $layout fingers]
    set low [lsearch -index 0 -exact $fingers 2]
    set high [lsearch -index 0 -exact [lreverse $fingers] 3]
    set high [expr {[llength $fingers] - 1 - $high}]
    lset fingers $low 0 3
    lset fingers $high 0 2
    dict set layout fingers $fingers
    all_equal [centroids $layout]
} -result 0

# Every placement found has exact integer sums about the centre. Counts that
# cannot be placed must fail with the units parameter named, and only for the
# two known reasons.
test mirror-centroid-3 {placements of 2 and 3 devices up to 6 units are exact, or fail for a stated reason} -body {
    set bad {}
    set cases {}
    for {set a 1} {$a <= 6} {incr a} {
        for {set b 1} {$b <= 6} {incr b} {
            lappend cases [list $a $b]
            for {set c 1} {$c <= 4} {incr c} {
                lappend cases [list $a $b $c]
            }
        }
    }
    foreach counts $cases {
        set names [lrange {1 2 3} 0 [llength $counts]-1]
        foreach rows {1 2 3} {
            set odd [llength [lsearch -all -regexp $counts {[13579]$}]]
            set singles [llength [lsearch -all -exact $counts 1]]
            set expected [expr {($odd && $rows % 2 == 0) || $singles > 1 ? "fail" : "place"}]
            if {[catch {dashpair::draw::centroid_grid trial $names $counts $rows} grid options]} {
                set code [lindex [dict get $options -errorcode] 2]
                if {$expected ne "fail" || $code ne "units"} {
                    lappend bad [list $counts $rows $grid]
                }
                continue
            }
            if {$expected eq "fail" || [llength $grid] != $rows} {
                lappend bad [list $counts $rows placed]
                continue
            }
            set columns [llength [lindex $grid 0]]
            foreach name $names count $counts {
                set sx 0
                set sy 0
                set n 0
                for {set y 0} {$y < $rows} {incr y} {
                    for {set x 0} {$x < $columns} {incr x} {
                        if {[lindex $grid $y $x] eq $name} {
                            incr sx [expr {2 * $x - $columns + 1}]
                            incr sy [expr {2 * $y - $rows + 1}]
                            incr n
                        }
                    }
                }
                if {$sx || $sy || $n != $count} {
                    lappend bad [list $counts $rows $name $sx $sy $n]
                }
            }
        }
    }
    list [llength $cases] $bad
} -result {180 {}}

test mirror-centroid-4 {odd counts in an even number of rows, and two single units, fail naming units} -body {
    list [param_error {mirror_with {units {2 3 3} rows 2}}] [lindex [param_error {mirror_with {units {2 1 1}}}] 0]
} -result {{units {mirror3: parameter units 2:3:3 holds an odd count, which needs an odd number of rows, got 2}} units}

# ------------------------------------------------------------------------------
# Rows and dummies
# ------------------------------------------------------------------------------
test mirror-dummies-1 {each row ends in the requested dummies, and spare units are dummy fingers too} -body {
    lmap name $mirrors {
        set layout [layout_of $name]
        set spec [dict get $layout spec]
        set dummies [dict get $spec dummies]
        set rows [dict get $spec rows]
        set ends 1
        for {set row 0} {$row < $rows} {incr row} {
            set roles [roles_of_row [dict get $layout fingers] $row]
            if {[lrange $roles 0 $dummies-1] ne [lrepeat $dummies dummy]
                || [lrange $roles end-[expr {$dummies - 1}] end] ne [lrepeat $dummies dummy]} {
                set ends 0
            }
        }
        set spare [llength [lsearch -all -exact [concat {*}[dict get $layout grid]] dummy]]
        set drawn [llength [lsearch -all -index 0 -exact [dict get $layout fingers] dummy]]
        list $ends [expr {$drawn == 2 * $dummies * $rows + 2 * $spare}]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test mirror-rows-1 {three rows sit on an even pitch} -body {
    set ys [lsort -unique -integer [lmap finger [dict get [layout_of mirror3_ref] fingers] {lindex $finger 3}]]
    list [llength $ys] [expr {[lindex $ys 1] - [lindex $ys 0] == [lindex $ys 2] - [lindex $ys 1]}]
} -result {3 1}

test mirror-rows-2 {mirror3_ref holds 2:3:3 units round a dummy centre unit} -body {
    dict get [layout_of mirror3_ref] grid
} -result {{2 3 1} {3 dummy 2} {1 2 3}}

# ------------------------------------------------------------------------------
# Ports and labels
# ------------------------------------------------------------------------------
test mirror-ports-1 {port lists follow the diode and gate options, each labelled once on metal} -body {
    lmap name {mirror2_ref mirror2_min mirror3_ref mirror3_min} {
        set layout [layout_of $name]
        set texts [lsort [lmap label [dict get $layout labels] {lindex $label 0}]]
        set layers [lsort -unique [lmap label [dict get $layout labels] {lindex $label 1}]]
        list [dict get $layout ports] [expr {$texts eq [lsort [dict get $layout ports]]}] $layers
    }
} -result {{{D1 D2 G S B} 1 {metal1 metal2}} {{D2 G S B} 1 {metal1 metal2}} {{D2 D3 G S B} 1 {metal1 metal2}} {{D1 D2 D3 G G1 S B} 1 {metal1 metal2}}}

test mirror-ports-2 {a label that misses its metal stops the drawing} -body {
    set spec [dict get [layout_of mirror2_ref] spec]
    set shapes [list [dashpair::draw::rect metal2 0 0 1000 300]]
    catch {dashpair::draw::block_finish mirror2 $spec $shapes [list {D1 metal2 500 150} {D2 metal2 500 400}]} message
    set message
} -result {mirror2: label D2 at (500, 400) nm is not on metal2}

# ------------------------------------------------------------------------------
# Separate sources
# ------------------------------------------------------------------------------
# mirror3_deg is the amplifier's 2:3:3 mirror on three sources: every unit on
# an active island of its own, the end dummies on the end units' islands and
# the spare centre unit on an island of two dummy fingers.
proc islands {layout} {
    set actives [lsort -integer -index 1 [shapes_on $layout ndiff]]
    lmap active $actives {
        lassign $active layer x1 y1 x2 y2
        lmap finger [dict get $layout fingers] {
            expr {[lindex $finger 1] > $x1 && [lindex $finger 1] < $x2 ? [lindex $finger 0] : [continue]}
        }
    }
}

test mirror-sources-1 {every unit of mirror3_deg stands on an island of its own, round the array's centre} -body {
    set layout [layout_of mirror3_deg]
    set texts [lsort [lmap label [dict get $layout labels] {lindex $label 0}]]
    list [dict get $layout ports] [expr {$texts eq [lsort [dict get $layout ports]]}] [islands $layout] \
        [all_equal [centroids $layout]]
} -result {{D2 D3 G S1 S2 S3 B} 1 {{dummy dummy 2 2} {3 3} {1 1} {3 3} {dummy dummy} {2 2} {1 1} {2 2} {3 3 dummy dummy}} 1}

test mirror-sources-2 {each device takes its own source in the netlist, and the dummies are shorted on the sources beside them} -body {
    set netlist [split [dashpair::netlist::mirror3 [dict get $cells mirror3_deg params]] \n]
    set devices [lmap line [lsearch -all -inline -regexp $netlist {^X[123] }] {lrange $line 0 4}]
    set dummies [lmap line [lsearch -all -inline $netlist XDUMMY*] {
        list [lrange $line 1 3] [regsub {ng=} [lindex $line end] {}]
    }]
    list $devices $dummies
} -result {{{X1 G G S1 B} {X2 D2 G S2 B} {X3 D3 G S3 B}} {{{S2 S2 S2} 2} {{S3 S3 S3} 4}}}

test mirror-sources-3 {a bad sources value is named, and two devices take separate sources too} -body {
    set two [mirror_with {sources separate}]
    list [lindex [param_error {mirror_with {units {2 3 3} sources both}}] 0] [dict get $two ports] \
        [llength [shapes_on $two ndiff]]
} -result {sources {D1 D2 G S1 S2 B} 8}

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------
test mirror-ring-1 {every mirror is enclosed by a closed ring of its type} -body {
    lmap name $mirrors {
        set layout [layout_of $name]
        set kind [expr {[dict get $layout spec type] eq "pmos" ? "n" : "p"}]
        set ring [lindex [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}] 0]
        set inner [dashpair::draw::bbox [dict get $layout shapes] {pdiff ndiff poly pdc ndc pc via1 via2 metal2 metal3}]
        set outer [dashpair::draw::bbox [dict get $layout shapes] [list $ring]]
        lassign $inner ix1 iy1 ix2 iy2
        lassign $outer ox1 oy1 ox2 oy2
        list $kind [ring_faults [dict get $layout shapes] $kind] [expr {$ox1 < $ix1 && $oy1 < $iy1 && $ox2 > $ix2 && $oy2 > $iy2}]
    }
} -result {{n {} 1} {p {} 1} {n {} 1} {p {} 1} {n {} 1} {p {} 1}}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
test mirror-input-1 {bad values of a two-device mirror name their parameter} -body {
    lmap changes {{w 3} {l 0.12} {l 0.1234} {units {4}} {units {4 0}} {units {a 4}} {rows 0} {rows 7}
                  {dummies 0} {diode 2} {gates common} {type nfet} {colour red}} {
        lindex [param_error [list dashpair::draw::mirror2 [dict merge {name x type nmos w 2 l 1 units {4 4}} $changes]]] 0
    }
} -result {w l l units units units rows rows dummies diode gates type colour}

test mirror-input-2 {bad values of a three-device mirror name their parameter} -body {
    lmap changes {{gates both} {units {2 3}} {units {2 3 3 3}}} {
        lindex [param_error [list dashpair::draw::mirror3 [dict merge {name x type nmos w 2 l 1 units {2 3 3} rows 3} $changes]]] 0
    }
} -result {gates units units}

test mirror-input-3 {a missing parameter is named} -body {
    param_error {dashpair::draw::mirror3 {name x type nmos w 1 l 1}}
} -result {units {mirror3: parameter units is missing}}

test mirror-input-4 {the layout and the netlist refuse the same bad input} -body {
    set bad {name x type pmos w 2 l 1 units {2 3 3} rows 2}
    list [catch {dashpair::netlist::mirror3 $bad}] [catch {dashpair::draw::mirror3 $bad}]
} -result {1 1}

cleanupTests
