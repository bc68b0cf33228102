# ==============================================================================
# layout.tcl : band stack and budgets of a drawn block
# ==============================================================================
namespace eval dashpair::layout {
    variable keys {outline axis bands instances lanes twins ports}

    # Section 6.4 of the plan, and the footprint line of section 2.5
    variable budgets {
        area_um2      {max 20000}
        width_um      {max 100}
        utilisation   {min 55}
        footprint_um2 {max 12000}
    }
}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
# The drawing's record holds one "key value" line a key after its comment.
proc dashpair::layout::read {path} {
    variable keys
    if {![file isfile $path]} {
        error "layout: no drawing record at $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set record [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} count] || $count != 2} {
            error "layout: $path line $number is not a key and a value"
        }
        lassign $line key value
        if {$key ni $keys} {
            error "layout: $path line $number holds an unknown key '$key'"
        }
        dict set record $key $value
    }
    foreach key $keys {
        if {![dict exists $record $key]} {
            error "layout: $path holds no $key"
        }
    }
    return $record
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Sizes in um and um2: each group's rows, width, height and footprint, each
# band's height, and the block's outline, footprint sum and utilisation.
proc dashpair::layout::summary {record} {
    set groups [dict create]
    set sum 0.0
    foreach instance [dict get $record instances] {
        lassign [dict get $instance box] x1 y1 x2 y2
        set width [expr {($x2 - $x1) / 1000.0}]
        set height [expr {($y2 - $y1) / 1000.0}]
        if {$width <= 0 || $height <= 0} {
            error "layout: group [dict get $instance name] has an empty box"
        }
        set params [dict get $instance params]
        set rows [expr {[dict exists $params rows] ? [dict get $params rows] : 1}]
        set footprint [expr {$width * $height}]
        set sum [expr {$sum + $footprint}]
        dict set groups [dict get $instance name] [dict create primitive [dict get $instance primitive] \
            rows $rows width $width height $height footprint $footprint]
    }
    set bands {}
    foreach band [dict get $record bands] {
        set tallest 0.0
        foreach name [dict get $band groups] {
            if {![dict exists $groups $name]} {
                error "layout: band group $name is no instance of the record"
            }
            set tallest [expr {max($tallest, [dict get $groups $name height])}]
        }
        lappend bands [dict create groups [dict get $band groups] height $tallest \
            top [expr {[dict get $band top] / 1000.0}] bottom [expr {[dict get $band bottom] / 1000.0}]]
    }
    lassign [dict get $record outline] x1 y1 x2 y2
    set width [expr {($x2 - $x1) / 1000.0}]
    set height [expr {($y2 - $y1) / 1000.0}]
    set area [expr {$width * $height}]
    if {$area <= 0} {
        error "layout: the outline is empty"
    }
    return [dict create groups $groups bands $bands width_um $width height_um $height area_um2 $area \
        footprint_um2 $sum utilisation [expr {100.0 * $sum / $area}]]
}

# Each budget line as {name limit value state}.
proc dashpair::layout::judge {summary} {
    variable budgets
    set lines {}
    dict for {name bound} $budgets {
        lassign $bound kind limit
        set value [dict get $summary $name]
        set holds [expr {$kind eq "max" ? $value <= $limit : $value >= $limit}]
        lappend lines [list $name [expr {$kind eq "max" ? "≤ $limit" : "≥ $limit"}] $value [expr {$holds ? "holds" : "unmet"}]]
    }
    return $lines
}
