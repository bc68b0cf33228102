# ==============================================================================
# sizing.tcl : primitive sizing into drawing dictionaries
# ==============================================================================
# Each procedure returns the dictionary that its drawing procedure takes, so
# the result can be drawn, netlisted and signed off as it is. Where a device
# is sized, the device level's answers go into the variable named by the
# last argument.
namespace eval dashpair::sizing {
    # rppd and cap_cmim at tt and 27 C
    variable cap_area       1.5e-15
    variable cap_perimeter  0.04e-15
    variable widest_row     12
}

proc dashpair::sizing::fail {param message} {
    return -code error -errorcode [list DASHPAIR SIZING $param] "sizing: parameter $param $message"
}

proc dashpair::sizing::need {params keys} {
    foreach key $keys {
        if {![dict exists $params $key]} {
            fail $key "is missing"
        }
    }
}

# One device through the device level, by veg or by vgs.
proc dashpair::sizing::device {params} {
    set device [dashpair::device::create sizing]
    foreach key {type l finger_w vds ids} {
        dashpair::device::set_param $device $key [dict get $params $key]
    }
    if {[dict exists $params veg] == [dict exists $params vgs]} {
        fail veg "or vgs must be given, and not both"
    }
    if {[dict exists $params veg]} {
        dashpair::device::set_param $device veg [dict get $params veg]
        return [dashpair::device::compute $device w_ids_veg]
    }
    dashpair::device::set_param $device vgs [dict get $params vgs]
    return [dashpair::device::compute $device w_ids_vgs]
}

# The device level again at a given number of fingers, for the current asked.
proc dashpair::sizing::refit {params fingers} {
    set device [dashpair::device::create sizing]
    foreach key {type l finger_w vds ids} {
        dashpair::device::set_param $device $key [dict get $params $key]
    }
    set w [expr {$fingers * [dict get $params finger_w]}]
    set table [dashpair::device::table [dict get $params type] [dict get $params l] [dict get $params finger_w]]
    set vgs [dashpair::device::solve_vgs $table [dict get $params vds] dashpair::device::current \
        [expr {[dict get $params ids] / $w}] ids]
    dashpair::device::set_param $device w $w
    dashpair::device::set_param $device vgs $vgs
    return [dashpair::device::compute $device op_w_vgs]
}

# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------
# params: name, type, l, finger_w, ids (a side), veg or vgs, vds; optional
# rows, dummies, gates. Fingers a side go up to a multiple of 4.
proc dashpair::sizing::pair {params {answer_var {}}} {
    need $params {name type l finger_w ids vds}
    set found [device $params]
    set fingers [expr {4 * int(ceil([dict get $found fingers] / 4.0))}]
    set found [refit $params $fingers]
    if {$answer_var ne {}} {
        upvar 1 $answer_var answer
        set answer $found
    }
    set result [dict create name [dict get $params name] type [dict get $params type] \
        w [dict get $params finger_w] l [dict get $params l] fingers $fingers]
    foreach key {rows dummies gates} {
        if {[dict exists $params $key]} {
            dict set result $key [dict get $params $key]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Mirrors
# ------------------------------------------------------------------------------
# params: name, type, l, finger_w, ids (the current of one ratio unit), veg
# or vgs, vds, ratio (2 or 3 counts); optional diode, gates, sources,
# dummies. Each
# ratio unit becomes the whole number of drawn units that carries its
# current, and the rows are the fewest that place the counts within the
# widest row; vgs is found again at the drawn width.
proc dashpair::sizing::mirror {params {answer_var {}}} {
    variable widest_row
    need $params {name type l finger_w ids vds ratio}
    set ratio [dict get $params ratio]
    if {[catch {llength $ratio} length] || $length ni {2 3}} {
        fail ratio "must list 2 or 3 counts, got '$ratio'"
    }
    foreach count $ratio {
        if {![string is integer -strict $count] || $count < 1} {
            fail ratio "must hold whole counts of at least 1, got '$ratio'"
        }
    }
    set found [device $params]
    set primitive [expr {$length == 2 ? "mirror2" : "mirror3"}]
    set names [lrange {1 2 3} 0 $length-1]

    # Drawn units a ratio unit: the count that carries the current, or the
    # next ones up where that count has no placement, such as 2:1:1 in
    # single units.
    set first [expr {[dict get $found fingers] / 2}]
    set placed {}
    for {set per_unit $first} {$per_unit <= $first + 3 && $placed eq {}} {incr per_unit} {
        set units [lmap count $ratio {expr {$count * $per_unit}}]
        set total [tcl::mathop::+ {*}$units]
        for {set rows [expr {max(1, ($total + $widest_row - 1) / $widest_row)}]} {$rows <= 6} {incr rows} {
            if {![catch {dashpair::draw::centroid_grid $primitive $names $units $rows} grid]
                && [llength [lindex $grid 0]] <= $widest_row} {
                set placed $rows
                break
            }
        }
    }
    if {$placed eq {}} {
        fail ratio "gives units [join [lmap count $ratio {expr {$count * $first}}] :] and up, which no row count up to 6 places within $widest_row units a row"
    }
    incr per_unit -1
    set found [refit $params [expr {2 * $per_unit}]]
    if {$answer_var ne {}} {
        upvar 1 $answer_var answer
        set answer $found
    }
    set result [dict create name [dict get $params name] type [dict get $params type] \
        w [dict get $params finger_w] l [dict get $params l] units $units rows $placed]
    foreach key {diode gates sources dummies} {
        if {[dict exists $params $key]} {
            dict set result $key [dict get $params $key]
        }
    }
    return $result
}

proc dashpair::sizing::mirror2 {params {answer_var {}}} {
    if {$answer_var ne {}} {upvar 1 $answer_var answer}
    return [mirror_of 2 $params [expr {$answer_var eq {} ? {} : "answer"}]]
}

proc dashpair::sizing::mirror3 {params {answer_var {}}} {
    if {$answer_var ne {}} {upvar 1 $answer_var answer}
    return [mirror_of 3 $params [expr {$answer_var eq {} ? {} : "answer"}]]
}

proc dashpair::sizing::mirror_of {devices params answer_var} {
    need $params ratio
    if {[llength [dict get $params ratio]] != $devices} {
        fail ratio "of a mirror of $devices devices must list $devices counts, got '[dict get $params ratio]'"
    }
    if {$answer_var eq {}} {
        return [mirror $params]
    }
    upvar 1 $answer_var answer
    return [mirror $params answer]
}

# ------------------------------------------------------------------------------
# Passive pairs
# ------------------------------------------------------------------------------
# One rppd segment in ngspice at tt and 27 C, in Ohm.
proc dashpair::sizing::segment {w l folder} {
    set deck [join [list "* one rppd segment" ".lib cornerRES.lib res_typ" \
        "V1 a 0 0.05" "X1 a 0 0 rppd w=${w}u l=${l}u" \
        ".control" "op" "let r = -0.05 / i(v1)" "echo r_ohm = \$&r" ".endc" ".end"] \n]
    return [dashpair::sim::figure [dashpair::sim::run $deck $folder] r_ohm]
}

# params: name, w, l (the unit segment, um), r (resistor A, Ohm); optional
# ratio and dummies. The ratio is one value for a pair (B over A), two for a
# triple (B over A, then C over A) or three for a quad (D over A too), each
# 1, 2, 1/2, 3/2 or 2/3, so that every resistor is drawn in series from the
# same unit. Segments of A are the nearest whole count for r, taken up to a
# multiple of every denominator, so that 5 segments of A become 6 beside a
# 2/3 resistor of 4.
namespace eval dashpair::sizing {
    variable ratios {1 {1 1} 2 {2 1} 1/2 {1 2} 3/2 {3 2} 2/3 {2 3}}
}

proc dashpair::sizing::rpair {params {folder build/sizing/segment}} {
    variable ratios
    need $params {name w l r}
    set r [dict get $params r]
    if {![string is double -strict $r] || $r <= 0} {
        fail r "must be a resistance above 0 Ohm, got '$r'"
    }
    set ratio [expr {[dict exists $params ratio] ? [dict get $params ratio] : 1}]
    if {[catch {llength $ratio} length] || $length ni {1 2 3}} {
        fail ratio "must be one value for a pair, two for a triple or three for a quad, got '$ratio'"
    }
    set step 1
    foreach value $ratio {
        if {![dict exists $ratios $value]} {
            fail ratio "must hold values of [join [dict keys $ratios] {, }], got '$ratio'"
        }
        set below [lindex [dict get $ratios $value] 1]
        if {$step % $below} {
            set step [expr {$step * $below}]
        }
    }
    set unit [segment [dict get $params w] [dict get $params l] $folder]
    set count [expr {max(1, round($r / $unit))}]
    set count [expr {$step * (($count + $step - 1) / $step)}]

    # the others from the same unit, each count times its ratio
    set segments [list $count]
    foreach value $ratio {
        lassign [dict get $ratios $value] above below
        lappend segments [expr {$count * $above / $below}]
    }
    set result [dict create name [dict get $params name] w [dict get $params w] l [dict get $params l] \
        segments $segments]
    if {[dict exists $params dummies]} {
        dict set result dummies [dict get $params dummies]
    }
    return $result
}

# params: name, unit (um), c (a side, F); optional rows, dummies. Units a
# side are the nearest whole count for c from the kit's area and perimeter
# capacitance, and even so that two rows place them.
proc dashpair::sizing::cpair {params} {
    variable cap_area
    variable cap_perimeter
    need $params {name unit c}
    set c [dict get $params c]
    if {![string is double -strict $c] || $c <= 0} {
        fail c "must be a capacitance above 0 F, got '$c'"
    }
    set side [dict get $params unit]
    set per_unit [expr {$cap_area * $side * $side + $cap_perimeter * 4 * $side}]
    set count [expr {max(2, 2 * round($c / $per_unit / 2.0))}]
    set rows [expr {[dict exists $params rows] ? [dict get $params rows] : ($count >= 16 ? 4 : 2)}]
    set result [dict create name [dict get $params name] unit $side units $count rows $rows]
    if {[dict exists $params dummies]} {
        dict set result dummies [dict get $params dummies]
    }
    return $result
}
