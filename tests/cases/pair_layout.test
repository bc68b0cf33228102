# ==============================================================================
# pair_layout.test : geometry and parameters of the pair and guard ring
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair
source [file join [file dirname [info script]] layout_helpers.tcl]

set cells [dashpair::cells::load cells/prims.tcl]

proc layout_of {name} {
    return [dashpair::cells::layout [dict get $::cells $name]]
}

proc pair_with {changes} {
    set params [dict merge {name trial type pmos w 2 l 1 fingers 4} $changes]
    return [dashpair::draw::pair $params]
}

proc mirrored {shapes} {
    lsort [lmap shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        list $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }]
}

# Fingers of one row by x, as their roles
proc row_roles {fingers row} {
    lmap finger $fingers {expr {[lindex $finger 2] == $row ? [lindex $finger 0] : [continue]}}
}

# ------------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------------
# Shapes from poly to Metal3, each with the number of its net. The diffusion
# contacts are left out, because the drawn active runs unbroken under every
# finger of a row and would join all strips into one net.
proc wired {shapes} {
    set stack {poly pc metal1 via1 metal2 via2 metal3}
    set kept {}
    foreach shape $shapes {
        set level [lsearch -exact $stack [lindex $shape 0]]
        if {$level >= 0} {
            lappend kept [list {*}$shape $level]
        }
    }
    set kept [lsort -integer -index 1 $kept]
    set count [llength $kept]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }

    # Shapes join when their layers meet and they overlap, or abut along an
    # edge; touching corners do not join.
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $kept $i] -> ax1 ay1 ax2 ay2 alevel
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $kept $j] -> bx1 by1 bx2 by2 blevel
            if {$bx1 > $ax2} break
            if {abs($alevel - $blevel) > 1} continue
            set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$dx < 0 || $dy < 0 || ($dx == 0 && $dy == 0)} continue
            set a [wired_root $parent $i]
            set b [wired_root $parent $j]
            if {$a != $b} {
                lset parent $b $a
            }
        }
    }
    set wires {}
    for {set i 0} {$i < $count} {incr i} {
        lappend wires [list {*}[lrange [lindex $kept $i] 0 4] [wired_root $parent $i]]
    }
    return $wires
}

