# ==============================================================================
# rpair.tcl : matched pair of rppd resistors
# ==============================================================================
namespace eval dashpair::draw {
    # rppd segment sizes in nm
    variable resistor
    array set resistor {
        head          430
        cont_body     200
        gap           600
        first_track   300
        margin        800
        min_w         500
        min_l         500
        max_l         50000
    }
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# Required: name, w and l (um) of the unit segment, segments (of each
# resistor, A then B, C for a triple and D for a quad). Optional: parallel (strings of each
# resistor, each of segments/parallel units in series), dummies (segments at
# each end), ring_width and ring_pitch (um).
proc dashpair::draw::rpair_spec {params} {
    variable size
    variable resistor
    set defaults [dict create parallel {1 1} dummies 1 \
        ring_width [expr {$size(ring) / 1000.0}] ring_pitch [expr {$size(ring_pitch) / 1000.0}]]
    if {[dict exists $params segments] && ![catch {llength [dict get $params segments]} length] && $length in {3 4}} {
        dict set defaults parallel [lrepeat $length 1]
    }
    set params [dict merge $defaults $params]
    need rpair $params {name w l segments parallel dummies ring_width ring_pitch}

    set spec [dict create name [dict get $params name] primitive rpair type rppd]
    set w [nm rpair w [dict get $params w]]
    if {$w < $resistor(min_w) || $w % 10} {
        fail rpair w "must be at least 0.5 um on a 10 nm grid, got [dict get $params w] um"
    }
    dict set spec w $w
    set l [nm rpair l [dict get $params l]]
    if {$l < $resistor(min_l) || $l > $resistor(max_l)} {
        fail rpair l "must lie between 0.5 and 50 um, got [dict get $params l] um"
    }
    dict set spec l $l
    set segments [dict get $params segments]
    if {[catch {llength $segments} length] || $length ni {2 3 4}} {
        fail rpair segments "must list two, three or four counts, A first, got '$segments'"
    }
    set sides [lrange {A B C D} 0 $length-1]
    dict set spec sides $sides
    foreach key {segments parallel} {
        set values [dict get $params $key]
        if {[catch {llength $values} found] || $found != $length} {
            fail rpair $key "must list $length counts, one for each of [join $sides {, }], got '$values'"
        }
        dict set spec $key [lmap value $values {count rpair $key $value}]
    }
    foreach segments [dict get $spec segments] parallel [dict get $spec parallel] {
        if {$segments % $parallel} {
            fail rpair parallel "must divide the segments of its resistor, got $parallel for $segments"
        }
    }
    dict set spec dummies [count rpair dummies [dict get $params dummies]]
    dict set spec ring_width [nm rpair ring_width [dict get $params ring_width]]
    dict set spec ring_pitch [nm rpair ring_pitch [dict get $params ring_pitch]]
    dict set spec ports [concat {*}[lmap side $sides {list ${side}1 ${side}2}] B]
    return $spec
}

# Segments of each resistor along the row, in exact common centroid, with the
# dummies at both ends.
proc dashpair::draw::rpair_roles {spec} {
    set grid [lindex [centroid_grid rpair [dict get $spec sides] [dict get $spec segments] 1 segments segment] 0]
    set ends [lrepeat [dict get $spec dummies] dummy]
    return [concat $ends $grid $ends]
}

# Ends of every segment of one side, by x order. Each string runs from X1 at
# the bottom of its first segment to X2, linked alternately at the top and
# the bottom; a link's net names its string and place.
proc dashpair::draw::rpair_nets {side segments parallel} {
    set length [expr {$segments / $parallel}]
    set ends {}
    for {set n 0} {$n < $segments} {incr n} {
        set string [expr {$n / $length}]
        set place [expr {$n % $length}]
        set before [expr {$place == 0 ? "${side}1" : "${side}_${string}_[expr {$place - 1}]"}]
        set after [expr {$place == $length - 1 ? "${side}2" : "${side}_${string}_$place"}]
        # the link before this segment lies at the top for an even place
        if {$place == 0 || ($place - 1) % 2 == 1} {
            lappend ends [list $before $after]
        } else {
            lappend ends [list $after $before]
        }
    }
    return $ends
}

# Every choice of nested (0) or turned (1) ports for a number of groups,
# all nested first.
proc dashpair::draw::rpair_turns {count} {
    set found {{}}
    for {set n 0} {$n < $count} {incr n} {
        set found [concat [lmap turns $found {linsert $turns end 0}] [lmap turns $found {linsert $turns end 1}]]
    }
    return $found
}

# Sum over the groups of resistors of one value of the spread of their
# track slots, each head counting the slot of its track on its face.
proc dashpair::draw::rpair_spread {placed faces groups} {
    set slots [dict create]
    foreach item $placed {
        lassign $item role x bottom top
        if {$role eq "dummy"} continue
        foreach face {bottom top} net [list $bottom $top] {
            set track [expr {[string match *_* $net] ? $role : $net}]
            dict incr slots $role [lsearch -exact [dict get $faces $face] $track]
        }
    }
    set spread 0
    foreach group $groups {
        set sums [lmap side $group {dict get $slots $side}]
        incr spread [expr {[tcl::mathfunc::max {*}$sums] - [tcl::mathfunc::min {*}$sums]}]
    }
    return $spread
}

# ------------------------------------------------------------------------------
# Resistor pair primitive
# ------------------------------------------------------------------------------
# Segments stand side by side in one row, the resistors in common-centroid
# order and dummies at both ends. Heads leave on Metal1 stubs to Metal2
# tracks: the links of each resistor on one track per face, then the ports.
# Dummy heads run on to the ring, which ties them to the substrate.
proc dashpair::draw::rpair {params} {
    variable rule
    variable size
    variable resistor
    set spec [rpair_spec $params]
    set w [dict get $spec w]
    set l [dict get $spec l]
    set sides [dict get $spec sides]
    set ends [dict create]
    foreach side $sides segments [dict get $spec segments] parallel [dict get $spec parallel] {
        dict set ends $side [rpair_nets $side $segments $parallel]
    }
    set roles [rpair_roles $spec]

    # x of each segment's left edge, centred on 0
    set pitch [expr {$w + $resistor(gap)}]
    set total [expr {[llength $roles] * $pitch - $resistor(gap)}]
    set left [expr {-($total / 2 / 10) * 10}]
    set placed {}
    set taken [dict create {*}[concat {*}[lmap side $sides {list $side 0}]]]
    set x $left
    foreach role $roles {
        if {$role eq "dummy"} {
            lappend placed [list dummy $x {} {}]
        } else {
            lassign [lindex [dict get $ends $role] [dict get $taken $role]] bottom top
            dict incr taken $role
            lappend placed [list $role $x $bottom $top]
        }
        set x [expr {$x + $pitch}]
    }

    # Tracks per face, nearest the heads first: the links of each resistor,
    # then the ports. Resistors of one value take their link tracks in turn,
    # in order at the top and in reverse at the bottom. A resistor of lower
    # value takes the nearer tracks, because a length of lead weighs more in
    # it.
    set values [dict create]
    foreach side $sides segments [dict get $spec segments] parallel [dict get $spec parallel] {
        dict lappend values [expr {double($segments) / ($parallel * $parallel)}] $side
    }
    set groups [lmap value [lsort -real [dict keys $values]] {dict get $values $value}]
    set top [concat {*}$groups]
    set bottom [concat {*}[lmap group $groups {lreverse $group}]]

    # Ports of one value are nested (A1 B1 B2 A2), or turned (B1 A1 B2 A2)
    # where that evens out their stubs: a string of an even count has one
    # more link at the top than at the bottom, which the turn makes up.
    set best {}
    foreach turns [rpair_turns [llength $groups]] {
        set nesting {}
        foreach group $groups turned $turns {
            set order [expr {$turned ? [lreverse $group] : $group}]
            set last [expr {$turned ? $order : [lreverse $group]}]
            lappend nesting {*}[lmap side $order {string cat $side 1}] {*}[lmap side $last {string cat $side 2}]
        }
        set faces [dict create]
        foreach face {bottom top} index {2 3} order [list $bottom $top] {
            set nets [lsort -unique [lmap item $placed {lindex $item $index}]]
            set links [lmap side $order {
                expr {[llength [lsearch -all -inline -glob $nets ${side}_*]] ? $side : [continue]}
            }]
            set ports [lmap port $nesting {expr {$port in $nets ? $port : [continue]}}]
            dict set faces $face [concat $links $ports]
        }
        set spread [rpair_spread $placed $faces $groups]
        if {$best eq {} || $spread < [lindex $best 0]} {
            set best [list $spread $faces]
        }
    }
    set faces [lindex $best 1]
    set track_pitch [expr {$size(track) + $size(track_space)}]
    set reach [expr {$resistor(head) + $resistor(first_track) + $size(track) / 2}]

    set shapes {}
    set labels {}
    set spans {}
    foreach item $placed {
        lassign $item role x1 bottom_net top_net
        set x2 [expr {$x1 + $w}]
        set cx [expr {$x1 + $w / 2}]
        lappend shapes [rect pres $x1 0 $x2 $l]
        foreach face {bottom top} net [list $bottom_net $top_net] {
            set sign [expr {$face eq "bottom" ? -1 : 1}]
            set edge [expr {$face eq "bottom" ? 0 : $l}]
            set head_end [expr {$edge + $sign * $resistor(head)}]
            set near [expr {$edge + $sign * $resistor(cont_body)}]
            set far [expr {$near + $sign * $rule(cont)}]
            lappend shapes [rect poly $x1 $edge $x2 $head_end]
            set across [expr {max(1, ($w - 2 * $rule(cont_poly) + $rule(cont_space)) / ($rule(cont) + $rule(cont_space)))}]
            set span [expr {$across * $rule(cont) + ($across - 1) * $rule(cont_space)}]
            set start [expr {$cx - $span / 2}]
            for {set n 0} {$n < $across} {incr n} {
                set left_edge [expr {$start + $n * ($rule(cont) + $rule(cont_space))}]
                lappend shapes [rect pc $left_edge $near [expr {$left_edge + $rule(cont)}] $far]
            }
            lappend shapes [rect metal1 $start [expr {$near - $sign * $rule(m1_end)}] [expr {$start + $span}] [expr {$far + $sign * $rule(m1_end)}]]
            if {$role eq "dummy"} {
                dict lappend spans dummy [list $face $cx [expr {$near - $sign * $rule(m1_end)}]]
                continue
            }
            set track [lsearch -exact [dict get $faces $face] [expr {[string match *_* $net] ? $role : $net}]]
            set ty [expr {$edge + $sign * ($reach + $track * $track_pitch)}]
            lappend shapes [vwire metal1 $cx [expr {$near - $sign * $rule(m1_end)}] [expr {$ty + $sign * ($size(via_pad) / 2 + $rule(m1_end))}] $size(m1_strip)]
            lappend shapes [via via1 $cx $ty]
            dict lappend spans $net [list $ty $cx]
        }
    }

    # Metal2 tracks: a link joins two heads, a port spans all of its heads
    dict for {net points} $spans {
        if {$net eq "dummy"} continue
        set ty [lindex $points 0 0]
        set xs [lsort -integer [lmap point $points {lindex $point 1}]]
        set x1 [expr {[lindex $xs 0] - $size(track) / 2}]
        set x2 [expr {[lindex $xs end] + $size(track) / 2}]
        if {![string match *_* $net]} {
            # ports run out to the nearer side of the row
            if {$x1 + $x2 < 0} {
                set x1 [expr {min($x1, $left)}]
                lappend labels [label $net metal2 [expr {$x1 + 25}] $ty]
            } else {
                set x2 [expr {max($x2, $left + $total)}]
                lappend labels [label $net metal2 [expr {$x2 - 25}] $ty]
            }
        }
        lappend shapes [hwire metal2 $x1 $x2 $ty $size(track)]
    }

    # dummy heads run to the ring on Metal1
    set inner [ring_inner $shapes $resistor(margin)]
    lassign $inner ix1 iy1 ix2 iy2
    foreach point [dict get $spans dummy] {
        lassign $point face cx from
        set to [expr {$face eq "bottom" ? $iy1 : $iy2}]
        lappend shapes [vwire metal1 $cx $from $to $size(m1_strip)]
    }
    set layout [block_finish rpair $spec $shapes $labels $inner]
    dict set layout grid $roles
    return $layout
}
