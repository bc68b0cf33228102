# ==============================================================================
# mirror.tcl : two- and three-device common-centroid mirrors
# ==============================================================================

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# Required: name, type (nmos or pmos), w (finger width, 1, 2 or 4 um), l (um),
# units (two-finger units of each device, first device first). Optional: rows,
# dummies (fingers a row end), diode (1 ties the first drain to its gate),
# gates (mirror3 only: common, or separate for the first device), sources
# (common, or separate: a source net S1, S2, S3 a device, each unit on an
# active island of its own, for source resistors outside the group),
# ring_width and ring_pitch (um).
proc dashpair::draw::mirror_spec {primitive params} {
    variable size
    set devices [expr {$primitive eq "mirror2" ? 2 : 3}]
    set defaults [dict create rows 1 dummies 2 diode 0 sources common \
        ring_width [expr {$size(ring) / 1000.0}] ring_pitch [expr {$size(ring_pitch) / 1000.0}]]
    set keys {name type w l units rows dummies diode sources ring_width ring_pitch}
    if {$devices == 3} {
        dict set defaults gates common
        lappend keys gates
    }
    set params [dict merge $defaults $params]
    need $primitive $params $keys

    set spec [dict create name [dict get $params name] primitive $primitive]
    dict set spec type [choice $primitive type [dict get $params type] {nmos pmos}]
    set w [dict get $params w]
    if {![string is double -strict $w] || $w ni {1 2 4 1.0 2.0 4.0}} {
        fail $primitive w "must be a finger width of 1, 2 or 4 um, got '$w'"
    }
    dict set spec w [nm $primitive w $w]
    set l [nm $primitive l [dict get $params l]]
    if {$l < 130 || $l > 10000} {
        fail $primitive l "must lie between 0.13 and 10 um, got [dict get $params l] um"
    }
    dict set spec l $l
    set units [dict get $params units]
    if {[catch {llength $units} length] || $length != $devices} {
        fail $primitive units "must list $devices unit counts, got '$units'"
    }
    dict set spec units [lmap count $units {count $primitive units $count}]
    dict set spec rows [count $primitive rows [dict get $params rows]]
    if {[dict get $spec rows] > 6} {
        fail $primitive rows "must be 6 or fewer, got [dict get $spec rows]"
    }
    dict set spec dummies [count $primitive dummies [dict get $params dummies]]
    dict set spec diode [choice $primitive diode [dict get $params diode] {0 1}]
    dict set spec gates [expr {$devices == 3 ? [choice $primitive gates [dict get $params gates] {common separate}] : "common"}]
    dict set spec sources [choice $primitive sources [dict get $params sources] {common separate}]
    dict set spec ring_width [nm $primitive ring_width [dict get $params ring_width]]
    dict set spec ring_pitch [nm $primitive ring_pitch [dict get $params ring_pitch]]

    # nets of each device and the ports
    set names [lrange {1 2 3} 0 $devices-1]
    set separate [expr {[dict get $spec gates] eq "separate"}]
    set gate_net [dict create]
    set drain_net [dict create]
    foreach name $names {
        dict set gate_net $name [expr {$separate && $name == 1 ? "G1" : "G"}]
        dict set drain_net $name D$name
    }
    if {[dict get $spec diode]} {
        dict set drain_net 1 [dict get $gate_net 1]
    }
    set drains [lmap name $names {expr {[string match D* [dict get $drain_net $name]] ? [dict get $drain_net $name] : [continue]}}]
    set gates [lsort -unique [dict values $gate_net]]
    set source_net [dict create]
    foreach name $names {
        dict set source_net $name [expr {[dict get $spec sources] eq "separate" ? "S$name" : "S"}]
    }
    dict set spec devices $names
    dict set spec drain_net $drain_net
    dict set spec gate_net $gate_net
    dict set spec source_net $source_net
    dict set spec ports [concat $drains $gates [lsort -unique [dict values $source_net]] B]
    return $spec
}

# ------------------------------------------------------------------------------
# Mirror primitives
# ------------------------------------------------------------------------------
# Track orders turn by one place a row, so over the rows each device's drain
# track takes each slot in turn.
proc dashpair::draw::mirror {primitive params} {
    set spec [mirror_spec $primitive $params]
    set names [dict get $spec devices]
    set grid [centroid_grid $primitive $names [dict get $spec units] [dict get $spec rows]]
    set drain_order [lmap name $names {dict get $spec drain_net $name}]
    if {[dict get $spec sources] eq "separate"} {
        lappend drain_order {*}[lmap name $names {dict get $spec source_net $name}]
    }
    set gate_order [lsort -unique [dict values [dict get $spec gate_net]]]
    set rows {}
    set turn 0
    foreach units $grid {
        set drains [concat [lrange $drain_order $turn end] [lrange $drain_order 0 $turn-1]]
        set at [expr {$turn % [llength $gate_order]}]
        set gates [concat [lrange $gate_order $at end] [lrange $gate_order 0 $at-1]]
        lappend rows [dict create units $units drains $drains gates $gates]
        set turn [expr {($turn + 1) % [llength $drain_order]}]
    }
    set order [concat [expr {[dict get $spec sources] eq "separate" ? {} : "S"}] \
        [lsearch -all -inline -not -regexp [dict get $spec ports] {^(G|G1|S|B)$}] $gate_order]
    set layout [unit_block $primitive $spec $rows [dict get $spec drain_net] [dict get $spec gate_net] $order]
    dict set layout grid $grid
    return $layout
}

proc dashpair::draw::mirror2 {params} {
    return [mirror mirror2 $params]
}

proc dashpair::draw::mirror3 {params} {
    return [mirror mirror3 $params]
}