proc wired_root {parent index} {
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

# The net of the shape on a layer that holds the point, or -1
proc net_at {wires layer x y} {
    foreach wire $wires {
        lassign $wire type x1 y1 x2 y2 net
        if {$type eq $layer && $x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            return $net
        }
    }
    return -1
}

proc label_net {wires layout text} {
    set label [lsearch -inline -index 0 -exact [dict get $layout labels] $text]
    lassign $label -> layer x y
    return [net_at $wires $layer $x $y]
}

# Fingers by role and the net of their gate poly: {role net} a finger
proc finger_nets {layout wires} {
    lmap finger [dict get $layout fingers] {
        lassign $finger role x row y
        list $role [net_at $wires poly $x $y]
    }
}

# Each Metal2 track of a net, as {tracks ended straps}: the tracks, those with
# a via2 on a Metal3 strap of the net beyond both ends of the rows, and the
# net's Metal3 straps.
proc strap_counts {layout wires text} {
    set net [label_net $wires $layout $text]
    lassign [dashpair::draw::bbox [dict get $layout shapes] {ndiff pdiff}] left -> right
    set tracks [lmap wire $wires {
        lassign $wire layer x1 y1 x2 y2 owner
        expr {$layer eq "metal2" && $owner == $net && $x2 - $x1 > $y2 - $y1 ? $wire : [continue]}
    }]
    set straps [lmap wire $wires {expr {[lindex $wire 0] eq "metal3" && [lindex $wire 5] == $net ? $wire : [continue]}}]
    set ended 0
    foreach track $tracks {
        set y [expr {([lindex $track 2] + [lindex $track 4]) / 2}]
        set sides {}
        foreach wire $wires {
            lassign $wire layer x1 y1 x2 y2 owner
            if {$layer ne "via2" || $owner != $net || ($y1 + $y2) / 2 != $y} continue
            set x [expr {($x1 + $x2) / 2}]
            if {[net_at $straps metal3 $x $y] != $net} continue
            if {$x < $left} {
                dict set sides left 1
            } elseif {$x > $right} {
                dict set sides right 1
            }
        }
        if {[dict size $sides] == 2} {
            incr ended
        }
    }
    list [llength $tracks] $ended [llength $straps]
}

# ------------------------------------------------------------------------------
# Grid and symmetry
# ------------------------------------------------------------------------------
test pair-grid-1 {every shape of every listed pair lies on the 5 nm grid} -body {
    lmap name {pair_ref pair_min pair_max pair_rows4 pair_rows6} {llength [dashpair::draw::off_grid [dict get [layout_of $name] shapes]]}
} -result {0 0 0 0 0}

test pair-grid-2 {a shape of pair_rows6 moved by 1 nm is off the grid} -body {
    set shapes [dict get [layout_of pair_rows6] shapes]
    lset shapes 1 2 [expr {[lindex $shapes 1 2] + 1}]
    llength [dashpair::draw::off_grid $shapes]
} -result 1

test pair-mirror-1 {one-row and two-row pairs are mirror images of themselves about x = 0} -body {
    lmap name {pair_ref pair_min pair_max} {
        set shapes [dict get [layout_of $name] shapes]
        expr {[lsort $shapes] eq [mirrored $shapes]}
    }
} -result {1 1 1}

test pair-mirror-2 {a one-finger shift breaks the symmetry test} -body {
    set shapes [dict get [layout_of pair_ref] shapes]
    lset shapes 1 1 [expr {[lindex $shapes 1 1] + 5}]
    expr {[lsort $shapes] eq [mirrored $shapes]}
} -result 0

# ------------------------------------------------------------------------------
# Common centroid and dummies
# ------------------------------------------------------------------------------
test pair-centroid-1 {A and B share their centroid for every legal arrangement} -body {
    set found {}
    foreach {rows fingers} {1 4 1 8 1 12 2 4 2 8 2 12 2 16} {
        set fingers_drawn [dict get [pair_with [list rows $rows fingers $fingers]] fingers]
        lassign [centroid $fingers_drawn A] na xa ya
        lassign [centroid $fingers_drawn B] nb xb yb
        lappend found [expr {$na == $fingers && $nb == $fingers && $xa == $xb && $ya == $yb}]
    }
    set found
} -result {1 1 1 1 1 1 1}

test pair-centroid-2 {the centroid test tells a pair that is not common-centroid} -body {
    set fingers [dict get [pair_with {rows 1 fingers 4}] fingers]
    set moved [lmap finger $fingers {
        lassign $finger role x row y
        list $role [expr {$role eq "A" ? $x + 10 : $x}] $row $y
    }]
    expr {[lrange [centroid $moved A] 1 2] eq [lrange [centroid $moved B] 1 2]}
} -result 0

test pair-centroid-3 {four and six rows centre A and B together in x and y} -body {
    set found {}
    foreach {rows fingers} {4 4 4 8 4 20 4 40 6 12 6 16 6 40} {
        set fingers_drawn [dict get [pair_with [list rows $rows fingers $fingers]] fingers]
        lassign [centroid $fingers_drawn A] na xa ya
        lassign [centroid $fingers_drawn B] nb xb yb
        lappend found [expr {$na == $fingers && $nb == $fingers && $xa == $xb && $ya == $yb}]
    }
    set found
} -result {1 1 1 1 1 1 1}

test pair-centroid-4 {the centroid test tells four rows whose A fingers sit 10 nm high} -body {
    set fingers [dict get [layout_of pair_rows4] fingers]
    set moved [lmap finger $fingers {
        lassign $finger role x row y
        list $role $x $row [expr {$role eq "A" ? $y + 10 : $y}]
    }]
    list [expr {[lindex [centroid $moved A] 1] == [lindex [centroid $moved B] 1]}] \
        [expr {[lindex [centroid $moved A] 2] == [lindex [centroid $moved B] 2]}]
} -result {1 0}

test pair-dummies-1 {each row ends in the requested dummies} -body {
    set found {}
    foreach {rows dummies} {1 1 1 2 2 3} {
        set fingers [dict get [pair_with [list rows $rows dummies $dummies fingers 8]] fingers]
        for {set row 0} {$row < $rows} {incr row} {
            set roles [lmap finger $fingers {expr {[lindex $finger 2] == $row ? [lindex $finger 0] : [continue]}}]
            lappend found [expr {[lrange $roles 0 $dummies-1] eq [lrepeat $dummies dummy]
                && [lrange $roles end-[expr {$dummies - 1}] end] eq [lrepeat $dummies dummy]
                && [lindex $roles $dummies] ne "dummy"}]
        }
    }
    set found
} -result {1 1 1 1}

# Each row must read as its end dummies round its grid row, two fingers a
# unit, and its dummy fingers are then counted.
test pair-dummies-2 {four and six rows end in their dummies, and the spare grid cells are dummy units} -body {
    set found {}
    foreach changes {{rows 4 fingers 20 dummies 1} {rows 6 fingers 40 dummies 3} {rows 6 fingers 8 dummies 2}} {
        set layout [pair_with $changes]
        set grid [dashpair::draw::pair_units [dict get $layout spec]]
        set ends [lrepeat [dict get $changes dummies] dummy]
        set counts {}
        for {set row 0} {$row < [dict get $changes rows]} {incr row} {
            set units [concat {*}[lmap unit [lindex $grid $row] {list $unit $unit}]]
            set roles [row_roles [dict get $layout fingers] $row]
            if {$roles ne [concat $ends $units $ends]} {
                lappend counts "row $row: $roles"
                continue
            }
            lappend counts [llength [lsearch -all -exact $roles dummy]]
        }
        lappend found $counts
    }
    set found
} -result {{2 2 2 2} {8 6 6 6 6 8} {8 4 4 4 4 8}}

test pair-dummies-3 {pair_rows6 places its two spare units at opposite corners of the grid} -body {
    set fingers [dict get [layout_of pair_rows6] fingers]
    lmap row {0 5} {row_roles $fingers $row}
} -result {{dummy dummy dummy A A B B dummy} {dummy B B A A dummy dummy dummy}}

test pair-rows-1 {every row of four or six holds the same finger count} -body {
    set found {}
    foreach layout [list [layout_of pair_rows4] [layout_of pair_rows6] [pair_with {rows 6 fingers 40 dummies 2}]] {
        set fingers [dict get $layout fingers]
        set rows [lsort -unique -integer [lmap finger $fingers {lindex $finger 2}]]
        lappend found [list [llength $rows] [lsort -unique [lmap row $rows {llength [row_roles $fingers $row]}]]]
    }
    set found
} -result {{4 8} {6 8} {6 18}}

# ------------------------------------------------------------------------------
# Drain faces: row order and the drain gap
# ------------------------------------------------------------------------------
# The Metal2 tracks of the named ports, as {y port} sorted by y
proc port_tracks {layout ports} {
    set wires [wired [dict get $layout shapes]]
    set found {}
    foreach port $ports {
        set net [label_net $wires $layout $port]
        foreach wire $wires {
            lassign $wire layer x1 y1 x2 y2 owner
            if {$layer eq "metal2" && $owner == $net && $x2 - $x1 > $y2 - $y1} {
                lappend found [list [expr {($y1 + $y2) / 2}] $port]
            }
        }
    }
    return [lsort -integer -index 0 [lsort -unique $found]]
}

# Drain tracks grouped into faces, a face being tracks less than 2 um apart;
# returns {borders outer} with the count of A beside B and the ports of the
# tracks nearest each row's active (the two ends of each face)
proc drain_faces {layout} {
    set tracks [port_tracks $layout {DA DB}]
    set faces {}
    set face {}
    set last {}
    foreach track $tracks {
        if {$last ne {} && [lindex $track 0] - [lindex $last 0] >= 2000} {
            lappend faces $face
            set face {}
        }
        lappend face $track
        set last $track
    }
    lappend faces $face
    set borders 0
    set outer {}
    foreach face $faces {
        foreach a [lrange $face 0 end-1] b [lrange $face 1 end] {
            if {[lindex $a 1] ne [lindex $b 1]} {
                incr borders
            }
        }
        if {[llength $face] > 2} {
            lappend outer [lindex $face 0 1] [lindex $face end 1]
        }
    }
    return [list [llength $faces] $borders [lsort $outer]]
}

# Four rows (pair_rows4) face in two drain faces, six rows (pair_rows6) in
# three; two rows in one.
test pair-faces-1 {four rows go A, A, B, B, two borders of A beside B a drain face, and two or six rows keep A, B} -body {
    list [drain_faces [layout_of pair_rows4]] [drain_faces [layout_of pair_rows6]] \
        [drain_faces [pair_with {rows 2 fingers 8}]] [drain_faces [pair_with {rows 4 fingers 16 gates joined}]]
} -result {{2 4 {DA DA DB DB}} {3 9 {DA DA DA DB DB DB}} {1 3 {DA DB}} {2 4 {DA DA DB DB}}}

test pair-faces-2 {four rows keep the fingers of A, B, A, B: only the tracks move} -body {
    set fingers [dict get [layout_of pair_rows4] fingers]
    lmap row {0 1 2 3} {lsort -unique [lsearch -all -inline -not -exact [row_roles $fingers $row] dummy]}
} -result {{A B} {A B} {A B} {A B}}

# The track pitch is the track width and space of dashpair::draw::size.
test pair-gap-1 {drain_gap sets a row's second drain track that much further out, so every border of A beside B in four rows} -body {
    set pitch [expr {$dashpair::draw::size(track) + $dashpair::draw::size(track_space)}]
    set plain [port_tracks [pair_with {}] {DA DB}]
    set spaced [port_tracks [pair_with {drain_gap 0.3}] {DA DB}]
    set borders [lmap changes {{rows 4 fingers 16} {rows 4 fingers 16 drain_gap 0.3}} {
        set tracks [port_tracks [pair_with $changes] {DA DB}]
        lsort -unique [lmap a [lrange $tracks 0 end-1] b [lrange $tracks 1 end] {
            set d [expr {[lindex $b 0] - [lindex $a 0]}]
            expr {$d < 2000 && [lindex $a 1] ne [lindex $b 1] ? $d - $pitch : [continue]}
        }]
    }]
    list [expr {[lindex $plain 1 0] - [lindex $plain 0 0] - $pitch}] \
        [expr {[lindex $spaced 1 0] - [lindex $spaced 0 0] - $pitch}] $borders
} -result {0 300 {0 300}}

test pair-gap-2 {drain_gap at both ends of its range is drawn, just past either end, off the grid or no number fails} -body {
    list [llength [port_tracks [pair_with {drain_gap 1}] {DA DB}]] [llength [port_tracks [pair_with {drain_gap 0}] {DA DB}]] \
        [param_error {pair_with {drain_gap 1.005}}] [param_error {pair_with {drain_gap -0.005}}] \
        [param_error {pair_with {drain_gap 0.0025}}] [param_error {pair_with {drain_gap x}}]
} -result {2 2 {drain_gap {pair: parameter drain_gap must lie between 0 and 1 um, got 1.005 um}} {drain_gap {pair: parameter drain_gap must lie between 0 and 1 um, got -0.005 um}} {drain_gap {pair: parameter drain_gap must lie on the 5 nm grid, got 0.0025 um}} {drain_gap {pair: parameter drain_gap must be a number in um, got 'x'}}}

# ------------------------------------------------------------------------------
# Tied dummies and straps
# ------------------------------------------------------------------------------
# The gate poly of every dummy finger, spare units too, must reach the source
# bus, and every A or B finger its own gate port.
test pair-tied-1 {the dummy fingers of four and six rows are tied to S, the others to their gates} -body {
    lmap name {pair_rows4 pair_rows6} {
        set layout [layout_of $name]
        set wires [wired [dict get $layout shapes]]
        set gates [expr {"GA" in [dict get $layout ports] ? {A GA B GB} : {A G B G}}]
        set wrong 0
        set tied 0
        foreach finger [finger_nets $layout $wires] {
            lassign $finger role net
            set port [expr {$role eq "dummy" ? "S" : [dict get $gates $role]}]
            if {$net != [label_net $wires $layout $port] || $net < 0} {
                incr wrong
            } elseif {$role eq "dummy"} {
                incr tied
            }
        }
        list $tied $wrong
    }
} -result {{16 0} {16 0}}

test pair-tied-2 {a spare unit without its poly contact is not tied} -body {
    set layout [layout_of pair_rows6]
    lassign [lsearch -all -inline -index 0 -exact [lrange [dict get $layout fingers] 0 7] dummy] -> first second
    set x [expr {([lindex $first 1] + [lindex $second 1]) / 2}]
    set contacts [lmap shape [dict get $layout shapes] {
        lassign $shape layer x1 y1 x2 y2
        expr {$layer eq "pc" && ($x1 + $x2) / 2 == $x && $y2 < 0 ? $shape : [continue]}
    }]
    set shapes [lsearch -all -inline -not -exact [dict get $layout shapes] [lindex $contacts 0]]
    set wires [wired $shapes]
    set source [label_net $wires $layout S]
    list [llength $contacts] [llength [lmap finger [finger_nets $layout $wires] {
        expr {[lindex $finger 0] eq "dummy" && [lindex $finger 1] != $source ? 1 : [continue]}
    }]]
} -result {1 2}

test pair-netlist-1 {the netlist's dummy fingers are the tied fingers drawn, spare units included} -body {
    lmap name {pair_rows4 pair_rows6} {
        set cell [dict get $::cells $name]
        regexp -line {^XDUMMY .* ng=(\d+)$} [dashpair::netlist::pair [dict get $cell params]] -> listed
        set layout [layout_of $name]
        set wires [wired [dict get $layout shapes]]
        set source [label_net $wires $layout S]
        list $listed [llength [lmap finger [finger_nets $layout $wires] {
            expr {[lindex $finger 1] == $source ? 1 : [continue]}
        }]]
    }
} -result {{16 16} {16 16}}

test pair-straps-1 {every drain and gate track of four and six rows reaches a Metal3 strap at both ends} -body {
    lmap name {pair_rows4 pair_rows6} {
        set layout [layout_of $name]
        set wires [wired [dict get $layout shapes]]
        lmap port [lsearch -all -inline -not -regexp [dict get $layout ports] {^(S|B)$}] {
            list $port {*}[strap_counts $layout $wires $port]
        }
    }
} -result {{{DA 4 4 2} {DB 4 4 2} {GA 4 4 2} {GB 4 4 2}} {{DA 6 6 2} {DB 6 6 2} {G 6 6 2}}}

test pair-straps-2 {without the Metal3 right of the rows no track is strapped at both ends} -body {
    set layout [layout_of pair_rows4]
    set shapes [lmap shape [dict get $layout shapes] {
        expr {[lindex $shape 0] eq "metal3" && [lindex $shape 1] > 0 ? [continue] : $shape}
    }]
    set wires [wired $shapes]
    lmap port {DA GB} {strap_counts $layout $wires $port}
} -result {{4 0 1} {4 0 1}}

test pair-pattern-1 {one row of 8 fingers a side is ABBA twice} -body {
    lmap finger [dict get [pair_with {fingers 8 dummies 1}] fingers] {string index [lindex $finger 0] 0}
} -result {d A A B B B B A A A A B B B B A A d}

# ------------------------------------------------------------------------------
# Ports and labels
# ------------------------------------------------------------------------------
test pair-ports-1 {separate and joined gates give their port lists, each labelled once on metal} -body {
    lmap name {pair_ref pair_max} {
        set layout [layout_of $name]
        set texts [lsort [lmap label [dict get $layout labels] {lindex $label 0}]]
        set layers [lsort -unique [lmap label [dict get $layout labels] {lindex $label 1}]]
        list [dict get $layout ports] [expr {$texts eq [lsort [dict get $layout ports]]}] $layers
    }
} -result {{{DA DB GA GB S B} 1 {metal1 metal2}} {{DA DB G S B} 1 {metal1 metal2}}}

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------
test guard-ring-1 {P+ and N+ rings are closed, with enclosed and spaced contacts} -body {
    lmap kind {p n} {
        set ring [dashpair::draw::guard [list name g kind $kind box {0 0 7.3 4.1}]]
        ring_faults [dict get $ring shapes] $kind
    }
} -result {{} {}}

test guard-ring-2 {the ring check finds a ring with a side cut short} -body {
    set shapes [dict get [dashpair::draw::guard {name g kind p box {0 0 7.3 4.1}}] shapes]
    set index [lsearch -index 0 -all $shapes psd]
    set side [lindex $index 2]
    lset shapes $side 4 [expr {[lindex $shapes $side 4] - 1000}]
    llength [lsearch -all [ring_faults $shapes p] gap*]
} -result 1

test guard-ring-3 {an N+ ring sits in an n-well that covers it by 0.24 um} -body {
    set shapes [dict get [dashpair::draw::guard {name g kind n box {0 0 5 5}}] shapes]
    set well [lsearch -inline -index 0 $shapes nwell]
    list [lrange $well 1 4] [dashpair::draw::bbox $shapes {nsd}]
} -result {{-600 -600 5600 5600} {-360 -360 5360 5360}}

test guard-ring-4 {every pair is enclosed by its ring} -body {
    lmap name {pair_ref pair_max} {
        set layout [layout_of $name]
        set kind [expr {[dict get $layout spec type] eq "pmos" ? "n" : "p"}]
        set ring [lindex [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}] 0]
        set inner [dashpair::draw::bbox [dict get $layout shapes] {pdiff ndiff poly pdc ndc pc via1 via2 metal2 metal3}]
        set outer [dashpair::draw::bbox [dict get $layout shapes] [list $ring]]
        lassign $inner ix1 iy1 ix2 iy2
        lassign $outer ox1 oy1 ox2 oy2
        list [ring_faults [dict get $layout shapes] $kind] [expr {$ox1 < $ix1 && $oy1 < $iy1 && $ox2 > $ix2 && $oy2 > $iy2}]
    }
} -result {{{} 1} {{} 1}}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
test pair-input-1 {an illegal finger width names w} -body {
    param_error {pair_with {w 3}}
} -result {w {pair: parameter w must be a finger width of 1, 2 or 4 um, got '3'}}

