# ==============================================================================
# fdamp.tcl : floorplan, routing, rails and pins of the amplifier
# ==============================================================================
namespace eval dashpair::draw {
    # Block sizes in nm
    variable block
    array set block {
        lane          600
        band_gap      1000
        well_gap      2000
        side_gap      1000
        edge          890
        rail          2000
        line          500
        line_space    600
        line_gap      1000
        jump          450
        supply_strap  2000
        ring_bar      2000
        tie           600
        lane_width    300
        out_strap     2000
        pin           100
    }

    # Bands from the VDD rail down, and the well net of each group; a band's
    # first group is centred on the axis and the next one sits to its left.
    variable fdamp_bands {
        fdamp_m5m8 fdamp_m4 fdamp_m1 fdamp_m6 fdamp_cm fdamp_rm
        {fdamp_rs fdamp_rd} fdamp_m7m2 fdamp_cc fdamp_rc fdamp_m3
    }
    variable fdamp_wells {
        fdamp_m5m8 VDD fdamp_m4 VDD fdamp_m1 t1 fdamp_m6 t6
    }
}

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
# Each group is drawn by its primitive; its port shapes are the shapes under
# its labels.
proc dashpair::draw::fdamp_group {cell} {
    set layout [dashpair::cells::layout $cell]
    set shapes [dict get $layout shapes]
    set ports [dict create]
    foreach label [dict get $layout labels] {
        lassign $label text layer x y
        foreach shape $shapes {
            lassign $shape type x1 y1 x2 y2
            if {$type eq $layer && $x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                dict set ports $text $shape
                break
            }
        }
    }
    dict set layout port_shapes $ports
    dict set layout box [bbox $shapes]
    return $layout
}

