# ==============================================================================
# pair.tcl : common-centroid MOS pair with dummies and guard ring
# ==============================================================================

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# Required: name, type (nmos or pmos), w (finger width, 1, 2 or 4 um), l (um),
# fingers (a side). Optional: pattern, rows, dummies (a row end), gates
# (separate or joined), ring_width and ring_pitch (um).
proc dashpair::draw::pair_spec {params} {
    variable size
    set defaults [dict create pattern ABBA rows 1 dummies 2 gates separate \
        ring_width [expr {$size(ring) / 1000.0}] ring_pitch [expr {$size(ring_pitch) / 1000.0}]]
    set params [dict merge $defaults $params]
    need pair $params {name type w l fingers pattern rows dummies gates ring_width ring_pitch}

    set spec [dict create name [dict get $params name]]
    dict set spec type [choice pair type [dict get $params type] {nmos pmos}]
    set w [dict get $params w]
    if {![string is double -strict $w] || $w ni {1 2 4 1.0 2.0 4.0}} {
        fail pair w "must be a finger width of 1, 2 or 4 um, got '$w'"
    }
    dict set spec w [nm pair w $w]
    set l [nm pair l [dict get $params l]]
    if {$l < 130 || $l > 10000} {
        fail pair l "must lie between 0.13 and 10 um, got [dict get $params l] um"
    }
    dict set spec l $l
    set fingers [count pair fingers [dict get $params fingers]]
    if {$fingers % 4} {
        fail pair fingers "must be a multiple of 4 so that every row holds whole ABBA groups, got $fingers"
    }
    dict set spec fingers $fingers
    dict set spec pattern [choice pair pattern [dict get $params pattern] {ABBA}]
    dict set spec rows [choice pair rows [dict get $params rows] {1 2}]
    dict set spec dummies [count pair dummies [dict get $params dummies]]
    dict set spec gates [choice pair gates [dict get $params gates] {separate joined}]
    dict set spec ring_width [nm pair ring_width [dict get $params ring_width]]
    dict set spec ring_pitch [nm pair ring_pitch [dict get $params ring_pitch]]
    if {[dict get $spec gates] eq "joined"} {
        dict set spec ports {DA DB G S B}
    } else {
        dict set spec ports {DA DB GA GB S B}
    }
    return $spec
}

# Units are two fingers round one drain. A row of (ABBA)* is symmetric; with
# two rows the second swaps A and B, which centres both devices in x and y.
proc dashpair::draw::pair_units {spec} {
    set units [expr {[dict get $spec fingers] / 2}]
    if {[dict get $spec rows] == 1} {
        return [list [lrepeat [expr {$units / 2}] A B B A]]
    }
    set half [expr {$units / 2}]
    if {$half % 2} {
        set first [concat {A B} [lrepeat [expr {($half - 1) / 2}] B A A B]]
    } else {
        set first [lrepeat [expr {$half / 2}] A B B A]
    }
    set first [concat {*}$first]
    return [list $first [string map {A B B A} $first]]
}

