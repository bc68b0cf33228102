# ==============================================================================
# array.tcl : rows of two-finger units, their tracks and straps
# ==============================================================================

# ------------------------------------------------------------------------------
# One row
# ------------------------------------------------------------------------------
# A unit is two fingers round one drain. The active spans y 0 to w and x is
# centred on 0. Drains leave upwards on Metal1 to Metal2 tracks, gates leave
# downwards through poly bars, and the source strips meet a Metal2 bus laid
# over the active. Every drain or gate stub runs to the farthest track, so each
# device sees the same stub length.
#
# units: one role a unit, a device name or "dummy" for a unit tied to the
# source. drain_net and gate_net map each device to its net; drains and gates
# list those nets in track order, nearest the active first. With the spec's
# sources separate, each device has its own source net (source_net maps it):
# every unit stands on an active island of its own, its two source strips
# leave upwards on Metal1 to that net's track among the drains', and the
# end dummies share the source of the unit beside them. A spare unit is an
# island of two dummy fingers on the source of the unit to its left (to its
# right at the row's start), its gates tied to its middle strip.
proc dashpair::draw::spare_source {units index} {
    for {set at [expr {$index - 1}]} {$at >= 0} {incr at -1} {
        if {[lindex $units $at] ne "dummy"} {
            return [lindex $units $at]
        }
    }
    for {set at [expr {$index + 1}]} {$at < [llength $units]} {incr at} {
        if {[lindex $units $at] ne "dummy"} {
            return [lindex $units $at]
        }
    }
    error "a row of spare units alone has no source"
}