proc dashpair::draw::move {shape dx dy} {
    lassign $shape layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# ------------------------------------------------------------------------------
# Block state
# ------------------------------------------------------------------------------
# The drawing collects shapes a net and checks each route against the
# groups' own metal as it goes.
namespace eval dashpair::draw::fdamp {
    variable groups
    variable places
    variable shapes
    variable labels
    variable lanes
}

proc dashpair::draw::fdamp::add {net args} {
    variable shapes
    foreach shape $args {
        dict lappend shapes $net $shape
    }
}

# A new wire must also clear the block's own wires of other nets on its layer.
proc dashpair::draw::fdamp::apart {net wire} {
    variable shapes
    lassign $wire layer wx1 wy1 wx2 wy2
    set space 210
    dict for {other drawn} $shapes {
        if {$other eq $net} continue
        foreach shape $drawn {
            lassign $shape kind x1 y1 x2 y2
            if {$kind eq $layer && $x1 < $wx2 + $space && $x2 > $wx1 - $space && $y1 < $wy2 + $space && $y2 > $wy1 - $space} {
                error "fdamp: $layer wire of $net $wire comes within $space nm of $other's $shape"
            }
        }
    }
}

proc dashpair::draw::fdamp::place {name} {
    variable places
    return [dict get $places $name]
}

# A MIM pair's ports are labelled on its left straps; PORT> is the right
# strap, the image of the left one of its twin.
proc dashpair::draw::fdamp::port {name port} {
    variable groups
    lassign [place $name] dx dy
    if {[string index $port end] eq ">"} {
        set twin [string index $port 0][string map {A B B A} [string index $port 1]]
        lassign [dict get $groups $name port_shapes $twin] layer x1 y1 x2 y2
        lassign [dict get $groups $name box] bx1 - bx2 -
        set shape [list $layer [expr {$bx1 + $bx2 - $x2}] $y1 [expr {$bx1 + $bx2 - $x1}] $y2]
    } else {
        set shape [dict get $groups $name port_shapes $port]
    }
    return [dashpair::draw::move $shape $dx $dy]
}

proc dashpair::draw::fdamp::box {name} {
    variable groups
    lassign [place $name] dx dy
    lassign [dict get $groups $name box] x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# The ring's outer edge: an n-ring's well reaches 240 nm past it.
proc dashpair::draw::fdamp::ring_box {name} {
    variable groups
    set margin [expr {[string match *nwell* [lsort -unique [lmap shape [dict get $groups $name shapes] {lindex $shape 0}]]] \
        ? $dashpair::draw::rule(nwell_ntap) : 0}]
    lassign [box $name] x1 y1 x2 y2
    return [list [expr {$x1 + $margin}] [expr {$y1 + $margin}] [expr {$x2 - $margin}] [expr {$y2 - $margin}]]
}

# Shapes of a group on a layer, placed, which a new wire must clear by the
# layer's space; OWN lists the shapes of the wire's own net it may touch.
proc dashpair::draw::fdamp::clear {name layer wire {own {}}} {
    variable groups
    lassign [place $name] dx dy
    lassign $wire - wx1 wy1 wx2 wy2
    set space 210
    foreach shape [dict get $groups $name shapes] {
        if {[lindex $shape 0] ne $layer} continue
        set shape [dashpair::draw::move $shape $dx $dy]
        if {$shape in $own} continue
        lassign $shape - x1 y1 x2 y2
        if {$x1 < $wx2 + $space && $x2 > $wx1 - $space && $y1 < $wy2 + $space && $y2 > $wy1 - $space} {
            error "fdamp: $layer wire $wire comes within $space nm of $shape in $name"
        }
    }
}

# ------------------------------------------------------------------------------
# Routes
# ------------------------------------------------------------------------------
# A route is a Metal3 lane at x. A tap joins a group's port to the lane: a
# Metal2 track is carried along its own height to the lane, and a Metal3
# strap of a MIM pair is left on a Metal2 stub at the given height.
proc dashpair::draw::fdamp::tap {net name port x {y {}}} {
    set half 150
    set shape [port $name $port]
    lassign $shape layer x1 y1 x2 y2
    if {$layer eq "metal3"} {
        # A strap too short for the height asked is tapped at its middle;
        # a one-row MIM pair's straps are under 1 um long.
        set sx [expr {($x1 + $x2) / 2}]
        if {$y eq {} || $y - $half < $y1 || $y + $half > $y2} {
            set y [expr {($y1 + $y2) / 2}]
        }
        set stub [dashpair::draw::rect metal2 [expr {min($sx, $x) - $half}] [expr {$y - $half}] [expr {max($sx, $x) + $half}] [expr {$y + $half}]]
        clear $name metal2 $stub
        apart $net $stub
        add $net $stub [dashpair::draw::via via2 $sx $y] [dashpair::draw::via via2 $x $y]
        return $y
    }
    set y [expr {($y1 + $y2) / 2}]
    if {$x - $half < $x1} {
        set stub [dashpair::draw::rect metal2 [expr {$x - $half}] $y1 $x1 $y2]
        clear $name metal2 $stub [list $shape]
        add $net $stub
    } elseif {$x + $half > $x2} {
        set stub [dashpair::draw::rect metal2 $x2 $y1 [expr {$x + $half}] $y2]
        clear $name metal2 $stub [list $shape]
        add $net $stub
    }
    add $net [dashpair::draw::via via2 $x $y]
    return $y
}

# The lane over the heights it joins, checked against the Metal3 and the MIM
# plates of every group it passes.
proc dashpair::draw::fdamp::lane {net x ys} {
    variable groups
    set ys [lsort -integer $ys]
    set wire [dashpair::draw::vwire metal3 $x [expr {[lindex $ys 0] - 150}] [expr {[lindex $ys end] + 150}] 300]
    dict for {name group} $groups {
        clear $name metal3 $wire
        clear $name mimcap $wire
    }
    add $net $wire
    variable lanes
    lappend lanes [list $net $x [lindex $wire 2] [lindex $wire 4]]
    return $wire
}

# A lane crossing the bias lines drops to Metal2 under them.
proc dashpair::draw::fdamp::jump {net x top bottom} {
    add $net [dashpair::draw::via via2 $x $top] [dashpair::draw::via via2 $x $bottom] \
        [dashpair::draw::vwire metal2 $x [expr {$bottom - 150}] [expr {$top + 150}] 300]
}

# A route: lane x, and taps as {group port ?y?}. Extra heights stretch the
# lane to a pin or a line.
proc dashpair::draw::fdamp::route {net x taps {extra {}}} {
    set ys $extra
    foreach tap $taps {
        lappend ys [tap $net {*}[linsert $tap 2 $x]]
    }
    return [lane $net $x $ys]
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
# Metal2 source buses of a group: the Metal2 shapes as tall as its fingers.
proc dashpair::draw::fdamp::buses {name} {
    variable groups
    lassign [place $name] dx dy
    set w [dict get $groups $name spec w]
    set found {}
    foreach shape [dict get $groups $name shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "metal2" && $y2 - $y1 == $w && $x2 - $x1 > $w} {
            lappend found [dashpair::draw::move $shape $dx $dy]
        }
    }
    if {![llength $found]} {
        error "fdamp: $name has no source bus"
    }
    return $found
}

# A Metal4 strap at x, joined to each bus by Via2 and Via3 side by side
# on a Metal3 pad.
proc dashpair::draw::fdamp::supply {net x buses y_end} {
    namespace upvar ::dashpair::draw block block
    set ys [list $y_end]
    foreach bus $buses {
        lassign $bus - x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2}]
        set height [expr {min($y2 - $y1 - 400, 2000)}]
        lappend ys [expr {$y - $height / 2}] [expr {$y + $height / 2}]
        add $net [dashpair::draw::rect metal3 [expr {$x - 400}] [expr {$y - $height / 2 - 60}] [expr {$x + 400}] [expr {$y + $height / 2 + 60}]] \
            [dashpair::draw::via via2 [expr {$x - 200}] $y $height] \
            [dashpair::draw::via via3 [expr {$x + 200}] $y $height]
    }
    set ys [lsort -integer $ys]
    add $net [dashpair::draw::vwire metal4 $x [expr {[lindex $ys 0] - 60}] [expr {[lindex $ys end] + 60}] $block(supply_strap)]
}