# ------------------------------------------------------------------------------
# One row
# ------------------------------------------------------------------------------
# The active spans y 0 to w and x is centred on 0. Drains leave upwards on
# Metal1 to Metal2 tracks, gates leave downwards through poly bars, and the
# source strips meet a Metal2 bus laid over the active. Every drain or gate stub
# runs to the farthest track, so each device sees the same stub length.
proc dashpair::draw::pair_row {spec units first} {
    variable rule
    variable size
    set w [dict get $spec w]
    set l [dict get $spec l]
    set dummies [dict get $spec dummies]
    if {[dict get $spec type] eq "pmos"} {
        lassign {pdiff pdc} diffusion contact
    } else {
        lassign {ndiff ndc} diffusion contact
    }

    # strips and gates from the left
    set sequence [list S]
    foreach role [concat [lrepeat $dummies dummy] [lmap unit $units {list $unit}] [lrepeat $dummies dummy]] {
        if {$role eq "dummy"} {
            lappend sequence dummy S
        } else {
            lappend sequence $role D$role $role S
        }
    }
    set gates [expr {([llength $sequence] - 1) / 2}]
    set total [expr {2 * $size(end_strip) + $gates * $l + ($gates - 1) * $size(strip)}]
    set left [expr {-$total / 2}]
    set right [expr {$left + $total}]
    set strips {}
    set fingers {}
    set x $left
    set last [expr {[llength $sequence] - 1}]
    set n 0
    foreach item $sequence {
        if {$n % 2} {
            lappend fingers [list $item $x]
            set x [expr {$x + $l}]
        } elseif {$n == 0} {
            lappend strips [list S [expr {$x + $rule(cont_act) + $rule(cont) / 2}]]
            set x [expr {$x + $size(end_strip)}]
        } elseif {$n == $last} {
            lappend strips [list S [expr {$right - $rule(cont_act) - $rule(cont) / 2}]]
        } else {
            lappend strips [list $item [expr {$x + $size(strip) / 2}]]
            set x [expr {$x + $size(strip)}]
        }
        incr n
    }

    # track slots
    set joined [expr {[dict get $spec gates] eq "joined"}]
    set second [string map {A B B A} $first]
    set drain_slot [dict create $first 0 $second 1]
    set gate_slot [expr {$joined ? [dict create $first 0 $second 0] : [dict create $first 0 $second 1]}]
    set pitch [expr {$size(track) + $size(track_space)}]
    set drain_y0 [expr {$w + $size(track_space) + $size(track) / 2}]
    set gate_y0 [expr {-$size(bar_gap) - $size(bar) - $size(track_space) - $size(track) / 2}]
    set drain_top [expr {$drain_y0 + $pitch + $size(track) / 2}]
    set gate_bottom [expr {$gate_y0 - ($joined ? 0 : $pitch) - $size(track) / 2}]
    set bar_hi [expr {-$size(bar_gap)}]
    set bar_lo [expr {$bar_hi - $size(bar)}]
    set pc_y [expr {($bar_hi + $bar_lo) / 2}]

    set shapes [list [rect $diffusion $left 0 $right $w]]

    # gates and their bars
    foreach finger $fingers {
        lassign $finger role gx
        lappend shapes [rect poly $gx $bar_lo [expr {$gx + $l}] [expr {$w + $rule(poly_ext)}]]
    }
    set last_dummy [lindex $fingers [expr {$dummies - 1}] 1]
    set first_dummy [lindex $fingers end-[expr {$dummies - 1}] 1]
    lappend shapes [rect poly $left $bar_lo [expr {$last_dummy + $l}] $bar_hi]
    lappend shapes [rect poly $first_dummy $bar_lo $right $bar_hi]
    lappend shapes {*}[poly_contact [lindex $strips 0 1] $pc_y]
    lappend shapes {*}[poly_contact [lindex $strips end 1] $pc_y]

    # strips
    set tracks {}
    set end [expr {[llength $strips] - 1}]
    set n 0
    foreach strip $strips {
        lassign $strip role cx
        lappend shapes [diff_contact $contact $cx $rule(cont_act) [expr {$w - $rule(cont_act)}]]
        set top [expr {$w - $rule(cont_act) + $rule(m1_end)}]
        set bottom [expr {$rule(cont_act) - $rule(m1_end)}]
        if {$role eq "S"} {
            if {$n == 0 || $n == $end} {
                set bottom [expr {$pc_y - $rule(cont) / 2 - $rule(m1_end)}]
            }
            lappend shapes [via via1 $cx [expr {$w / 2}] [expr {$w - 2 * $size(bus_margin)}]]
        } else {
            set device [string index $role 1]
            set top $drain_top
            set ty [expr {$drain_y0 + [dict get $drain_slot $device] * $pitch}]
            lappend shapes [via via1 $cx $ty]
            dict lappend tracks D$device $ty $cx

            # gate pair round this drain
            set gy [expr {$gate_y0 - [dict get $gate_slot $device] * $pitch}]
            set gx1 [expr {$cx - $size(strip) / 2 - $l}]
            set gx2 [expr {$cx + $size(strip) / 2 + $l}]
            lappend shapes [rect poly $gx1 $bar_lo $gx2 $bar_hi]
            lappend shapes {*}[poly_contact $cx $pc_y]
            lappend shapes [vwire metal1 $cx $gate_bottom [expr {$pc_y + $rule(cont) / 2 + $rule(m1_end)}] $size(m1_strip)]
            lappend shapes [via via1 $cx $gy]
            dict lappend tracks [expr {$joined ? "G" : "G$device"}] $gy $cx
        }
        lappend shapes [vwire metal1 $cx $bottom $top $size(m1_strip)]
        incr n
    }

    # Source bus over the active. The vias stop short of its top edge, where
    # the label sits on the symmetry axis.
    lappend shapes [rect metal2 $left 0 $right $w]
    set centres [lmap finger $fingers {list [lindex $finger 0] [expr {[lindex $finger 1] + $l / 2}]}]
    return [dict create shapes $shapes tracks $tracks left $left right $right fingers $centres \
        source [expr {$w / 2}] label_y [expr {$w - $size(bus_margin) / 2}] slots [list $drain_y0 $gate_y0 $pitch]]
}