test pair-input-2 {zero fingers names fingers} -body {
    param_error {pair_with {fingers 0}}
} -result {fingers {pair: parameter fingers must be a whole number of at least 1, got '0'}}

test pair-input-3 {an unknown device type names type} -body {
    param_error {pair_with {type nfet}}
} -result {type {pair: parameter type must be one of nmos, pmos, got 'nfet'}}

test pair-input-4 {other bad values name their parameter} -body {
    lmap changes {{fingers 6} {l 0.12} {l 0.1234} {rows 3} {dummies 0} {gates both} {pattern ABAB} {colour red}} {
        lindex [param_error [list pair_with $changes]] 0
    }
} -result {fingers l l rows dummies gates pattern colour}

test pair-input-5 {a missing parameter is named} -body {
    param_error {dashpair::draw::pair {name x type nmos w 1 l 1}}
} -result {fingers {pair: parameter fingers is missing}}

test pair-input-6 {rows other than 1, 2, 4 and 6 are refused naming rows, by the layout and the netlist} -body {
    set found [lmap rows {0 3 5 7} {param_error [list pair_with [list rows $rows]]}]
    lappend found [catch {dashpair::netlist::pair {name x type pmos w 2 l 1 fingers 4 rows 5}}]
} -result {{rows {pair: parameter rows must be one of 1, 2, 4, 6, got '0'}} {rows {pair: parameter rows must be one of 1, 2, 4, 6, got '3'}} {rows {pair: parameter rows must be one of 1, 2, 4, 6, got '5'}} {rows {pair: parameter rows must be one of 1, 2, 4, 6, got '7'}} 1}

test guard-input-1 {a ring too narrow for its contacts, or a box off the grid, names the parameter} -body {
    lmap changes {{width 0.29} {pitch 0.3} {box {0 0 1.005 1}} {kind x}} {
        lindex [param_error [list dashpair::draw::guard [dict merge {name g kind p box {0 0 2 2}} $changes]]] 0
    }
} -result {width pitch box kind}

cleanupTests