proc dashpair::draw::unit_row {spec units drain_net gate_net drains gates} {
    variable rule
    variable size
    set w [dict get $spec w]
    set l [dict get $spec l]
    set dummies [dict get $spec dummies]
    set separate [expr {[dict exists $spec sources] && [dict get $spec sources] eq "separate"}]
    if {[dict get $spec type] eq "pmos"} {
        lassign {pdiff pdc} diffusion contact
    } else {
        lassign {ndiff ndc} diffusion contact
    }

    # Islands of strips and gates from the left; a strip is S, S<device>
    # (its own source), T (tied dummy) or D<device>.
    if {$separate} {
        set islands {}
        set last_unit [expr {[llength $units] - 1}]
        foreach unit $units index [lsearch -all $units *] {
            if {$unit eq "dummy"} {
                set owner [spare_source $units $index]
                lappend islands [list S$owner dummy T$owner dummy S$owner]
                continue
            }
            set source S$unit
            set island [list $source]
            if {$index == 0} {
                foreach role [lrepeat $dummies dummy] {
                    lappend island dummy $source
                }
            }
            lappend island $unit D$unit $unit $source
            if {$index == $last_unit} {
                foreach role [lrepeat $dummies dummy] {
                    lappend island dummy $source
                }
            }
            lappend islands $island
        }
    } else {
        set sequence [list S]
        foreach role [lrepeat $dummies dummy] {
            lappend sequence dummy S
        }
        foreach unit $units {
            if {$unit eq "dummy"} {
                lappend sequence dummy T dummy S
            } else {
                lappend sequence $unit D$unit $unit S
            }
        }
        foreach role [lrepeat $dummies dummy] {
            lappend sequence dummy S
        }
        set islands [list $sequence]
    }
    set total [expr {([llength $islands] - 1) * $rule(act_space)}]
    foreach island $islands {
        set gate_count [expr {([llength $island] - 1) / 2}]
        incr total [expr {2 * $size(end_strip) + $gate_count * $l + ($gate_count - 1) * $size(strip)}]
    }
    set left [expr {-$total / 2}]
    set right [expr {$left + $total}]
    set strips {}
    set fingers {}
    set actives {}
    set x $left
    foreach island $islands {
        set start $x
        set last [expr {[llength $island] - 1}]
        set n 0
        foreach item $island {
            if {$n % 2} {
                lappend fingers [list $item $x]
                set x [expr {$x + $l}]
            } elseif {$n == 0} {
                lappend strips [list $item [expr {$x + $rule(cont_act) + $rule(cont) / 2}]]
                set x [expr {$x + $size(end_strip)}]
            } elseif {$n == $last} {
                set x [expr {$x + $size(end_strip)}]
                lappend strips [list $item [expr {$x - $rule(cont_act) - $rule(cont) / 2}]]
            } else {
                lappend strips [list $item [expr {$x + $size(strip) / 2}]]
                set x [expr {$x + $size(strip)}]
            }
            incr n
        }
        lappend actives [list $start $x]
        set x [expr {$x + $rule(act_space)}]
    }

    # track slots
    set pitch [expr {$size(track) + $size(track_space)}]
    set drain_y0 [expr {$w + $size(track_space) + $size(track) / 2}]
    set gate_y0 [expr {-$size(bar_gap) - $size(bar) - $size(track_space) - $size(track) / 2}]
    # a pair's drain_gap sets its second drain track further out, so that
    # the A and B drain tracks of a row lie that much further apart
    set gap [expr {[dict exists $spec drain_gap] ? [dict get $spec drain_gap] : 0}]
    set drain_ys {}
    for {set index 0} {$index < [llength $drains]} {incr index} {
        lappend drain_ys [expr {$drain_y0 + $index * $pitch + ($index > 0 ? $gap : 0)}]
    }
    set drain_top [expr {[lindex $drain_ys end] + $size(track) / 2}]
    set gate_bottom [expr {$gate_y0 - ([llength $gates] - 1) * $pitch - $size(track) / 2}]
    set bar_hi [expr {-$size(bar_gap)}]
    set bar_lo [expr {$bar_hi - $size(bar)}]
    set pc_y [expr {($bar_hi + $bar_lo) / 2}]
    set pc_bottom [expr {$pc_y - $rule(cont) / 2 - $rule(m1_end)}]

    set shapes [lmap active $actives {rect $diffusion [lindex $active 0] 0 [lindex $active 1] $w}]

    # gates and the bars of the end dummies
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
        set gx1 [expr {$cx - $size(strip) / 2 - $l}]
        set gx2 [expr {$cx + $size(strip) / 2 + $l}]
        if {$role eq "S"} {
            if {$n == 0 || $n == $end} {
                set bottom $pc_bottom
            }
            lappend shapes [via via1 $cx [expr {$w / 2}] [expr {$w - 2 * $size(bus_margin)}]]
        } elseif {[string match {[ST]?*} $role]} {
            # a device's own source, up to its track like a drain; a tied
            # strip of a spare unit takes its gate bar along
            if {$n == 0 || $n == $end || [string match T* $role]} {
                set bottom $pc_bottom
            }
            if {[string match T* $role]} {
                lappend shapes [rect poly $gx1 $bar_lo $gx2 $bar_hi]
                lappend shapes {*}[poly_contact $cx $pc_y]
            }
            set top $drain_top
            set net [dict get $spec source_net [string range $role 1 end]]
            set ty [lindex $drain_ys [lsearch -exact $drains $net]]
            lappend shapes [via via1 $cx $ty]
            dict lappend tracks $net $ty $cx
        } elseif {$role eq "T"} {
            # the strip's own Metal1 ties the unit's gate bar to the source bus
            set bottom $pc_bottom
            lappend shapes [rect poly $gx1 $bar_lo $gx2 $bar_hi]
            lappend shapes {*}[poly_contact $cx $pc_y]
            lappend shapes [via via1 $cx [expr {$w / 2}] [expr {$w - 2 * $size(bus_margin)}]]
        } else {
            set device [string range $role 1 end]
            set top $drain_top
            set net [dict get $drain_net $device]
            set ty [lindex $drain_ys [lsearch -exact $drains $net]]
            lappend shapes [via via1 $cx $ty]
            dict lappend tracks $net $ty $cx

            # gate pair round this drain
            set net [dict get $gate_net $device]
            set gy [expr {$gate_y0 - [lsearch -exact $gates $net] * $pitch}]
            lappend shapes [rect poly $gx1 $bar_lo $gx2 $bar_hi]
            lappend shapes {*}[poly_contact $cx $pc_y]
            lappend shapes [vwire metal1 $cx $gate_bottom [expr {$pc_y + $rule(cont) / 2 + $rule(m1_end)}] $size(m1_strip)]
            lappend shapes [via via1 $cx $gy]
            dict lappend tracks $net $gy $cx
        }
        lappend shapes [vwire metal1 $cx $bottom $top $size(m1_strip)]
        incr n
    }

    # Source bus over the active. The vias stop short of its top edge, where
    # the label sits on the symmetry axis.
    if {!$separate} {
        lappend shapes [rect metal2 $left 0 $right $w]
    }
    set centres [lmap finger $fingers {list [lindex $finger 0] [expr {[lindex $finger 1] + $l / 2}]}]
    return [dict create shapes $shapes tracks $tracks left $left right $right fingers $centres \
        source [expr {$w / 2}] label_y [expr {$w - $size(bus_margin) / 2}] \
        drain_reach [expr {$drain_top - $w / 2}] gate_reach [expr {$w / 2 - $gate_bottom}]]
}

