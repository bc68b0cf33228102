# ==============================================================================
# cpair.tcl : matched pair of cap_cmim arrays
# ==============================================================================
namespace eval dashpair::draw {
    # MIM rules and the pair's drawn sizes in nm. MIMs in a row sit 1.8 um
    # apart, which holds TopMetal1's space between top plates and the wide
    # Metal5 space between bottom plates. TopVia1 keeps 1.12 um from the MIM's
    # contact cuts, and MIM.g's 5625 um2 limits a unit to 75 um a side.
    variable mim
    array set mim {
        least         2000
        most          75000
        margin        600
        gap           1800
        cut_clear     1120
        via5          620
        via5_m6       320
        tongue        1800
        tongue_shift  250
        stub_space    240
        row_gap       600
        m2_pad        400
    }

    # Trunk orders from the row outwards, even rows first, and strap orders
    # outwards, left first. Each order is the other's with A and B swapped.
    # The dummies' trunk and strap lie between A's and B's, so that no wire
    # of A runs beside one of B.
    variable cpair_trunk_orders {{TA BA D BB TB} {TB BB D BA TA}}
    variable cpair_strap_orders {{TA BA D BB TB} {TB BB D BA TA}}
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# Required: name, unit (side of a square unit in um), units (units a side).
# Optional: rows (rows of active units, 2 by default or 1 for an odd count),
# dummies (1 for a ring of dummy units), ring_width and ring_pitch (um).
proc dashpair::draw::cpair_spec {params} {
    variable size
    variable mim
    set rows 2
    if {[dict exists $params units] && [string is integer -strict [dict get $params units]]
        && [dict get $params units] % 2} {
        set rows 1
    }
    set defaults [dict create rows $rows dummies 1 \
        ring_width [expr {$size(ring) / 1000.0}] ring_pitch [expr {$size(ring_pitch) / 1000.0}]]
    set params [dict merge $defaults $params]
    need cpair $params {name unit units rows dummies ring_width ring_pitch}

    set spec [dict create name [dict get $params name] primitive cpair type cap_cmim]
    set unit [nm cpair unit [dict get $params unit]]
    if {$unit < $mim(least) || $unit > $mim(most) || $unit % 10} {
        fail cpair unit "must lie between [expr {$mim(least) / 1000.0}] and [expr {$mim(most) / 1000.0}] um on the 10 nm grid, got [dict get $params unit] um"
    }
    dict set spec unit $unit
    dict set spec units [count cpair units [dict get $params units] 2]
    dict set spec rows [count cpair rows [dict get $params rows]]
    if {[dict get $spec rows] > 8} {
        fail cpair rows "must be 8 or fewer, got [dict get $spec rows]"
    }
    dict set spec dummies [choice cpair dummies [dict get $params dummies] {0 1}]
    dict set spec ring_width [nm cpair ring_width [dict get $params ring_width]]
    dict set spec ring_pitch [nm cpair ring_pitch [dict get $params ring_pitch]]
    dict set spec ports {TA BA TB BB B}
    return $spec
}

# Units of A and B on an exact common centroid, with the ring of dummy units
# round them. Rows are listed from the bottom.
proc dashpair::draw::cpair_grid {spec} {
    set units [dict get $spec units]
    set grid [centroid_grid cpair {A B} [list $units $units] [dict get $spec rows]]
    if {[dict get $spec dummies]} {
        set edge [lrepeat [expr {[llength [lindex $grid 0]] + 2}] dummy]
        set grid [list $edge {*}[lmap row $grid {list dummy {*}$row dummy}] $edge]
    }
    return $grid
}

# ------------------------------------------------------------------------------
# One unit
# ------------------------------------------------------------------------------
# The MIM spans x 0 to unit and y 0 to unit. Metal5 round it is the bottom
# plate, and the top plate is the MIM's contact area under TopMetal1. Both
# plates leave downwards into the row's channel on Metal5 stubs, the top plate
# through a TopMetal1 tongue and a TopVia1, and every stub crosses every trunk
# of the channel, so all units carry the same wiring. Only the two Via4 cuts
# differ, on the trunks of the unit's own nets.
proc dashpair::draw::cpair_unit {unit top bottom trunks} {
    variable mim
    variable size
    set half_track [expr {$size(track) / 2}]
    set top_x [expr {$unit / 2 + $mim(tongue_shift)}]
    set bottom_x [expr {$top_x - $mim(via5) / 2 - $half_track - $mim(stub_space)}]
    set pad_top [expr {-$mim(cut_clear)}]
    set pad_bottom [expr {$pad_top - $mim(via5)}]
    set stub_end [expr {[lindex $trunks end 1] - $half_track}]

    set shapes {}
    lappend shapes [rect metal5 -$mim(margin) -$mim(margin) [expr {$unit + $mim(margin)}] [expr {$unit + $mim(margin)}]]
    lappend shapes [vwire metal5 $bottom_x $stub_end -$mim(margin) $size(track)]
    lappend shapes [vwire metal5 $top_x $stub_end [expr {($pad_top + $pad_bottom) / 2}] $size(track)]
    lappend shapes [rect mimcap 0 0 $unit $unit]
    lappend shapes [vwire metal6 $top_x [expr {$pad_bottom - $mim(via5_m6)}] $mim(margin) $mim(tongue)]
    lappend shapes [rect mimcc 0 0 $unit $unit]
    lappend shapes [centred via5 $top_x [expr {($pad_top + $pad_bottom) / 2}] $mim(via5) $mim(via5)]
    foreach trunk $trunks {
        lassign $trunk net y
        if {$net eq $top} {
            lappend shapes [via via4 $top_x $y]
        }
        if {$net eq $bottom} {
            lappend shapes [via via4 $bottom_x $y]
        }
    }
    return $shapes
}

# Trunk centres below a unit's MIM, from the row outwards, as {net y}.
proc dashpair::draw::cpair_trunks {order} {
    variable mim
    variable size
    set pitch [expr {$size(track) + $size(track_space)}]
    set y [expr {-$mim(cut_clear) - $mim(via5) - $size(track_space) - $size(track) / 2}]
    set trunks {}
    foreach net $order {
        lappend trunks [list $net $y]
        incr y -$pitch
    }
    return $trunks
}

# ------------------------------------------------------------------------------
# MIM pair primitive
# ------------------------------------------------------------------------------
# Every row has its own channel below it, and the trunk order swaps A and B
# from row to row. The trunks of each net meet Metal3 straps at both ends of
# the rows, in orders that mirror each other with A and B swapped, so the
# trunks and straps of A and B are of equal length. The dummies' net D is strapped
# outermost, and its straps drop to the guard ring at their lower ends.
proc dashpair::draw::cpair {params} {
    variable mim
    variable size
    variable cpair_trunk_orders
    variable cpair_strap_orders
    set spec [cpair_spec $params]
    set unit [dict get $spec unit]
    set grid [cpair_grid $spec]
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set half_track [expr {$size(track) / 2}]
    set pitch [expr {$size(track) + $size(track_space)}]

    set stub_end [expr {[lindex [cpair_trunks [lindex $cpair_trunk_orders 0]] end 1] - $half_track}]
    set x_pitch [expr {$unit + $mim(gap)}]
    set y_pitch [expr {$unit + 2 * $mim(margin) - $stub_end + $mim(row_gap)}]
    set nets {A {TA BA} B {TB BB} dummy {D D}}

    # units, each row with its channel below
    set shapes {}
    set placed {}
    set ys [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        set y0 [expr {$row * $y_pitch}]
        set trunks [cpair_trunks [lindex $cpair_trunk_orders [expr {$row % 2}]]]
        foreach trunk $trunks {
            lassign $trunk net y
            dict lappend ys $net [expr {$y0 + $y}]
        }
        for {set column 0} {$column < $columns} {incr column} {
            set role [lindex $grid $row $column]
            set x0 [expr {$column * $x_pitch}]
            lassign [dict get $nets $role] top bottom
            lappend shapes {*}[cpair_shift [cpair_unit $unit $top $bottom $trunks] $x0 $y0]
            lappend placed [list $role [expr {$x0 + $unit / 2}] [expr {$y0 + $unit / 2}]]
        }
    }

    # trunks and straps
    set edges [list [expr {-$mim(margin)}] [expr {($columns - 1) * $x_pitch + $unit + $mim(margin)}]]
    # straps of A and B span the same rows
    set partners {TA {TA TB} TB {TA TB} BA {BA BB} BB {BA BB} D D}
    set labels {}
    set wires [dict create]
    foreach net [lindex $cpair_strap_orders 0] {
        set straps {}
        foreach edge $edges side {-1 1} order $cpair_strap_orders {
            set reach [expr {$size(track_space) + $half_track + [lsearch -exact $order $net] * $pitch}]
            lappend straps [expr {$edge + $side * $reach}]
        }
        set sorted [lsort -integer [dict get $ys $net]]
        set span [lsort -integer [concat {*}[lmap other [dict get $partners $net] {dict get $ys $other}]]]
        set low [lindex $span 0]
        set high [lindex $span end]
        if {$net eq "D"} {
            set low [expr {$low - $pitch}]
        }
        foreach y $sorted {
            dict lappend wires $net [hwire metal4 [expr {[lindex $straps 0] - $half_track}] [expr {[lindex $straps 1] + $half_track}] $y $size(track)]
        }
        foreach x $straps {
            dict lappend wires $net [vwire metal3 $x [expr {$low - $half_track}] [expr {$high + $half_track}] $size(track)]
            foreach y $sorted {
                lappend shapes [via via3 $x $y]
            }
            if {$net eq "D"} {
                lappend shapes [centred metal2 $x $low $mim(m2_pad) $mim(m2_pad)]
                lappend shapes [centred metal1 $x $low $size(track) $size(track)]
                lappend shapes [via via2 $x $low] [via via1 $x $low]
            }
        }

        lappend shapes {*}[dict get $wires $net]

        # the label sits on the strap's end, clear of the Via3 below it
        if {$net ne "D"} {
            lappend labels [label $net metal3 [lindex $straps 0] [expr {$low - $half_track + 20}]]
        }
    }

    set layout [block_finish cpair $spec $shapes $labels]

    # the D straps' Metal1 feet run down into the ring
    set ring_bottom [expr {[lindex [bbox [dict get $layout shapes] {psd}] 1] + [dict get $spec ring_width] / 2}]
    set low [expr {[lindex [lsort -integer [dict get $ys D]] 0] - $pitch}]
    set feet {}
    foreach x [lmap shape [dict get $layout shapes] {
        expr {[lindex $shape 0] eq "via1" ? ([lindex $shape 1] + [lindex $shape 3]) / 2 : [continue]}
    }] {
        lappend feet [vwire metal1 $x $ring_bottom $low $size(track)]
    }
    dict set layout shapes [list {*}$feet {*}[dict get $layout shapes]]
    dict set layout grid $grid
    dict set layout units $placed
    dict set layout wires $wires
    return $layout
}

proc dashpair::draw::cpair_shift {shapes dx dy} {
    return [lmap shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }]
}