# ------------------------------------------------------------------------------
# Pair primitive
# ------------------------------------------------------------------------------
proc dashpair::draw::pair {params} {
    variable size
    set spec [pair_spec $params]
    set rows [pair_units $spec]
    set w [dict get $spec w]
    set half_track [expr {$size(track) / 2}]

    # rows and their tracks, as {net {y x1 y x2 ...}}
    set shapes {}
    set nets {}
    set row [pair_row $spec [lindex $rows 0] A]
    lappend shapes {*}[dict get $row shapes]
    set left [dict get $row left]
    set right [dict get $row right]
    set nets [dict get $row tracks]
    dict set nets S [list [dict get $row source] 0]
    set fingers [lmap finger [dict get $row fingers] {list {*}$finger 0 [expr {$w / 2}]}]
    if {[llength $rows] == 2} {
        lassign [dict get $row slots] drain_y0
        set axis [expr {$drain_y0 + $size(track) + $size(track_space) + $size(track) / 2 + $size(track_space) / 2}]
        set upper [pair_row $spec [lindex $rows 1] B]
        lappend shapes {*}[flip_y [dict get $upper shapes] $axis]
        dict for {net places} [dict get $upper tracks] {
            foreach {y x} $places {
                dict lappend nets $net [expr {2 * $axis - $y}] $x
            }
        }
        dict lappend nets S [expr {2 * $axis - [dict get $upper source]}] 0
        lappend fingers {*}[lmap finger [dict get $upper fingers] {list {*}$finger 1 [expr {2 * $axis - $w / 2}]}]
    }

    # Metal2 tracks, joined by Metal3 straps at both ends when there are two rows
    set order [expr {[dict get $spec gates] eq "joined" ? {S DA DB G} : {S DA DB GA GB}}]
    set labels {}
    set strap 0
    foreach net $order {
        set ys [lsort -unique -integer [lmap {y x} [dict get $nets $net] {set y}]]
        if {[llength $rows] == 2} {
            incr strap
            set reach [expr {$strap * ($size(track) + $size(track_space)) + $size(track) / 2}]
            set x1 [expr {$left - $reach}]
            set x2 [expr {$right + $reach}]
            foreach sx [list [expr {$left - $reach + $half_track}] [expr {$right + $reach - $half_track}]] {
                lappend shapes [vwire metal3 $sx [expr {[lindex $ys 0] - $half_track}] [expr {[lindex $ys end] + $half_track}] $size(track)]
                foreach y $ys {
                    lappend shapes [via via2 $sx $y]
                }
            }
        } else {
            set xs [lsort -integer [lmap {y x} [dict get $nets $net] {set x}]]
            set x1 [expr {[lindex $xs 0] - $half_track}]
            set x2 [expr {[lindex $xs end] + $half_track}]
        }
        if {$net ne "S"} {
            foreach y $ys {
                lappend shapes [hwire metal2 $x1 $x2 $y $size(track)]
            }
        } elseif {[llength $rows] == 2} {
            foreach y $ys {
                lappend shapes [hwire metal2 $x1 $left $y $size(track)]
                lappend shapes [hwire metal2 $right $x2 $y $size(track)]
            }
        }
        set ly [expr {$net eq "S" ? [dict get $row label_y] : [lindex $ys 0]}]
        lappend labels [label $net metal2 0 $ly]
    }
    return [dict merge [pair_finish $spec $shapes $labels] [dict create fingers $fingers]]
}

# Drain and gate tracks of one row span the widest of them, so both devices see
# the same track length.
proc dashpair::draw::pair_finish {spec shapes labels} {
    variable size
    set box [bbox $shapes]
    set margin $size(ring_margin)
    set inner {}
    foreach value $box sign {-1 -1 1 1} {
        set value [expr {$value + $sign * $margin}]
        lappend inner [expr {$sign < 0 ? ($value - ($value % 10 + 10) % 10) : ($value + (10 - $value % 10) % 10)}]
    }
    set kind [expr {[dict get $spec type] eq "pmos" ? "n" : "p"}]
    ring_check pair $kind $inner [dict get $spec ring_width] [dict get $spec ring_pitch]
    lappend shapes {*}[ring $kind $inner [dict get $spec ring_width] [dict get $spec ring_pitch]]
    lappend labels [ring_label $inner [dict get $spec ring_width]]
    return [dict create name [dict get $spec name] shapes $shapes labels $labels ports [dict get $spec ports] spec $spec]
}