# ------------------------------------------------------------------------------
# Rows, tracks and straps
# ------------------------------------------------------------------------------
# Odd rows are flipped so that neighbouring rows face each other with their
# drain tracks, then with their gate tracks. From three rows on, both faces
# take the larger reach, so the rows sit on an even pitch and a device's
# centroid follows from its row indices alone.
#
# rows: one dict a row with keys units, drains and gates for unit_row.
# order: every net, S first, in the order of their straps outwards.
proc dashpair::draw::unit_block {primitive spec rows drain_net gate_net order} {
    variable size
    set w [dict get $spec w]
    set half_track [expr {$size(track) / 2}]
    set pitch [expr {$size(track) + $size(track_space)}]

    set built [lmap row $rows {
        unit_row $spec [dict get $row units] $drain_net $gate_net [dict get $row drains] [dict get $row gates]
    }]
    set first [lindex $built 0]
    set left [dict get $first left]
    set right [dict get $first right]
    set drain_reach [tcl::mathfunc::max {*}[lmap row $built {dict get $row drain_reach}]]
    set gate_reach [tcl::mathfunc::max {*}[lmap row $built {dict get $row gate_reach}]]
    if {[llength $rows] > 2} {
        set drain_reach [set gate_reach [expr {max($drain_reach, $gate_reach)}]]
    }

    # place each row, as {net {y x y x ...}}
    set shapes {}
    set nets {}
    set fingers {}
    set centre [expr {$w / 2}]
    set index 0
    foreach row $built {
        if {$index % 2} {
            set axis [expr {($centre + $w / 2) / 2}]
            set placed [flip_y [dict get $row shapes] $axis]
            set map [list apply {{axis y} {expr {2 * $axis - $y}}} $axis]
        } else {
            set shift [expr {$centre - $w / 2}]
            set placed [shift_y [dict get $row shapes] $shift]
            set map [list apply {{shift y} {expr {$y + $shift}}} $shift]
        }
        lappend shapes {*}$placed
        dict for {net places} [dict get $row tracks] {
            foreach {y x} $places {
                dict lappend nets $net [{*}$map $y] $x
            }
        }
        if {![dict exists $spec sources] || [dict get $spec sources] ne "separate"} {
            dict lappend nets S [{*}$map [dict get $row source]] 0
        }
        foreach finger [dict get $row fingers] {
            lappend fingers [list {*}$finger $index [{*}$map [expr {$w / 2}]]]
        }
        if {$index % 2} {
            set centre [expr {$centre + 2 * $gate_reach + $size(track_space)}]
        } else {
            set centre [expr {$centre + 2 * $drain_reach + $size(track_space)}]
        }
        incr index
    }

    # Metal2 tracks; a net on more than one track is joined by Metal3 straps
    # at both ends of the rows
    set labels {}
    set strap 0
    foreach net $order {
        if {![dict exists $nets $net]} {
            error "$primitive: net $net has no track"
        }
        set ys [lsort -unique -integer [lmap {y x} [dict get $nets $net] {set y}]]
        set strapped [expr {[llength $ys] > 1}]
        if {$strapped} {
            incr strap
            set reach [expr {$strap * $pitch + $half_track}]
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
        } elseif {$strapped} {
            foreach y $ys {
                lappend shapes [hwire metal2 $x1 $left $y $size(track)]
                lappend shapes [hwire metal2 $right $x2 $y $size(track)]
            }
        }
        set ly [expr {$net eq "S" ? [dict get $first label_y] : [lindex $ys 0]}]
        lappend labels [label $net metal2 0 $ly]
    }
    return [dict merge [block_finish $primitive $spec $shapes $labels] [dict create fingers $fingers]]
}

