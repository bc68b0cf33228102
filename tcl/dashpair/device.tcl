# ==============================================================================
# device.tcl : device-level sizing questions answered from the tables
# ==============================================================================
# A device is set up with parameters, asked one of three questions, and read
# back, as CAIRO_SET_PARAM, CAIRO_COMPUTE and CAIRO_GET_PARAM do:
#   w_ids_veg  given l, finger_w, vds, vbs, ids, veg
#   w_ids_vgs  given l, finger_w, vds, vbs, ids, vgs
#   op_w_vgs   given l, finger_w, vds, vbs, w, vgs
# Widths are in um, voltages in V, currents in A, gm and gds in S and
# capacitances in F. A pmos is given and answered in magnitudes.
namespace eval dashpair::device {
    variable folder  build/lut
    variable tables  [dict create]
    variable devices [dict create]
    variable steps   60
    variable lengths {0.13 0.3 0.5 1 2 4}
    variable widths  {1 2 4}
    variable inputs  {type l finger_w vds vbs ids veg vgs w}
    variable outputs {w fingers vgs veg vth ids gm gds cgg cgs cgd cdb csb}
}

proc dashpair::device::fail {param message} {
    return -code error -errorcode [list DASHPAIR DEVICE $param] "device: parameter $param $message"
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
proc dashpair::device::table {type l finger_w} {
    variable folder
    variable tables
    variable lengths
    variable widths
    if {$type ni {nmos pmos}} {
        fail type "must be nmos or pmos, got '$type'"
    }
    if {[lsearch -real $lengths $l] < 0} {
        fail l "must be one of the tabulated lengths [join $lengths {, }] um, got '$l'"
    }
    if {[lsearch -real $widths $finger_w] < 0} {
        fail finger_w "must be one of the tabulated finger widths [join $widths {, }] um, got '$finger_w'"
    }
    set path [dashpair::lut::path $folder $type $l $finger_w]
    if {![dict exists $tables $path]} {
        dict set tables $path [dashpair::lut::read $path]
    }
    return [dict get $tables $path]
}

# Drops every table read so far, so that the next question reads again.
proc dashpair::device::forget {} {
    variable tables
    set tables [dict create]
}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------
# Index of the interval that holds value on an ascending axis.
proc dashpair::device::interval {axis value} {
    set last [expr {[llength $axis] - 2}]
    set low 0
    set high $last
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $axis $middle] <= $value} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

# Monotone cubic (Fritsch and Carlson) through the points, at x. Only the
# secants round the interval are needed.
proc dashpair::device::monotone {xs ys x} {
    set count [llength $xs]
    set k [interval $xs $x]
    set slopes [dict create]
    for {set n [expr {max(0, $k - 1)}]} {$n <= min($count - 2, $k + 1)} {incr n} {
        dict set slopes $n [expr {([lindex $ys $n+1] - [lindex $ys $n]) / double([lindex $xs $n+1] - [lindex $xs $n])}]
    }
    set tangent {}
    foreach n [list $k [expr {$k + 1}]] {
        if {$n == 0} {
            lappend tangent [dict get $slopes 0]
        } elseif {$n == $count - 1} {
            lappend tangent [dict get $slopes [expr {$count - 2}]]
        } else {
            set before [dict get $slopes [expr {$n - 1}]]
            set after [dict get $slopes $n]
            lappend tangent [expr {$before * $after <= 0 ? 0.0 : 2.0 / (1.0 / $before + 1.0 / $after)}]
        }
    }
    lassign $tangent d0 d1
    set x0 [lindex $xs $k]
    set h [expr {double([lindex $xs $k+1] - $x0)}]
    set t [expr {($x - $x0) / $h}]
    set y0 [lindex $ys $k]
    set y1 [lindex $ys $k+1]
    return [expr {(2 * $t ** 3 - 3 * $t ** 2 + 1) * $y0 + ($t ** 3 - 2 * $t ** 2 + $t) * $h * $d0
        + (-2 * $t ** 3 + 3 * $t ** 2) * $y1 + ($t ** 3 - $t ** 2) * $h * $d1}]
}

proc dashpair::device::check_range {param value axis unit} {
    set low [lindex $axis 0]
    set high [lindex $axis end]
    if {![string is double -strict $value] || $value < $low - 1e-9 || $value > $high + 1e-9} {
        fail $param "must lie within the table's $low to $high $unit, got '$value'"
    }
}

# Per-width values of every column at (vgs, vds): monotone cubic in vgs on
# the two vds rows round the point, then linear in vds.
proc dashpair::device::point {table vgs vds} {
    set vgs_axis [dict get $table vgs]
    set vds_axis [dict get $table vds]
    check_range vgs $vgs $vgs_axis V
    check_range vds $vds $vds_axis V
    set vgs [expr {min(max($vgs, [lindex $vgs_axis 0]), [lindex $vgs_axis end])}]
    set vds [expr {min(max($vds, [lindex $vds_axis 0]), [lindex $vds_axis end])}]
    set row [interval $vds_axis $vds]
    set share [expr {($vds - [lindex $vds_axis $row]) / double([lindex $vds_axis $row+1] - [lindex $vds_axis $row])}]
    set values [dict create]
    dict for {column rows} [dict get $table data] {
        set low [monotone $vgs_axis [lindex $rows $row] $vgs]
        set high [monotone $vgs_axis [lindex $rows $row+1] $vgs]
        dict set values $column [expr {$low + $share * ($high - $low)}]
    }
    return $values
}

# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------
# Bisection for the vgs at which f(vgs) = target, f rising in vgs. The
# search stops after a fixed count of halvings.
proc dashpair::device::solve_vgs {table vds function target param} {
    variable steps
    set axis [dict get $table vgs]
    set low [lindex $axis 0]
    set high [lindex $axis end]
    set at_low [{*}$function [point $table $low $vds] $low]
    set at_high [{*}$function [point $table $high $vds] $high]
    if {$target < $at_low || $target > $at_high} {
        fail $param "asks for a vgs outside the table's $low to $high V at vds $vds V (reachable $at_low to $at_high)"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$function [point $table $middle $vds] $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc dashpair::device::overdrive {values vgs} {
    return [expr {$vgs - [dict get $values vth]}]
}

proc dashpair::device::current {values vgs} {
    return [dict get $values id]
}

# Whole units of two fingers, the nearest to the width and at least one.
proc dashpair::device::snap {w finger_w} {
    set units [expr {max(1, round($w / (2.0 * $finger_w)))}]
    return [list [expr {2 * $units * $finger_w}] [expr {2 * $units}]]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
proc dashpair::device::create {name} {
    variable devices
    dict set devices $name [dict create vbs 0]
    return $name
}

proc dashpair::device::set_param {name key value} {
    variable devices
    variable inputs
    if {![dict exists $devices $name]} {
        error "device: no device $name"
    }
    if {$key ni $inputs} {
        fail $key "is not one of [join $inputs {, }]"
    }
    dict set devices $name $key $value
}

proc dashpair::device::get_param {name key} {
    variable devices
    if {![dict exists $devices $name results $key]} {
        error "device: $name holds no result $key; ask a question first"
    }
    return [dict get $devices $name results $key]
}

proc dashpair::device::given {name keys} {
    variable devices
    set device [dict get $devices $name]
    set values {}
    foreach key $keys {
        if {![dict exists $device $key]} {
            fail $key "is missing for $name"
        }
        set value [dict get $device $key]
        if {$key ne "type" && ![string is double -strict $value]} {
            fail $key "must be a number, got '$value'"
        }
        lappend values $value
    }
    set vbs [dict get $device vbs]
    if {![string is double -strict $vbs] || $vbs != 0} {
        fail vbs "must be 0, the only value the tables hold, got '$vbs'"
    }
    return $values
}

# The small-signal set at vgs for a device of width w.
proc dashpair::device::answer {table w fingers vgs vds} {
    set values [point $table $vgs $vds]
    set result [dict create w $w fingers $fingers vgs $vgs vth [dict get $values vth] \
        veg [expr {$vgs - [dict get $values vth]}]]
    foreach column {id gm gds cgg cgs cgd cdb csb} {
        dict set result [expr {$column eq "id" ? "ids" : $column}] [expr {[dict get $values $column] * $w}]
    }
    return $result
}

proc dashpair::device::compute {name question} {
    variable devices
    switch -- $question {
        w_ids_veg {
            lassign [given $name {type l finger_w vds ids veg}] type l finger_w vds ids veg
            set table [table $type $l $finger_w]
            if {$ids <= 0} {fail ids "must be above 0 A, got $ids"}
            set vgs [solve_vgs $table $vds overdrive $veg veg]
            set w [expr {$ids / [dict get [point $table $vgs $vds] id]}]
        }
        w_ids_vgs {
            lassign [given $name {type l finger_w vds ids vgs}] type l finger_w vds ids vgs
            set table [table $type $l $finger_w]
            if {$ids <= 0} {fail ids "must be above 0 A, got $ids"}
            set w [expr {$ids / [dict get [point $table $vgs $vds] id]}]
        }
        op_w_vgs {
            lassign [given $name {type l finger_w vds w vgs}] type l finger_w vds w vgs
            set table [table $type $l $finger_w]
            set units [expr {$w / (2.0 * $finger_w)}]
            if {$w <= 0 || abs($units - round($units)) > 1e-9} {
                fail w "must be a whole number of units of two $finger_w um fingers, got $w um"
            }
            dict set devices $name results [answer $table $w [expr {2 * round($units)}] $vgs $vds]
            return [dict get $devices $name results]
        }
        default {
            error "device: no question $question; ask w_ids_veg, w_ids_vgs or op_w_vgs"
        }
    }

    # the width on the finger grid, and vgs again for the current there
    lassign [snap $w $finger_w] snapped fingers
    set vgs [solve_vgs $table $vds current [expr {$ids / $snapped}] ids]
    dict set devices $name results [answer $table $snapped $fingers $vgs $vds]
    return [dict get $devices $name results]
}