# The source bus carried over the group's own ring to a Via1 on a Metal1
# tongue outside it, for a group whose source is its well or substrate net.
proc dashpair::draw::fdamp::tie {net name side} {
    namespace upvar ::dashpair::draw block block
    variable groups
    lassign [ring_box $name] rx1 - rx2 -
    set bus [lindex [buses $name] 0]
    lassign $bus - x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    set height [expr {min($y2 - $y1, 1000)}]
    if {$side < 0} {
        set edge $rx1
        set end [expr {$edge - $block(tie)}]
        set stub [dashpair::draw::rect metal2 $end [expr {$y - $height / 2}] $x1 [expr {$y + $height / 2}]]
    } else {
        set edge $rx2
        set end [expr {$edge + $block(tie)}]
        set stub [dashpair::draw::rect metal2 $x2 [expr {$y - $height / 2}] $end [expr {$y + $height / 2}]]
    }
    # a strapped source leaves the rows on Metal2 along the bus's centre line
    set own [list $bus]
    foreach shape [dict get $groups $name shapes] {
        lassign [dashpair::draw::move $shape {*}[place $name]] layer sx1 sy1 sx2 sy2
        if {$layer eq "metal2" && $sy1 <= $y && $sy2 >= $y} {
            lappend own [list $layer $sx1 $sy1 $sx2 $sy2]
        }
    }
    clear $name metal2 $stub $own
    set via_x [expr {($edge + $end) / 2}]
    add $net $stub [dashpair::draw::rect metal1 [expr {min($edge, $end) - ($side < 0 ? 0 : 360)}] [expr {$y - $height / 2}] \
        [expr {max($edge, $end) + ($side < 0 ? 360 : 0)}] [expr {$y + $height / 2}]] \
        [dashpair::draw::via via1 $via_x $y [expr {$height - 120}]]
}

