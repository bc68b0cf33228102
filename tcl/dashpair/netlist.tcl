# ==============================================================================
# netlist.tcl : SPICE subcircuits from the primitives' parameters
# ==============================================================================
namespace eval dashpair::netlist {
    variable model
    array set model {
        nmos  sg13_lv_nmos
        pmos  sg13_lv_pmos
    }
}

proc dashpair::netlist::um {nm} {
    return [format %gu [expr {$nm / 1000.0}]]
}

# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------
proc dashpair::netlist::pair {params} {
    variable model
    set spec [dashpair::draw::pair_spec $params]
    set device $model([dict get $spec type])
    set fingers [dict get $spec fingers]
    set w [dict get $spec w]
    set l [um [dict get $spec l]]
    set spare [llength [lsearch -all -exact [concat {*}[dashpair::draw::pair_units $spec]] dummy]]
    set dummies [expr {2 * [dict get $spec dummies] * [dict get $spec rows] + 2 * $spare}]
    if {[dict get $spec gates] eq "joined"} {
        lassign {G G} ga gb
    } else {
        lassign {GA GB} ga gb
    }
    set lines [list ".subckt [dict get $spec name] [dict get $spec ports]"]
    lappend lines "XA DA $ga S B $device w=[um [expr {$fingers * $w}]] l=$l ng=$fingers"
    lappend lines "XB DB $gb S B $device w=[um [expr {$fingers * $w}]] l=$l ng=$fingers"
    lappend lines "XDUMMY S S S B $device w=[um [expr {$dummies * $w}]] l=$l ng=$dummies"
    lappend lines ".ends [dict get $spec name]"
    return [join $lines \n]
}

# A unit is two fingers, and the dummy units that the placement leaves join
# the end dummies on the source. With separate sources the end dummies of a
# row share the source of the unit beside them.
proc dashpair::netlist::mirror {primitive params} {
    variable model
    set spec [dashpair::draw::mirror_spec $primitive $params]
    set device $model([dict get $spec type])
    set w [dict get $spec w]
    set l [um [dict get $spec l]]
    set grid [dashpair::draw::centroid_grid $primitive [dict get $spec devices] [dict get $spec units] [dict get $spec rows]]
    set spare [llength [lsearch -all -exact [concat {*}$grid] dummy]]
    set dummies [expr {2 * [dict get $spec dummies] * [dict get $spec rows] + 2 * $spare}]
    set lines [list ".subckt [dict get $spec name] [dict get $spec ports]"]
    foreach name [dict get $spec devices] units [dict get $spec units] {
        set fingers [expr {2 * $units}]
        set drain [dict get $spec drain_net $name]
        set gate [dict get $spec gate_net $name]
        set source [dict get $spec source_net $name]
        lappend lines "X$name $drain $gate $source B $device w=[um [expr {$fingers * $w}]] l=$l ng=$fingers"
    }
    if {[dict get $spec sources] eq "separate"} {
        # the end dummies of each row, on the sources of its end units
        set ends [dict create]
        foreach row $grid {
            set real [lsearch -all -inline -not -exact $row dummy]
            foreach unit [list [lindex $real 0] [lindex $real end]] {
                dict incr ends [dict get $spec source_net $unit] [dict get $spec dummies]
            }
            foreach unit $row index [lsearch -all $row *] {
                if {$unit eq "dummy"} {
                    dict incr ends [dict get $spec source_net [dashpair::draw::spare_source $row $index]] 2
                }
            }
        }
        dict for {source count} $ends {
            lappend lines "XDUMMY$source $source $source $source B $device w=[um [expr {$count * $w}]] l=$l ng=$count"
        }
    } else {
        lappend lines "XDUMMY S S S B $device w=[um [expr {$dummies * $w}]] l=$l ng=$dummies"
    }
    lappend lines ".ends [dict get $spec name]"
    return [join $lines \n]
}

proc dashpair::netlist::mirror2 {params} {
    return [mirror mirror2 $params]
}

proc dashpair::netlist::mirror3 {params} {
    return [mirror mirror3 $params]
}

# One rppd a segment, in the order of the drawing, with the dummies on the ring.
proc dashpair::netlist::rpair {params} {
    set layout [dashpair::draw::rpair $params]
    set spec [dict get $layout spec]
    set size "w=[um [dict get $spec w]] l=[um [dict get $spec l]]"
    set ends [dict create]
    set taken [dict create dummy 0]
    foreach side [dict get $spec sides] segments [dict get $spec segments] parallel [dict get $spec parallel] {
        dict set ends $side [dashpair::draw::rpair_nets $side $segments $parallel]
        dict set taken $side 0
    }
    set lines [list ".subckt [dict get $spec name] [dict get $spec ports]"]
    foreach role [dict get $layout grid] {
        set n [dict get $taken $role]
        dict incr taken $role
        if {$role eq "dummy"} {
            lappend lines "XDUMMY$n B B B rppd $size"
        } else {
            lappend lines "X$role$n [join [lindex [dict get $ends $role] $n]] B rppd $size"
        }
    }
    lappend lines ".ends [dict get $spec name]"
    return [join $lines \n]
}

# Every unit is its own cap_cmim, top plate first, and the dummy units have
# both plates on the ring.
proc dashpair::netlist::cpair {params} {
    set spec [dashpair::draw::cpair_spec $params]
    set cells [concat {*}[dashpair::draw::cpair_grid $spec]]
    set side [um [dict get $spec unit]]
    set lines [list ".subckt [dict get $spec name] [dict get $spec ports]"]
    foreach {role prefix plates} {A XA {TA BA} B XB {TB BB} dummy XD {B B}} {
        set count [llength [lsearch -all -exact $cells $role]]
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "$prefix$index $plates cap_cmim w=$side l=$side"
        }
    }
    lappend lines ".ends [dict get $spec name]"
    return [join $lines \n]
}

proc dashpair::netlist::guard {params} {
    dashpair::draw::guard $params
    set name [dict get $params name]
    return [join [list ".subckt $name B" ".ends $name"] \n]
}

# ------------------------------------------------------------------------------
# Cell files
# ------------------------------------------------------------------------------
proc dashpair::netlist::write {cell path source} {
    set text [dashpair::netlist::[dict get $cell primitive] [dict get $cell params]]
    set name [dict get $cell params name]
    set handle [open $path w]
    puts $handle "* $name : written by tcl/dashpair/netlist.tcl from $source"
    puts $handle $text
    puts $handle ".end"
    close $handle
}
