# ==============================================================================
# layout_helpers.tcl : centroid, ring and error helpers for the layout tests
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
# Parameter errors
# ------------------------------------------------------------------------------
proc param_error {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [lindex [dict get $options -errorcode] 2] $message]
}