# Metal1 bars between the rings of groups in neighbouring bands, over the
# part of their width they share.
proc dashpair::draw::fdamp::bars {net upper lower} {
    namespace upvar ::dashpair::draw block block
    lassign [ring_box $upper] ux1 uy1 ux2 uy2
    lassign [ring_box $lower] lx1 ly1 lx2 ly2
    set x1 [expr {max($ux1, $lx1) + 1000}]
    set x2 [expr {min($ux2, $lx2) - 1000}]
    if {$x2 - $x1 < $block(ring_bar)} {
        error "fdamp: rings of $upper and $lower share no width for a bar"
    }
    set centre [expr {($x1 + $x2) / 2}]
    set spread [expr {($x2 - $x1 - $block(ring_bar)) / 2}]
    foreach x [lsort -unique -integer [list [expr {$centre - $spread}] [expr {$centre + $spread}]]] {
        add $net [dashpair::draw::vwire metal1 $x [expr {$ly2 - 360}] [expr {$uy1 + 360}] $block(ring_bar)]
    }
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------
# cells: the sizes file's groups, as dashpair::cells::load gives them. The
# block is drawn about a vertical axis at x = 0 from its top edge at y = 0
# down, then moved so that its lower left corner is the origin.
proc dashpair::draw::fdamp {cells} {
    return [fdamp::block $cells]
}

proc dashpair::draw::fdamp::block {cells} {
    namespace upvar ::dashpair::draw block block fdamp_bands fdamp_bands fdamp_wells fdamp_wells
    variable groups
    variable places
    variable shapes
    variable labels
    variable lanes
    set lanes {}
    set groups [dict create]
    set places [dict create]
    set shapes [dict create]
    set labels {}
    foreach band $fdamp_bands {
        foreach name $band {
            if {![dict exists $cells $name]} {
                error "fdamp: the sizes give no group $name"
            }
            dict set groups $name [dashpair::draw::fdamp_group [dict get $cells $name]]
        }
    }

    # band stack
    set line_vocm [expr {-$block(rail) - $block(line_space) - $block(line) / 2}]
    set line_vbp [expr {$line_vocm - $block(line) - $block(line_space)}]
    set top [expr {$line_vbp - $block(line) / 2 - $block(line_gap)}]
    set previous {}
    set stack {}
    foreach band $fdamp_bands {
        set well [expr {[dict exists $fdamp_wells [lindex $band 0]] ? [dict get $fdamp_wells [lindex $band 0]] : "VSS"}]
        if {$previous ne {}} {
            set gap [expr {$previous ne "VSS" && $well ne "VSS" ? $block(well_gap) : $block(band_gap)}]
            set top [expr {$top - $gap}]
        }
        set height [tcl::mathfunc::max {*}[lmap name $band {
            lassign [dict get $groups $name box] x1 y1 x2 y2
            expr {$y2 - $y1}
        }]]
        set bottom [expr {$top - $height}]
        set left {}
        foreach name $band {
            lassign [dict get $groups $name box] x1 y1 x2 y2
            if {$left eq {}} {
                set dx [expr {-($x1 + $x2) / 2}]
            } else {
                set dx [expr {$left - $block(side_gap) - $x2}]
            }
            dict set places $name [list $dx [expr {$bottom - $y1}]]
            set left [expr {$x1 + $dx}]
        }
        lappend stack [dict create groups $band top $top bottom $bottom]
        set previous $well
        set top $bottom
    }
    set base [expr {$top - $block(band_gap) - $block(rail)}]
    set reach 0
    dict for {name group} $groups {
        lassign [box $name] x1 - x2 -
        set reach [expr {max($reach, -$x1, $x2)}]
    }
    set half [expr {(($reach + $block(edge) + 99) / 100) * 100}]

    # Rails, bias lines and their pins. Pins are labelled just inside the
    # edge, since Magic's resistance extraction leaves a label on the edge
    # itself off its net.
    foreach layer {metal1 metal4} {
        add VDD [dashpair::draw::rect $layer -$half -$block(rail) $half 0]
        add VSS [dashpair::draw::rect $layer -$half $base $half [expr {$base + $block(rail)}]]
    }
    foreach net {VDD VSS} y [list [expr {-$block(rail) / 2}] [expr {$base + $block(rail) / 2}]] {
        foreach side {-1 1} {
            stair $net [expr {$side * ($half - 1300)}] $y
            lappend labels [dashpair::draw::label $net metal4 [expr {$side * ($half - $block(pin))}] $y]
        }
    }
    foreach net {VOCM VBP} y [list $line_vocm $line_vbp] {
        add $net [dashpair::draw::hwire metal3 -$half $half $y $block(line)]
        foreach side {-1 1} {
            lappend labels [dashpair::draw::label $net metal3 [expr {$side * ($half - $block(pin))}] $y]
        }
    }
    set above [expr {$line_vocm + $block(line) / 2 + $block(jump)}]
    set below [expr {$line_vbp - $block(line) / 2 - $block(jump)}]
    set between [expr {$line_vbp + $block(line) / 2 + $block(jump)}]

    # lanes, from the outermost inwards; the left side takes A and the right B
    set outer [expr {([lindex [port fdamp_rm A1] 1] + [lindex [port fdamp_rm A1] 3]) / 2}]
    set pitch $block(lane)
    set lane_out $outer
    set lane_cms [expr {$outer + $pitch}]
    set lane_cmr [expr {$outer + 2 * $pitch}]
    set lane_n1 [expr {$outer + 3 * $pitch}]
    set lane_c [expr {$outer + 4 * $pitch}]
    lassign [box fdamp_cc] cc_x1
    if {$lane_c + 150 + 600 > $cc_x1} {
        error "fdamp: the lanes beside the compensation capacitors overlap them"
    }
    lassign [box fdamp_cm] - - cm_x2
    set lane_d7 [expr {$cm_x2 + 800}]

    # outputs down to their pins at the bottom edge
    set cc_mid [expr {([lindex [port fdamp_cc TA] 2] + [lindex [port fdamp_cc TA] 4]) / 2}]
    set cm_mid [expr {([lindex [port fdamp_cm TA] 2] + [lindex [port fdamp_cm TA] 4]) / 2}]
    route OUTP $lane_out [list {fdamp_m4 DA} [list fdamp_cm BA [expr {$cm_mid + 300}]] {fdamp_rm A1} {fdamp_rc A1} {fdamp_m3 DA}] [list [expr {$base + 150}]]
    route OUTN [expr {-$lane_out}] [list {fdamp_m4 DB} [list fdamp_cm BB> [expr {$cm_mid + 300}]] {fdamp_rm B2} {fdamp_rc B2} {fdamp_m3 DB}] [list [expr {$base + 150}]]
    lappend labels [dashpair::draw::label OUTP metal3 $lane_out [expr {$base + $block(pin)}]] \
        [dashpair::draw::label OUTN metal3 [expr {-$lane_out}] [expr {$base + $block(pin)}]]
    # Each output lane carries the second stage's current from M4 down to
    # M3, past the RM tap that senses the common mode. The lane is widened
    # there, from its inner edge outwards, so that the drop below the tap is
    # small; Magic's resistance extraction does not count a Metal4 strap
    # joined to the lane by Via3 along its length.
    foreach net {OUTP OUTN} x [list $lane_out [expr {-$lane_out}]] port {DA DB} {
        set high [expr {([lindex [port fdamp_m4 $port] 2] + [lindex [port fdamp_m4 $port] 4]) / 2}]
        set low [expr {([lindex [port fdamp_m3 $port] 2] + [lindex [port fdamp_m3 $port] 4]) / 2}]
        set outward [expr {$x < 0 ? -1 : 1}]
        set strap [dashpair::draw::vwire metal3 [expr {$x + $outward * ($block(out_strap) / 2 - 150)}] \
            [expr {$low - 150}] [expr {$high + 150}] $block(out_strap)]
        dict for {name group} $groups {
            clear $name metal3 $strap
        }
        apart $net $strap
        add $net $strap
    }

    # first-stage outputs
    route n1a $lane_n1 [list {fdamp_m1 DA} {fdamp_m6 D2} {fdamp_m7m2 D2} [list fdamp_cc TA [expr {$cc_mid + 600}]] {fdamp_m3 GA}]
    route n1b [expr {-$lane_n1}] [list {fdamp_m1 DB} {fdamp_m6 D3} {fdamp_m7m2 D3} [list fdamp_cc TB> [expr {$cc_mid + 600}]] {fdamp_m3 GB}]

    # compensation nodes between the capacitors and the nulling resistors
    route ca [expr {-$lane_c}] [list [list fdamp_cc BA> [expr {$cc_mid - 600}]] {fdamp_rc A2}]
    route cb $lane_c [list [list fdamp_cc BB [expr {$cc_mid - 600}]] {fdamp_rc B1}]

    # sensed common mode on both sides, its reference and VOCM
    route cms $lane_cms [list {fdamp_m6 G1} [list fdamp_cm TA [expr {$cm_mid + 900}]] {fdamp_rm B1} {fdamp_rd A1}]
    route cms [expr {-$lane_cms}] [list {fdamp_m6 G1} [list fdamp_cm TB> [expr {$cm_mid + 900}]] {fdamp_rm A2}]
    route cmr $lane_cmr {{fdamp_m6 G} {fdamp_rm C1} {fdamp_rd B1}}
    set vocm_x [expr {-$lane_cmr}]
    route VOCM $vocm_x {{fdamp_rm C2}} [list $below]
    lane VOCM $vocm_x [list [expr {$line_vocm - $block(line) / 2 + 150}] $between]
    jump VOCM $vocm_x $between $below

    # the common-mode loop's gate net, as one route from the M6C drain
    route d7 $lane_d7 {{fdamp_m6 D1} {fdamp_rs D2} {fdamp_m7m2 G}}

    # degeneration and RX7, straight down from the resistors to the mirror
    set rs_x1 [lindex [port fdamp_rs A1] 1]
    route s7 [expr {$rs_x1 + 600}] {{fdamp_rs A1} {fdamp_m7m2 S1}}
    route x7 [expr {[lindex [port fdamp_rs D1] 3] - 600}] {{fdamp_rs D1} {fdamp_m7m2 D1}}
    set s2_x [expr {[lindex [port fdamp_rs B1] 3] - 550}]
    route s2a $s2_x {{fdamp_rs B1} {fdamp_m7m2 S2}}
    route s2b [expr {-$s2_x}] {{fdamp_rs C2} {fdamp_m7m2 S3}}

    # bias and inputs from the top
    route VBP 0 {{fdamp_m5m8 G} {fdamp_m4 G}} [list [expr {$line_vbp - $block(line) / 2 + 150}]]
    set in_x -5000
    foreach net {INP INN} x [list $in_x [expr {-$in_x}]] port {GA GB} {
        route $net $x [list [list fdamp_m1 $port]] [list $below]
        lane $net $x [list -150 $above]
        jump $net $x $above $below
        lappend labels [dashpair::draw::label $net metal3 $x -$block(pin)]
    }

    # well and tail nets, in twin lanes
    foreach side {-1 1} {
        route t1 [expr {$side * 14000}] {{fdamp_m5m8 D1} {fdamp_m1 S}}
        route t6 [expr {$side * 10000}] {{fdamp_m5m8 D2} {fdamp_m6 S}}
        tie t1 fdamp_m1 $side
        tie t6 fdamp_m6 $side
    }

    # supplies: source buses on Metal4 straps, rings on Metal1 bars
    foreach side {-1 1} {
        foreach x {18000 23000} {
            supply VDD [expr {$side * $x}] [concat [buses fdamp_m5m8] [buses fdamp_m4]] [expr {-$block(rail) / 2}]
        }
        foreach x {5000 15000 25000} {
            supply VSS [expr {$side * $x}] [buses fdamp_m3] [expr {$base + $block(rail) / 2}]
        }
    }
    rail_bars VDD fdamp_m5m8 [expr {-$block(rail)}] up
    bars VDD fdamp_m5m8 fdamp_m4
    bars VSS fdamp_cm fdamp_rm
    bars VSS fdamp_rm fdamp_rs
    bars VSS fdamp_rm fdamp_rd
    bars VSS fdamp_rs fdamp_m7m2
    bars VSS fdamp_rd fdamp_m7m2
    bars VSS fdamp_m7m2 fdamp_cc
    bars VSS fdamp_cc fdamp_rc
    bars VSS fdamp_rc fdamp_m3
    rail_bars VSS fdamp_m3 [expr {$base + $block(rail)}] down

    # ends of the resistors on VSS, over the rings of their own groups
    gap_bar VSS fdamp_rd fdamp_rs
    foreach {name port} {fdamp_rs B2 fdamp_rs A2} {
        ring_tap VSS $name $port 1
    }
    foreach {name port} {fdamp_rs C1 fdamp_rd A2 fdamp_rd B2} {
        ring_tap VSS $name $port [expr {$name eq "fdamp_rs" ? -1 : 1}]
    }

    # Twin lanes span the same heights, so each A lane is the image of its
    # B lane; the tracks of a pair's two sides lie at different heights.
    set twins {{n1a n1b} {OUTP OUTN} {ca cb} {s2a s2b} {INP INN}}
    foreach twin $twins {
        lassign $twin a b
        set index 0
        foreach lane $lanes {
            lassign $lane net x y1 y2
            if {$net eq $a} {
                set image -1
                set at 0
                foreach other $lanes {
                    lassign $other other_net other_x z1 z2
                    if {$other_net eq $b && $other_x == -$x && $z1 < $y2 && $z2 > $y1} {
                        set image $at
                    }
                    incr at
                }
                if {$image < 0} {
                    error "fdamp: lane $a at $x nm has no $b lane as its image"
                }
                lassign [lindex $lanes $image] - - z1 z2
                set low [expr {min($y1, $z1)}]
                set high [expr {max($y2, $z2)}]
                add $a [dashpair::draw::rect metal3 [expr {$x - 150}] $low [expr {$x + 150}] $high]
                add $b [dashpair::draw::rect metal3 [expr {-$x - 150}] $low [expr {-$x + 150}] $high]
                lset lanes $index [list $a $x $low $high]
                lset lanes $image [list $b [expr {-$x}] $low $high]
            }
            incr index
        }
    }

    # move to the origin and collect
    set dx $half
    set dy [expr {-$base}]
    set all {}
    dict for {net list} $shapes {
        foreach shape $list {
            lappend all [dashpair::draw::move $shape $dx $dy]
        }
    }
    set instances {}
    foreach band $fdamp_bands {
        foreach name $band {
            lassign [place $name] px py
            lappend instances [dict create name $name cell $name x [expr {$px + $dx}] y [expr {$py + $dy}] \
                primitive [dict get $cells $name primitive] params [dict get $cells $name params] \
                box [lmap v [box $name] d [list $dx $dy $dx $dy] {expr {$v + $d}}]]
        }
    }
    set moved [lmap label $labels {
        lassign $label text layer x y
        list $text $layer [expr {$x + $dx}] [expr {$y + $dy}]
    }]
    set nets [dict create]
    dict for {net list} $shapes {
        dict set nets $net [lmap shape $list {dashpair::draw::move $shape $dx $dy}]
    }
    set bands [lmap band $stack {
        dict create groups [dict get $band groups] top [expr {[dict get $band top] + $dy}] bottom [expr {[dict get $band bottom] + $dy}]
    }]
    set lanes [lmap lane $lanes {
        lassign $lane net x y1 y2
        list $net [expr {$x + $dx}] [expr {$y1 + $dy}] [expr {$y2 + $dy}]
    }]
    return [dict create name fdamp shapes $all labels $moved instances $instances nets $nets \
        outline [list 0 0 [expr {2 * $half}] [expr {$dy}]] axis $half bands $bands lanes $lanes \
        twins $twins \
        ports {VDD VSS INP INN OUTP OUTN VOCM VBP}]
}

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------
# Metal1 to Metal4 on a rail, one via a metal, side by side.
proc dashpair::draw::fdamp::stair {net x y} {
    set height 1400
    add $net [dashpair::draw::rect metal2 [expr {$x - 1050}] [expr {$y - $height / 2 - 60}] [expr {$x + 250}] [expr {$y + $height / 2 + 60}]] \
        [dashpair::draw::rect metal3 [expr {$x - 250}] [expr {$y - $height / 2 - 60}] [expr {$x + 1050}] [expr {$y + $height / 2 + 60}]] \
        [dashpair::draw::via via1 [expr {$x - 800}] $y $height] \
        [dashpair::draw::via via2 $x $y $height] \
        [dashpair::draw::via via3 [expr {$x + 800}] $y $height]
}

# Bars from a rail to the ring of the group beside it.
proc dashpair::draw::fdamp::rail_bars {net name edge direction} {
    namespace upvar ::dashpair::draw block block
    lassign [ring_box $name] x1 y1 x2 y2
    set spread [expr {($x2 - $x1) / 4}]
    foreach x [list [expr {-$spread}] $spread] {
        if {$direction eq "up"} {
            add $net [dashpair::draw::vwire metal1 $x [expr {$y2 - 360}] $edge $block(ring_bar)]
        } else {
            add $net [dashpair::draw::vwire metal1 $x $edge [expr {$y1 + 360}] $block(ring_bar)]
        }
    }
}

# Metal1 across the gap between two groups of one band.
proc dashpair::draw::fdamp::gap_bar {net left right} {
    lassign [ring_box $left] - ly1 lx2 ly2
    lassign [ring_box $right] rx1 ry1 - ry2
    add $net [dashpair::draw::rect metal1 [expr {$lx2 - 360}] [expr {max($ly1, $ry1)}] [expr {$rx1 + 360}] [expr {min($ly2, $ry2)}]]
}

# A resistor end carried on its Metal2 track to a Via1 on Metal1 beside the
# group's ring, on the given side.
proc dashpair::draw::fdamp::ring_tap {net name port side} {
    namespace upvar ::dashpair::draw block block
    lassign [port $name $port] - x1 y1 x2 y2
    lassign [ring_box $name] rx1 - rx2 -
    set y [expr {($y1 + $y2) / 2}]
    if {$side < 0} {
        set via_x [expr {$rx1 - $block(tie) / 2}]
        set stub [dashpair::draw::rect metal2 [expr {$via_x - 150}] $y1 $x1 $y2]
        set pad [dashpair::draw::rect metal1 [expr {$via_x - 160}] [expr {$y - 160}] [expr {$rx1 + 10}] [expr {$y + 160}]]
    } else {
        set via_x [expr {$rx2 + $block(tie) / 2}]
        set stub [dashpair::draw::rect metal2 $x2 $y1 [expr {$via_x + 150}] $y2]
        set pad [dashpair::draw::rect metal1 [expr {$rx2 - 10}] [expr {$y - 160}] [expr {$via_x + 160}] [expr {$y + 160}]]
    }
    clear $name metal2 $stub [list [port $name $port]]
    add $net $stub $pad [dashpair::draw::via via1 $via_x $y]
}
