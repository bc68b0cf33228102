# ==============================================================================
# sizing.test : primitive sizing into drawing dictionaries
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair
source [file join [file dirname [info script]] layout_helpers.tcl]

set dashpair::device::folder build/lut
dashpair::device::forget
set cells [dashpair::cells::load cells/prims.tcl]

# ------------------------------------------------------------------------------
# MOS primitives
# ------------------------------------------------------------------------------
test sizing-pair-1 {a sized pair is drawn as it is, in whole ABBA groups carrying the current asked} -body {
    set params [dashpair::sizing::pair {name sized type pmos l 1 finger_w 2 ids 10e-6 veg 0.1 vds 0.6} answer]
    set layout [dashpair::draw::pair $params]
    set table [dashpair::device::table pmos 1 2]
    set check [dashpair::device::point $table [dict get $answer vgs] 0.6]
    list [expr {[dict get $params fingers] % 4}] [dict get $layout name] \
        [expr {abs([dict get $check id] * [dict get $params fingers] * 2 / 10e-6 - 1) < 1e-6}]
} -result {0 sized 1}

test sizing-mirror-1 {a sized 2:3:3 mirror keeps the ratio in whole units and is drawn as it is} -body {
    set params [dashpair::sizing::mirror3 {name sized type nmos l 4 finger_w 2 ids 5e-6 vgs 0.5 vds 0.4 ratio {2 3 3} diode 1} answer]
    set layout [dashpair::draw::mirror3 $params]
    lassign [dict get $params units] first second third
    list [expr {$first * 3 == $second * 2 && $second == $third}] [dict get $params diode] \
        [expr {[dict get $answer fingers] / 2 == $first / 2}] [llength [dict get $layout grid]]
} -match glob -result {1 1 1 *}

test sizing-mirror-2 {a sized two-device mirror is drawn as it is} -body {
    set params [dashpair::sizing::mirror2 {name sized type pmos l 1 finger_w 2 ids 20e-6 veg 0.15 vds 0.6 ratio {1 1}}]
    set layout [dashpair::draw::mirror2 $params]
    list [lindex [dict get $params units] 0] [expr {[llength [dict get $layout shapes]] > 0}]
} -match glob -result {* 1}

# ------------------------------------------------------------------------------
# Passive pairs
# ------------------------------------------------------------------------------
test sizing-rpair-1 {rpair_ref's value gives back its 8 segments, and the half leg is drawn from the same unit} -body {
    set equal [dashpair::sizing::rpair {name sized w 0.5 l 5 r 21.43e3} build/tests/sizing/segment]
    set half [dashpair::sizing::rpair {name sized w 0.5 l 5 r 21.43e3 ratio 1/2} build/tests/sizing/segment]
    dashpair::draw::rpair $half
    list [dict get $equal segments] [dict get $half segments]
} -result {{8 8} {8 4}}

# A half-value resistor needs an even count of A, so 7 segments of A go up to 8.
test sizing-rpair-2 {a triple is sized from one unit, with each ratio of B and C to A} -body {
    lmap {r ratio} {21.43e3 {1 1/2} 21.43e3 {2 1} 18.75e3 {1 1/2} 18.75e3 {1/2 1}} {
        set triple [dashpair::sizing::rpair [list name sized w 0.5 l 5 r $r ratio $ratio] build/tests/sizing/segment]
        dashpair::draw::rpair $triple
        dict get $triple segments
    }
} -result {{8 8 4} {8 16 8} {8 8 4} {8 4 8}}

# The unit of 0.5 x 5 um is about 2.68 kOhm (sizing-rpair-1), so 13.4 kOhm is
# 5 segments, taken up to 6 for the thirds and to 6 again for the halves.
test sizing-rpair-3 {a quad takes thirds and halves of A from one unit and is drawn} -body {
    lmap ratio {{2/3 2/3 1} {3/2 1 1/2}} {
        set quad [dashpair::sizing::rpair [list name sized w 0.5 l 5 r 13.4e3 ratio $ratio] build/tests/sizing/segment]
        dashpair::draw::rpair $quad
        dict get $quad segments
    }
} -result {{6 4 4 6} {6 9 6 3}}

test sizing-cpair-1 {cpair_ref's value gives back its units, drawn as cpair_ref is} -body {
    set params [dashpair::sizing::cpair {name cpair_ref unit 10 c 0.6064e-12}]
    list [dict get $params units] \
        [expr {[dict get [dashpair::draw::cpair $params] shapes] eq [dict get [dashpair::draw::cpair [dict get $cells cpair_ref params]] shapes]}]
} -result {4 1}

test sizing-cpair-2 {values between whole counts go to the nearest even count} -body {
    lmap c {0.75e-12 0.76e-12 0.1e-12} {
        dict get [dashpair::sizing::cpair [list name sized unit 10 c $c]] units
    }
} -result {4 6 2}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
test sizing-input-1 {missing or clashing values name their parameter} -body {
    lmap script {
        {dashpair::sizing::pair {name x type nmos l 1 finger_w 2 vds 0.6 veg 0.1}}
        {dashpair::sizing::pair {name x type nmos l 1 finger_w 2 ids 1e-6 vds 0.6 veg 0.1 vgs 0.5}}
        {dashpair::sizing::mirror3 {name x type nmos l 1 finger_w 2 ids 1e-6 vds 0.6 veg 0.1 ratio {2 3}}}
        {dashpair::sizing::mirror2 {name x type nmos l 1 finger_w 2 ids 1e-6 vds 0.6 veg 0.1}}
        {dashpair::sizing::rpair {name x w 0.5 l 5 r 0}}
        {dashpair::sizing::rpair {name x w 0.5 l 5 r 1e4 ratio 3}}
        {dashpair::sizing::rpair {name x w 0.5 l 5 r 1e4 ratio {1 1/2 1 1}}}
        {dashpair::sizing::rpair {name x w 0.5 l 5 r 1e4 ratio {1 1/3}}}
        {dashpair::sizing::cpair {name x unit 10 c -1e-12}}
    } {
        lindex [param_error $script] 0
    }
} -result {ids veg ratio ratio r ratio ratio ratio c}

cleanupTests
