# ==============================================================================
# rtriple_layout.test : segments, wiring and parameters of the resistor triple
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair
source [file join [file dirname [info script]] layout_helpers.tcl]

set cells [dashpair::cells::load cells/prims.tcl]
set triples {rtriple_ref rtriple_min rtriple_max}

proc layout_of {name} {
    return [dashpair::cells::layout [dict get $::cells $name]]
}

proc triple_with {changes} {
    return [dashpair::draw::rpair [dict merge {name trial w 0.5 l 5 segments {8 8 4}} $changes]]
}

# Hand value of one segment in Ohm, as in rtriple-bench-2: 260 Ohm/sq over
# w + 6 nm, and 70 Ohm at each end.
proc segment_ohms {spec} {
    set w [expr {[dict get $spec w] / 1000.0}]
    set l [expr {[dict get $spec l] / 1000.0}]
    return [expr {260.0 * $l / ($w + 0.006) + 2 * 70.0}]
}

# Lead resistance of each resistor over its own value in %, A first, from
# the drawn shapes. Each head adds its Metal1 stub from its contact cuts to
# its via1, each link adds its Metal2 track once between its vias, and each
# port adds its track from the label through its heads. Contacts and vias
# are left out, because every head has the same ones and so they add the
# same share to every value. A piece carrying a fraction f of the resistor's
# current adds f^2 of its resistance, so a piece in one of p parallel
# strings counts 1/p^2.
# The sheets are the typical corner of the kit's Magic extraction rules,
# ihp-sg13g2-extract.tech (resist allm1 110 and allm2 88 mOhm/sq).
proc lead_shares {params} {
    set metal1_sheet  0.110
    set metal2_sheet  0.088
    set layout [dashpair::draw::rpair $params]
    set spec [dict get $layout spec]
    set netlist [dashpair::netlist::rpair $params]
    set strings [dict create]
    set lead [dict create]
    foreach side [dict get $spec sides] parallel [dict get $spec parallel] {
        dict set strings $side $parallel
        dict set lead $side 0.0
    }

    # stubs, and the heads on each track
    set cuts [shapes_on $layout pc]
    set vias [shapes_on $layout via1]
    set strips [shapes_on $layout metal1]
    set tracks [shapes_on $layout metal2]
    set joined [dict create]
    foreach body [bodies $layout] {
        lassign $body role x1 y1 x2 y2
        if {$role eq "dummy"} continue
        set cx [expr {($x1 + $x2) / 2}]
        set weight [expr {1.0 / [dict get $strings $role] ** 2}]
        foreach face {bottom top} {
            set cy [lindex [lmap cut $cuts {
                lassign $cut layer cut_x1 cut_y1 cut_x2 cut_y2
                set y [expr {($cut_y1 + $cut_y2) / 2.0}]
                expr {$cut_x1 >= $x1 && $cut_x2 <= $x2 && ($face eq "bottom" ? $y < $y1 : $y > $y2) ? $y : [continue]}
            }] 0]
            foreach via $vias {
                lassign $via layer via_x1 via_y1 via_x2 via_y2
                set vy [expr {($via_y1 + $via_y2) / 2.0}]
                if {($via_x1 + $via_x2) / 2 != $cx || ($face eq "bottom" ? $vy > $y1 : $vy < $y2)} continue
                foreach strip $strips {
                    lassign $strip layer strip_x1 strip_y1 strip_x2 strip_y2
                    if {($strip_x1 + $strip_x2) / 2 == $cx && $strip_y1 < $vy && $strip_y2 > $vy} {
                        set squares [expr {abs($vy - $cy) / ($strip_x2 - $strip_x1)}]
                        dict set lead $role [expr {[dict get $lead $role] + $metal1_sheet * $squares * $weight}]
                    }
                }
                foreach track $tracks {
                    lassign $track layer track_x1 track_y1 track_x2 track_y2
                    if {$track_x1 <= $cx && $track_x2 >= $cx && $track_y1 < $vy && $track_y2 > $vy} {
                        dict lappend joined $track [list $role $cx]
                    }
                }
            }
        }
    }

    # tracks, each piece with the current it carries
    dict for {track heads} $joined {
        lassign $track layer track_x1 track_y1 track_x2 track_y2
        set role [lindex $heads 0 0]
        set parallel [dict get $strings $role]
        set xs [lsort -integer [lmap head $heads {lindex $head 1}]]
        set ends [lmap label [dict get $layout labels] {
            lassign $label net layer x y
            expr {$layer eq "metal2" && $x > $track_x1 && $x < $track_x2 && $y > $track_y1 && $y < $track_y2 ? $x : [continue]}
        }]
        if {[llength $ends] == 0} {
            set pieces [list [list [expr {[lindex $xs end] - [lindex $xs 0]}] 1]]
        } else {
            set from [lindex $ends 0]
            if {$from > [lindex $xs 0]} {
                set xs [lreverse $xs]
            }
            set pieces {}
            set fed [llength $xs]
            foreach x $xs {
                lappend pieces [list [expr {abs($x - $from)}] $fed]
                set from $x
                incr fed -1
            }
        }
        foreach piece $pieces {
            lassign $piece length heads_fed
            set squares [expr {double($length) / ($track_y2 - $track_y1)}]
            set weight [expr {(double($heads_fed) / $parallel) ** 2}]
            dict set lead $role [expr {[dict get $lead $role] + $metal2_sheet * $squares * $weight}]
        }
    }

    set segment [segment_ohms $spec]
    return [lmap side [dict get $spec sides] {
        expr {[dict get $lead $side] / ([side_units $netlist $side] * $segment) * 100}
    }]
}

