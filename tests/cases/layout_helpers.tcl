# ==============================================================================
# layout_helpers.tcl : shape, value, ring and error helpers for layout tests
# ==============================================================================

# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------
proc centroid {fingers role} {
    set sx 0
    set sy 0
    set n 0
    foreach finger $fingers {
        lassign $finger name x row y
        if {$name ne $role} continue
        incr sx $x
        incr sy $y
        incr n
    }
    return [list $n [expr {double($sx) / $n}] [expr {double($sy) / $n}]]
}

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------
proc ring_faults {shapes kind} {
    lassign [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}] diffusion contact
    set sides [lsort -command {apply {{a b} {expr {[lindex $a 2] - [lindex $b 2]}}}} \
        [lmap shape $shapes {expr {[lindex $shape 0] eq $diffusion ? $shape : [continue]}}]]
    set faults {}
    if {[llength $sides] != 4} {
        return [list "[llength $sides] ring pieces"]
    }
    lassign $sides bottom left_or_right_1 left_or_right_2 top
    foreach side [list $left_or_right_1 $left_or_right_2] {
        if {[lindex $side 2] > [lindex $bottom 4] || [lindex $side 4] < [lindex $top 2]} {
            lappend faults "gap at [lrange $side 1 4]"
        }
    }
    set cuts [lmap shape $shapes {expr {[lindex $shape 0] eq $contact ? $shape : [continue]}}]
    foreach a $cuts {
        set inside 0
        foreach side $sides {
            if {[lindex $a 1] - [lindex $side 1] >= 70 && [lindex $side 3] - [lindex $a 3] >= 70
                && [lindex $a 2] - [lindex $side 2] >= 70 && [lindex $side 4] - [lindex $a 4] >= 70} {
                set inside 1
            }
        }
        if {!$inside} {lappend faults "contact [lrange $a 1 4] not enclosed"}
        foreach b $cuts {
            if {$a eq $b} continue
            set dx [expr {max([lindex $a 1] - [lindex $b 3], [lindex $b 1] - [lindex $a 3])}]
            set dy [expr {max([lindex $a 2] - [lindex $b 4], [lindex $b 2] - [lindex $a 4])}]
            if {max($dx, $dy) < 180} {lappend faults "contacts [lrange $a 1 4] and [lrange $b 1 4] too close"}
        }
    }
    return $faults
}

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
proc shapes_on {layout layer} {
    return [lmap shape [dict get $layout shapes] {expr {[lindex $shape 0] eq $layer ? $shape : [continue]}}]
}

# Segment bodies from the left, each with its role from the drawing.
proc bodies {layout} {
    set found [lsort -integer -index 1 [shapes_on $layout pres]]
    return [lmap body $found role [dict get $layout grid] {list $role {*}[lrange $body 1 4]}]
}

# ------------------------------------------------------------------------------
# Resistor values
# ------------------------------------------------------------------------------
# Resistance between a side's two ports in units, from its netlist lines, by
# joining series segments and parallel strings. Fails on any other shape.
proc side_units {netlist side} {
    set edges {}
    foreach line [split $netlist \n] {
        if {[regexp "^X${side}\\d+ (\\S+) (\\S+) B rppd" $line -> a b]} {
            lappend edges [list $a $b 1.0]
        }
    }
    for {set pass 0} {$pass < 100} {incr pass} {
        set degree [dict create]
        foreach edge $edges {
            foreach node [lrange $edge 0 1] {
                dict incr degree $node
            }
        }
        set inner [lmap {node count} $degree {expr {$count == 2 && $node ni [list ${side}1 ${side}2] ? $node : [continue]}}]
        if {[llength $inner]} {
            set node [lindex $inner 0]
            set pair [lmap edge $edges {expr {$node in [lrange $edge 0 1] ? $edge : [continue]}}]
            set rest [lmap edge $edges {expr {$node in [lrange $edge 0 1] ? [continue] : $edge}}]
            set ends [lmap edge $pair {lindex [lsearch -all -inline -not -exact [lrange $edge 0 1] $node] 0}]
            set edges [concat $rest [list [list {*}$ends [expr {[lindex $pair 0 2] + [lindex $pair 1 2]}]]]]
            continue
        }
        if {[llength $edges] == 1} {
            return [format %.4g [lindex $edges 0 2]]
        }
        set conductance 0.0
        foreach edge $edges {
            if {[lsort [lrange $edge 0 1]] ne [list ${side}1 ${side}2]} {
                return "not series-parallel"
            }
            set conductance [expr {$conductance + 1.0 / [lindex $edge 2]}]
        }
        return [format %.4g [expr {1.0 / $conductance}]]
    }
    return "no answer in 100 passes"
}

# ------------------------------------------------------------------------------
# Parameter errors
# ------------------------------------------------------------------------------
proc param_error {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [lindex [dict get $options -errorcode] 2] $message]
}