proc dashpair::draw::shift_y {shapes offset} {
    if {$offset == 0} {
        return $shapes
    }
    return [lmap shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        list $layer $x1 [expr {$y1 + $offset}] $x2 [expr {$y2 + $offset}]
    }]
}

# The ring's inner edge lies the margin outside the shapes, on a 10 nm grid.
proc dashpair::draw::ring_inner {shapes margin} {
    set inner {}
    foreach value [bbox $shapes] sign {-1 -1 1 1} {
        set value [expr {$value + $sign * $margin}]
        lappend inner [expr {$sign < 0 ? ($value - ($value % 10 + 10) % 10) : ($value + (10 - $value % 10) % 10)}]
    }
    return $inner
}

# The ring is drawn round everything, or on the given inner edge, and every
# label must lie on metal of its own layer.
proc dashpair::draw::block_finish {primitive spec shapes labels {inner {}}} {
    variable size
    if {$inner eq {}} {
        set inner [ring_inner $shapes $size(ring_margin)]
    }
    set kind [expr {[dict get $spec type] eq "pmos" ? "n" : "p"}]
    ring_check $primitive $kind $inner [dict get $spec ring_width] [dict get $spec ring_pitch]
    lappend shapes {*}[ring $kind $inner [dict get $spec ring_width] [dict get $spec ring_pitch]]
    lappend labels [ring_label $inner [dict get $spec ring_width]]
    foreach label $labels {
        lassign $label text layer x y
        set covered 0
        foreach shape $shapes {
            lassign $shape type x1 y1 x2 y2
            if {$type eq $layer && $x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                set covered 1
                break
            }
        }
        if {!$covered} {
            error "$primitive: label $text at ($x, $y) nm is not on $layer"
        }
    }
    return [dict create name [dict get $spec name] shapes $shapes labels $labels ports [dict get $spec ports] spec $spec]
}

# ------------------------------------------------------------------------------
# Common-centroid placement
# ------------------------------------------------------------------------------
# Units are placed on a grid of rows by columns so that every device's units
# sum to zero about the grid's centre. Cells pair off with their images
# through the centre. A device of even count fills whole pairs; one odd device
# may take the centre cell; two odd devices share three pairs, one taking a
# triple of cells that sums to zero and the other the images. Cells left over
# are dummy units, placed outermost. The grid widens by a column at a time, a
# bounded number of times.
proc dashpair::draw::centroid_grid {primitive names counts rows {param units} {noun unit}} {
    set total [tcl::mathop::+ {*}$counts]
    set odd [lmap name $names count $counts {expr {$count % 2 ? $name : [continue]}}]
    set singles [lmap name $names count $counts {expr {$count == 1 ? $name : [continue]}}]
    if {[llength $odd] && $rows % 2 == 0} {
        fail $primitive $param "[join $counts :] holds an odd count, which needs an odd number of rows, got $rows"
    }
    if {[llength $singles] > 1} {
        fail $primitive $param "[join $counts :] holds more than one single $noun, and only one can sit on the centre; twice each count gives the same ratio"
    }
    set start [expr {($total + $rows - 1) / $rows}]
    set widest [expr {$start + 2 * [llength $names] + 2}]
    for {set columns $start} {$columns <= $widest} {incr columns} {
        set grid [centroid_try $names $counts $rows $columns]
        if {[llength $grid]} {
            return $grid
        }
    }
    fail $primitive $param "[join $counts :] has no common-centroid placement in $rows rows of up to $widest ${noun}s"
}