proc spread {values} {
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# err_c in % as the leads set it: C's value over A's, each raised by its
# lead share, against the drawn ratio
proc predicted_error {shares} {
    lassign $shares a b c
    return [expr {((1 + $c / 100.0) / (1 + $a / 100.0) - 1) * 100}]
}

# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------
test rtriple-grid-1 {every shape and label of every listed triple lies on the 5 nm grid} -body {
    lmap name $triples {
        set layout [layout_of $name]
        set labels [lmap label [dict get $layout labels] {
            lassign $label net layer x y
            expr {$x % 5 || $y % 5 ? $label : [continue]}
        }]
        list [llength [dashpair::draw::off_grid [dict get $layout shapes]]] [llength $labels]
    }
} -result {{0 0} {0 0} {0 0}}

test rtriple-segments-1 {each triple draws its segments of each resistor at the unit size, with the dummies at both ends} -body {
    lmap name $triples {
        set layout [layout_of $name]
        set spec [dict get $layout spec]
        set found [bodies $layout]
        set sizes [lsort -unique [lmap body $found {
            lassign $body role x1 y1 x2 y2
            list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
        }]]
        set roles [lmap body $found {lindex $body 0}]
        set dummies [dict get $spec dummies]
        list [lmap side {A B C} {llength [lsearch -all -exact $roles $side]}] $sizes \
            [lsort -unique [concat [lrange $roles 0 $dummies-1] [lrange $roles end-[expr {$dummies - 1}] end]]] \
            [llength [lsearch -all -exact [lrange $roles $dummies end-$dummies] dummy]] [llength $found]
    }
} -result {{{8 8 4} {{500 5000}} dummy 0 22} {{2 2 2} {{500 500}} dummy 0 8} {{30 30 15} {{1000 20000}} dummy 0 79}}

test rtriple-centroid-1 {every resistor has its centroid on the row's centre, for even and odd counts} -body {
    lmap segments {{8 8 4} {2 2 1} {30 30 15} {3 5 4} {3 3 3} {4 8 2}} {
        set found [bodies [triple_with [list segments $segments]]]
        set centre [expr {([lindex $found 0 1] + [lindex $found end 3]) / 2.0}]
        lmap side {A B C} count $segments {
            set xs [lmap body $found {expr {[lindex $body 0] eq $side ? ([lindex $body 1] + [lindex $body 3]) / 2.0 : [continue]}}]
            expr {[llength $xs] == $count && abs([tcl::mathop::+ {*}$xs] / $count - $centre) < 1e-6}
        }
    }
} -result [lrepeat 6 {1 1 1}]

test rtriple-centroid-2 {counts with two single segments are refused naming segments, and one single is drawn} -body {
    list [param_error {triple_with {segments {1 1 2}}}] [lindex [param_error {triple_with {segments {2 1 1}}}] 0] \
        [llength [bodies [triple_with {segments {1 2 2}}]]]
} -result {{segments {rpair: parameter segments 1:1:2 holds more than one single segment, and only one can sit on the centre; twice each count gives the same ratio}} segments 7}

# ------------------------------------------------------------------------------
# Connection
# ------------------------------------------------------------------------------
test rtriple-value-1 {each resistor's netlist is the drawn value in units: series, parallel and mixed} -body {
    lmap {segments parallel} {{8 8 4} {1 1 1} {2 2 2} {1 1 2} {8 8 4} {2 4 2} {3 5 4} {3 5 2} {30 30 15} {1 1 1}} {
        set netlist [dashpair::netlist::rpair [list name trial w 0.5 l 5 segments $segments parallel $parallel]]
        lmap side {A B C} {side_units $netlist $side}
    }
} -result {{8 8 4} {2 2 0.5} {2 0.5 1} {0.3333 0.2 1} {30 30 15}}

test rtriple-value-2 {a triple without parallel is series, and the value check tells a C segment left out} -body {
    set netlist [dashpair::netlist::rpair {name trial w 0.5 l 5 segments {8 8 4}}]
    set strings [dashpair::netlist::rpair {name trial w 0.5 l 5 segments {8 8 4} parallel {1 1 2}}]
    list [lmap side {A B C} {side_units $netlist $side}] [side_units [regsub -line {^XC1 .*$} $strings {}] C]
} -result {{8 8 4} {not series-parallel}}

# ------------------------------------------------------------------------------
# Leads
# ------------------------------------------------------------------------------
# A resistor's ratio error to A is close to the difference of their lead
# shares, so the spread of the shares bounds the worse ratio error that the
# wiring leaves. It may spend a tenth of the +-0.1 % limit, 0.01 %, and the
# rest is left to segment mismatch.
test rtriple-leads-1 {the lead shares of rtriple_ref and rtriple_max spread less than 0.01 %} -body {
    lmap name {rtriple_ref rtriple_max} {expr {[spread [lead_shares [dict get $cells $name params]]] < 0.01}}
} -result {1 1}

# A string of an odd count has as many links at the top as at the bottom.
test rtriple-leads-2 {resistors of equal series counts of odd length have lead shares within 1e-9} -body {
    lmap segments {{3 3 3} {5 5 5} {7 7 7} {3 3 1} {5 5 2}} {
        set shares [lead_shares [list name trial w 0.5 l 5 segments $segments]]
        lmap side {B C} count [lrange $segments 1 2] share [lrange $shares 1 2] {
            expr {$count == [lindex $segments 0] ? abs($share - [lindex $shares 0]) < 1e-9 : [continue]}
        }
    }
} -result {{1 1} {1 1} {1 1} 1 1}

# A string of an even count has one link more at the top than at the
# bottom, where the other resistor of the value takes the nearer track, and
# the turned port order (B1 A1 B2 A2) makes that up. Before the turn, the
# lead shares of A and B were 0.09970 % and 0.10247 % in rtriple_ref.
test rtriple-leads-3 {A and B of every listed triple have lead shares within 1e-9} -body {
    lmap name $triples {
        lassign [lead_shares [dict get $cells $name params]] a b
        expr {abs($b - $a) < 1e-9}
    }
} -result {1 1 1}

# Listed miss. rtriple_min's unit of 0.5 um x 0.5 um is about 397 Ohm,
# and C's two single segments in parallel make 198 Ohm, so a few Ohm of
# track weigh over 1 %. Its lead shares are 0.679 % for A and for B and
# 1.426 % for C, a spread of 0.75 %, and the estimate gives err_c +0.75 %.
# On netlists from signoff extract, an operating point with 100 mV across
# each resistor reads C/A 0.70 % above the drawn 0.25 and B/A 0.0000 %
# above 1 at tt, 1.2 V.
# It is skipped under the constraint listedMiss and printed by tests/all.tcl.
if {[namespace exists ::totals]} {
    lappend ::totals::misses "rtriple-leads-4: rtriple_min's lead shares spread 0.75 % (C 1.43 %, A and B 0.68 %), over 0.01 % of ratio"
}
test rtriple-leads-4 {the lead shares of rtriple_min spread less than 0.01 %} -constraints listedMiss -body {
    expr {[spread [lead_shares [dict get $cells rtriple_min params]]] < 0.01}
} -result 1

# The estimate is checked against the kit's extraction on one cell. The
# extraction reads build/gds, so it follows the last make layouts.
test rtriple-leads-5 {the lead shares predict rtriple_ref's extracted err_c within half of it, with its sign} -body {
    foreach path {build/gds/rtriple_ref.gds build/benches/rtriple.spice} {
        if {![file exists $path]} {
            error "$path is missing; run make first"
        }
    }
    exec env PDK=ihp-sg13g2 signoff extract signoff/prims.toml rtriple_ref 2>@1
    set handle [open build/benches/rtriple.spice]
    set bench [read $handle]
    close $handle
    set deck [dashpair::sim::deck $bench [list build/extracted/rtriple_ref.spice] [dict create vdd 1.2]]
    set extracted [dashpair::sim::figure [dashpair::sim::run $deck build/tests/rtriple_leads] err_c_pct]
    set predicted [predicted_error [lead_shares [dict get $cells rtriple_ref params]]]
    list [expr {$predicted * $extracted > 0}] [expr {abs($predicted / $extracted - 1) < 0.5}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Ports and ring
# ------------------------------------------------------------------------------
test rtriple-ports-1 {the six ends are labelled once on Metal2 and the ring on Metal1} -body {
    lmap name $triples {
        set layout [layout_of $name]
        lsort [lmap label [dict get $layout labels] {list [lindex $label 0] [lindex $label 1]}]
    }
} -result [lrepeat 3 {{A1 metal2} {A2 metal2} {B metal1} {B1 metal2} {B2 metal2} {C1 metal2} {C2 metal2}}]

test rtriple-ports-2 {the symbol's pins are the subcircuit's ports, in order} -body {
    set handle [open xschem/rtriple_ref.sym]
    set symbol [read $handle]
    close $handle
    set pins [lmap {line name} [regexp -all -inline -line {^B 5 .*\{name=(\S+) } $symbol] {set name}]
    set header [lindex [split [dashpair::netlist::rpair [dict get $cells rtriple_ref params]] \n] 0]
    list [string equal $header ".subckt rtriple_ref $pins"] $pins
} -result {1 {A1 A2 B1 B2 C1 C2 B}}

test rtriple-ring-1 {every triple is enclosed by a closed P+ ring, and the dummy heads reach it} -body {
    lmap name $triples {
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
test rtriple-input-1 {bad counts name their parameter, just past each limit} -body {
    lmap changes {{segments {8 8 4 4 4}} {segments {8 8 0}} {segments {8 8 x}} {segments {8 8 4 4 4} parallel {1 1 1 1 1}}
                  {parallel {1 1}} {parallel {1 1 1 1}} {parallel {1 1 0}} {parallel {1 1 3}} {parallel {1 1 5}}
                  {parallel {1 1 a}}} {
        lindex [param_error [list triple_with $changes]] 0
    }
} -result {segments segments segments segments parallel parallel parallel parallel parallel parallel}

test rtriple-input-2 {counts on the limits are drawn} -body {
    lmap changes {{parallel {8 8 4}} {parallel {1 1 4}} {segments {1 2 2}} {segments {2 2 1} parallel {2 2 1}}} {
        llength [dict get [triple_with $changes] shapes]
    }
} -match regexp -result {^\d+ \d+ \d+ \d+$}

test rtriple-input-3 {five counts are refused with the count rule, and the netlist refuses what the layout refuses} -body {
    set bad {name x w 0.5 l 5 segments {1 1 2}}
    list [lindex [param_error {triple_with {segments {8 8 4 4 4}}}] 1] \
        [lindex [param_error [list dashpair::netlist::rpair $bad]] 0] [catch {dashpair::draw::rpair $bad}]
} -result {{rpair: parameter segments must list two, three or four counts, A first, got '8 8 4 4 4'} segments 1}

cleanupTests
