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

# ------------------------------------------------------------------------------
# Grid and symmetry
# ------------------------------------------------------------------------------
test pair-grid-1 {every shape of every listed pair lies on the 5 nm grid} -body {
    lmap name {pair_ref pair_min pair_max} {llength [dashpair::draw::off_grid [dict get [layout_of $name] shapes]]}
} -result {0 0 0}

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

test guard-input-1 {a ring too narrow for its contacts, or a box off the grid, names the parameter} -body {
    lmap changes {{width 0.29} {pitch 0.3} {box {0 0 1.005 1}} {kind x}} {
        lindex [param_error [list dashpair::draw::guard [dict merge {name g kind p box {0 0 2 2}} $changes]]] 0
    }
} -result {width pitch box kind}

cleanupTests
