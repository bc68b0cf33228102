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
    set defaults [dict create pattern ABBA rows 1 dummies 2 gates separate drain_gap 0 \
        ring_width [expr {$size(ring) / 1000.0}] ring_pitch [expr {$size(ring_pitch) / 1000.0}]]
    set params [dict merge $defaults $params]
    need pair $params {name type w l fingers pattern rows dummies gates drain_gap ring_width ring_pitch}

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
    dict set spec rows [choice pair rows [dict get $params rows] {1 2 4 6}]
    dict set spec dummies [count pair dummies [dict get $params dummies]]
    dict set spec gates [choice pair gates [dict get $params gates] {separate joined}]
    # extra space between a row's A and B drain tracks, against their coupling
    set gap [nm pair drain_gap [dict get $params drain_gap]]
    if {$gap < 0 || $gap > 1000} {
        fail pair drain_gap "must lie between 0 and 1 um, got [dict get $params drain_gap] um"
    }
    dict set spec drain_gap $gap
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
# Four and six rows take the mirrors' common-centroid grid, whose spare cells
# are dummy units tied to the source.
proc dashpair::draw::pair_units {spec} {
    set units [expr {[dict get $spec fingers] / 2}]
    set rows [dict get $spec rows]
    if {$rows == 1} {
        return [list [lrepeat [expr {$units / 2}] A B B A]]
    }
    if {$rows > 2} {
        return [centroid_grid pair {A B} [list $units $units] $rows fingers]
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
# Pair primitive
# ------------------------------------------------------------------------------
# The first row puts A's tracks nearest the active and the second row B's, so
# both devices see the same track lengths. In four rows or a multiple of
# four, rows go A, A, B, B instead: each drain face, where two rows meet with
# their drain tracks, then holds DA DB DB DA or DB DA DA DB, two borders of A
# beside B where A, B, A, B holds three, and A and B still lie nearest the
# active in as many rows each.
proc dashpair::draw::pair {params} {
    set spec [pair_spec $params]
    set joined [expr {[dict get $spec gates] eq "joined"}]
    set gate_net [expr {$joined ? {A G B G} : {A GA B GB}}]
    set rows {}
    set grid [pair_units $spec]
    set in_twos [expr {[llength $grid] % 4 == 0}]
    set first A
    set index 0
    foreach units $grid {
        set second [string map {A B B A} $first]
        set gates [expr {$joined ? {G} : [list G$first G$second]}]
        lappend rows [dict create units $units drains [list D$first D$second] gates $gates]
        incr index
        if {$in_twos && $index % 2} {
            set second $first
        }
        set first $second
    }
    set order [expr {$joined ? {S DA DB G} : {S DA DB GA GB}}]
    return [unit_block pair $spec $rows {A DA B DB} $gate_net $order]
}
