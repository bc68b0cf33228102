# ==============================================================================
# guard.tcl : closed substrate or n-well guard ring round a box
# ==============================================================================

# ------------------------------------------------------------------------------
# Ring in nm
# ------------------------------------------------------------------------------
# The box is the inner edge of the ring. Contacts sit on the ring's centre line
# at the given pitch, centred on each side, and the corners take the first and
# last contacts of the horizontal sides.
proc dashpair::draw::ring {kind box width pitch} {
    variable rule
    lassign $box x1 y1 x2 y2
    if {$kind eq "p"} {
        lassign {psd psc} diffusion contact
    } else {
        lassign {nsd nsc} diffusion contact
    }
    set half [expr {$width / 2}]
    set shapes {}
    foreach layer [list $diffusion metal1] {
        lappend shapes [rect $layer [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1]
        lappend shapes [rect $layer [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]]
        lappend shapes [rect $layer [expr {$x1 - $width}] $y1 $x1 $y2]
        lappend shapes [rect $layer $x2 $y1 [expr {$x2 + $width}] $y2]
    }

    # contacts
    set left [expr {$x1 - $half}]
    set right [expr {$x2 + $half}]
    set bottom [expr {$y1 - $half}]
    set top [expr {$y2 + $half}]
    set across [expr {($right - $left) / $pitch + 1}]
    set start [expr {($left + $right) / 2 - ($across - 1) * $pitch / 2}]
    for {set n 0} {$n < $across} {incr n} {
        set x [expr {$start + $n * $pitch}]
        lappend shapes [centred $contact $x $bottom $rule(cont) $rule(cont)]
        lappend shapes [centred $contact $x $top $rule(cont) $rule(cont)]
    }
    set inner [expr {($top - $bottom) / $pitch - 1}]
    set start [expr {($bottom + $top) / 2 - ($inner - 1) * $pitch / 2}]
    for {set n 0} {$n < $inner} {incr n} {
        set y [expr {$start + $n * $pitch}]
        lappend shapes [centred $contact $left $y $rule(cont) $rule(cont)]
        lappend shapes [centred $contact $right $y $rule(cont) $rule(cont)]
    }

    if {$kind eq "n"} {
        set edge [expr {$width + $rule(nwell_ntap)}]
        lappend shapes [rect nwell [expr {$x1 - $edge}] [expr {$y1 - $edge}] [expr {$x2 + $edge}] [expr {$y2 + $edge}]]
    }
    return $shapes
}

# The label sits on the ring's Metal1 beside its contacts, not over one.
proc dashpair::draw::ring_label {box width} {
    variable rule
    lassign $box x1 y1 x2 y2
    set clear [expr {($width - $rule(cont)) / 4}]
    return [label B metal1 [expr {($x1 + $x2) / 2}] [expr {$y1 - $width + $clear}]]
}

proc dashpair::draw::ring_check {primitive kind box width pitch} {
    variable rule
    choice $primitive kind $kind {p n}
    set least [expr {$rule(cont) + 2 * $rule(cont_act)}]
    if {$width < $least} {
        fail $primitive width "must be at least [expr {$least / 1000.0}] um, got [expr {$width / 1000.0}] um"
    }
    if {$width % 10} {
        fail $primitive width "must be a multiple of 10 nm, got $width nm"
    }
    set least [expr {$rule(cont) + $rule(cont_space)}]
    if {$pitch < $least || $pitch % 10} {
        fail $primitive pitch "must be a multiple of 10 nm and at least [expr {$least / 1000.0}] um, got [expr {$pitch / 1000.0}] um"
    }
    lassign $box x1 y1 x2 y2
    foreach value $box {
        if {$value % 10} {
            fail $primitive box "must lie on a 10 nm grid, got [expr {$value / 1000.0}] um"
        }
    }
    if {$x2 - $x1 < $rule(act_space) || $y2 - $y1 < $rule(act_space)} {
        fail $primitive box "must be at least [expr {$rule(act_space) / 1000.0}] um on each side"
    }
}

# ------------------------------------------------------------------------------
# Guard primitive
# ------------------------------------------------------------------------------
# params: name, kind (p: P+ ring in the substrate, n: N+ ring in its n-well),
# box {x1 y1 x2 y2} in um, width and pitch in um.
proc dashpair::draw::guard {params} {
    variable size
    set defaults [dict create width [expr {$size(ring) / 1000.0}] pitch [expr {$size(ring_pitch) / 1000.0}]]
    set params [dict merge $defaults $params]
    need guard $params {name kind box width pitch}
    if {[llength [dict get $params box]] != 4} {
        fail guard box "must be four numbers {x1 y1 x2 y2} in um"
    }
    set box {}
    foreach value [dict get $params box] {
        lappend box [nm guard box $value]
    }
    set width [nm guard width [dict get $params width]]
    set pitch [nm guard pitch [dict get $params pitch]]
    ring_check guard [dict get $params kind] $box $width $pitch

    set shapes [ring [dict get $params kind] $box $width $pitch]
    lassign $box x1 y1 x2 y2
    set label [ring_label $box $width]
    return [dict create name [dict get $params name] shapes $shapes labels [list $label] ports {B}]
}