proc dashpair::draw::centroid_try {names counts rows columns} {
    # cells, their vectors from the centre, and the free pairs
    set vectors {}
    set cell_at {}
    for {set y 0} {$y < $rows} {incr y} {
        for {set x 0} {$x < $columns} {incr x} {
            set vector [list [expr {2 * $x - $columns + 1}] [expr {2 * $y - $rows + 1}]]
            lappend vectors $vector
            dict set cell_at $vector [expr {$y * $columns + $x}]
        }
    }
    set cells [llength $vectors]
    set centre [expr {$rows % 2 && $columns % 2 ? ($cells - 1) / 2 : -1}]
    set pairs {}
    for {set cell 0} {$cell < $cells} {incr cell} {
        set image [expr {$cells - 1 - $cell}]
        if {$cell < $image} {
            lappend pairs [list $cell $image]
        }
    }
    set need [dict create {*}[concat {*}[lmap name $names count $counts {list $name $count}]]]
    set place [dict create]

    # the centre cell
    set odd [lmap name $names {expr {[dict get $need $name] % 2 ? $name : [continue]}}]
    set single [lmap name $names {expr {[dict get $need $name] == 1 ? $name : [continue]}}]
    if {$centre < 0 && [llength $odd] % 2} {
        return {}
    }
    if {$centre >= 0} {
        if {[llength $single]} {
            set owner [lindex $single 0]
        } elseif {[llength $odd] % 2} {
            set owner [lindex $odd 0]
        } else {
            set owner dummy
        }
        dict set place $centre $owner
        if {$owner ne "dummy"} {
            dict incr need $owner -1
            set odd [lsearch -all -inline -not -exact $odd $owner]
        }
    }

    # triples for the odd devices left, two at a time
    if {[llength $odd] % 2} {
        lappend odd dummy
    }
    foreach {first second} $odd {
        foreach name [list $first $second] {
            if {$name ne "dummy" && [dict get $need $name] < 3} {
                return {}
            }
        }
        set triple [centroid_triple $pairs $vectors $cell_at $centre]
        if {![llength $triple]} {
            return {}
        }
        foreach cell $triple {
            dict set place $cell $first
            dict set place [expr {$cells - 1 - $cell}] $second
            set pairs [lmap pair $pairs {expr {$cell in $pair ? [continue] : $pair}}]
        }
        foreach name [list $first $second] {
            if {$name ne "dummy"} {
                dict incr need $name -3
            }
        }
    }

    # whole pairs, the dummies outermost
    set wanted 0
    foreach name $names {
        incr wanted [expr {[dict get $need $name] / 2}]
    }
    set spare [expr {[llength $pairs] - $wanted}]
    if {$spare < 0} {
        return {}
    }
    set outermost [lsort -integer -decreasing -command [list apply {{vectors a b} {
        lassign [lindex $vectors [lindex $a 0]] ax ay
        lassign [lindex $vectors [lindex $b 0]] bx by
        expr {abs($ax) != abs($bx) ? abs($ax) - abs($bx) : abs($ay) - abs($by)}
    }} $vectors] $pairs]
    foreach pair [lrange $outermost 0 [expr {$spare - 1}]] {
        foreach cell $pair {
            dict set place $cell dummy
        }
    }

    # Each pair in turn goes to the device furthest behind its share, so the
    # devices interleave in proportion.
    set given [dict create {*}[concat {*}[lmap name $names {list $name 0}]]]
    foreach pair $pairs {
        if {[dict exists $place [lindex $pair 0]]} continue
        set best {}
        foreach name $names {
            set wants [expr {[dict get $need $name] / 2}]
            if {[dict get $given $name] >= $wants} continue
            set share [expr {double([dict get $given $name]) / $wants}]
            if {$best eq {} || $share < $best_share} {
                set best $name
                set best_share $share
            }
        }
        foreach cell $pair {
            dict set place $cell $best
        }
        dict incr given $best
    }

    set grid {}
    for {set y 0} {$y < $rows} {incr y} {
        set row {}
        for {set x 0} {$x < $columns} {incr x} {
            lappend row [dict get $place [expr {$y * $columns + $x}]]
        }
        lappend grid $row
    }
    return $grid
}

# Three cells from three different free pairs whose vectors sum to zero, none
# of them the centre.
proc dashpair::draw::centroid_triple {pairs vectors cell_at centre} {
    set owner [dict create]
    foreach pair $pairs {
        foreach cell $pair {
            dict set owner $cell $pair
        }
    }
    set count [llength $pairs]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            foreach a [lindex $pairs $i] {
                foreach b [lindex $pairs $j] {
                    lassign [lindex $vectors $a] ax ay
                    lassign [lindex $vectors $b] bx by
                    set vector [list [expr {-$ax - $bx}] [expr {-$ay - $by}]]
                    if {![dict exists $cell_at $vector]} continue
                    set c [dict get $cell_at $vector]
                    if {$c == $centre || ![dict exists $owner $c]} continue
                    set third [dict get $owner $c]
                    if {$third eq [lindex $pairs $i] || $third eq [lindex $pairs $j]} continue
                    return [list $a $b $c]
                }
            }
        }
    }
    return {}
}
