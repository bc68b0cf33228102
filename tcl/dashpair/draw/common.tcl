# ==============================================================================
# common.tcl : grid, rules and shape helpers for the drawing procedures
# ==============================================================================
namespace eval dashpair::draw {
    namespace export *

    # SG13G2 layout rules in nm
    variable rule
    array set rule {
        grid          5
        act_space     210
        poly_ext      180
        poly_space    180
        cont          160
        cont_space    180
        cont_act      70
        cont_gate     110
        cont_poly     70
        m1_width      160
        m1_space      180
        m1_end        50
        via           190
        via_border    5
        via_space     220
        via_end       50
        m2_width      200
        m2_space      210
        nwell_pdiff   310
        nwell_ntap    240
    }

    # Drawn sizes of the library in nm
    variable size
    array set size {
        strip         380
        end_strip     340
        m1_strip      220
        via_pad       200
        track         300
        track_space   300
        bar           300
        bar_gap       250
        bus_margin    120
        ring          360
        ring_pitch    340
        ring_margin   400
    }
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
proc dashpair::draw::fail {primitive param message} {
    return -code error -errorcode [list DASHPAIR PARAM $param] "$primitive: parameter $param $message"
}

proc dashpair::draw::nm {primitive param value} {
    if {![string is double -strict $value]} {
        fail $primitive $param "must be a number in um, got '$value'"
    }
    set exact [expr {$value * 1000.0}]
    set whole [expr {round($exact)}]
    if {abs($exact - $whole) > 1e-6 || $whole % $dashpair::draw::rule(grid) != 0} {
        fail $primitive $param "must lie on the 5 nm grid, got $value um"
    }
    return $whole
}

proc dashpair::draw::count {primitive param value {least 1}} {
    if {![string is integer -strict $value] || $value < $least} {
        fail $primitive $param "must be a whole number of at least $least, got '$value'"
    }
    return $value
}

proc dashpair::draw::choice {primitive param value allowed} {
    if {$value ni $allowed} {
        fail $primitive $param "must be one of [join $allowed {, }], got '$value'"
    }
    return $value
}

proc dashpair::draw::need {primitive params keys} {
    foreach key $keys {
        if {![dict exists $params $key]} {
            fail $primitive $key "is missing"
        }
    }
    foreach key [dict keys $params] {
        if {$key ni $keys} {
            fail $primitive $key "is not known to $primitive"
        }
    }
}

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
# A shape is {layer x1 y1 x2 y2} in nm with x1 < x2 and y1 < y2, and a label
# is {text layer x y}. Layers are Magic's type names.
proc dashpair::draw::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    return [list $layer $x1 $y1 $x2 $y2]
}

proc dashpair::draw::centred {layer cx cy width height} {
    set hw [expr {$width / 2}]
    set hh [expr {$height / 2}]
    return [rect $layer [expr {$cx - $hw}] [expr {$cy - $hh}] [expr {$cx + $width - $hw}] [expr {$cy + $height - $hh}]]
}

# Wires are given by their centre line and width.
proc dashpair::draw::hwire {layer x1 x2 y width} {
    set half [expr {$width / 2}]
    return [rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $width - $half}]]
}

proc dashpair::draw::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2}]
    return [rect $layer [expr {$x - $half}] $y1 [expr {$x + $width - $half}] $y2]
}

proc dashpair::draw::label {text layer x y} {
    if {$layer ni {metal1 metal2 metal3 metal4 metal5 metal6 metal7}} {
        error "label $text: ports are labelled on metal, not on $layer"
    }
    return [list $text $layer $x $y]
}

proc dashpair::draw::bbox {shapes {layers {}}} {
    set box {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {[llength $layers] && $layer ni $layers} continue
        if {$box eq {}} {
            set box [list $x1 $y1 $x2 $y2]
            continue
        }
        lassign $box bx1 by1 bx2 by2
        set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
    }
    return $box
}

proc dashpair::draw::flip_y {shapes axis} {
    set flipped {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        lappend flipped [rect $layer $x1 [expr {2 * $axis - $y2}] $x2 [expr {2 * $axis - $y1}]]
    }
    return $flipped
}

proc dashpair::draw::off_grid {shapes} {
    set bad {}
    foreach shape $shapes {
        foreach value [lrange $shape 1 4] {
            if {$value % $dashpair::draw::rule(grid) != 0} {
                lappend bad $shape
                break
            }
        }
    }
    return $bad
}

# ------------------------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------------------------
# Magic turns a contact area into cuts, so an area 160 nm wide holds one column.
proc dashpair::draw::diff_contact {type cx y1 y2} {
    variable rule
    return [rect $type [expr {$cx - $rule(cont) / 2}] $y1 [expr {$cx + $rule(cont) / 2}] $y2]
}

proc dashpair::draw::poly_contact {cx cy} {
    variable rule
    set pad [expr {$rule(cont) + 2 * $rule(cont_poly)}]
    return [list [centred poly $cx $cy $pad $pad] [centred pc $cx $cy $rule(cont) $rule(cont)]]
}

# Via areas carry a 5 nm border round their cuts; the metals round them are the
# caller's, which must give 10 nm of Metal1 and an end of 50 nm.
proc dashpair::draw::via {type cx cy {height {}}} {
    variable size
    if {$height eq {}} {set height $size(via_pad)}
    return [centred $type $cx $cy $size(via_pad) $height]
}

proc dashpair::draw::hvia {type cx cy width} {
    variable size
    return [centred $type $cx $cy $width $size(via_pad)]
}
