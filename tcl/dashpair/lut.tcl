# ==============================================================================
# lut.tcl : read the devices' operating-point tables
# ==============================================================================
namespace eval dashpair::lut {
    variable kit        ihp-sg13g2
    variable columns    {vgs vds id vth gm gds cgg cgs cgd cdb csb}
    variable keys       {kit corner temp generator device type l finger_w ng w units columns}
    variable numeric    {temp l finger_w ng w}
    variable types      {nmos pmos}
    variable number     {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable tolerance  1e-6
}

proc dashpair::lut::path {folder type l finger_w} {
    variable types
    if {$type ni $types} {
        error "lut: device type '$type' is neither nmos nor pmos"
    }
    return [file join $folder [format {%s_l%g_w%g.tsv} $type $l $finger_w]]
}

proc dashpair::lut::fail {path line message} {
    if {$line eq ""} {
        error "lut: $path: $message"
    }
    error "lut: $path line $line: $message"
}

# An axis has at least two points and one constant step up.
proc dashpair::lut::axis {path name values} {
    variable tolerance
    if {[llength $values] < 2} {
        fail $path "" "$name has [llength $values] point, fewer than 2"
    }
    set step [expr {[lindex $values 1] - [lindex $values 0]}]
    if {$step <= $tolerance} {
        fail $path "" "$name does not ascend at [lindex $values 0] V"
    }
    for {set index 2} {$index < [llength $values]} {incr index} {
        set next [expr {[lindex $values $index] - [lindex $values $index-1]}]
        if {abs($next - $step) > $tolerance} {
            fail $path "" "$name step of [format %.6g $next] V at [lindex $values $index] V differs from [format %.6g $step] V; the grid is not regular"
        }
    }
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
# Data rows come with vds outer and vgs inner, both ascending, so a row's
# place in the file fixes the grid point it must hold.
proc dashpair::lut::read {path} {
    variable kit
    variable columns
    variable keys
    variable numeric
    variable types
    variable number
    variable tolerance

    if {![file isfile $path]} {
        fail $path "" "no such table"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    # Header and rows
    set header [dict create]
    set rows {}
    set lines {}
    set index 0
    foreach line [split $text \n] {
        incr index
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {[llength $rows] > 0} {
                fail $path $index "header line after the data"
            }
            if {![regexp {^#\s*(\S+)\s+(.*\S)$} $line -> key value]} {
                fail $path $index "header line is not '# key value'"
            }
            if {[dict exists $header $key]} {
                fail $path $index "header key $key is given twice"
            }
            dict set header $key $value
            continue
        }
        # A line of numbers is a Tcl list, and reads much faster as one.
        if {[catch {lrange $line 0 end} fields]} {
            fail $path $index "line is not whitespace-separated numbers"
        }
        if {[llength $fields] != [llength $columns]} {
            fail $path $index "[llength $fields] fields, not [llength $columns]"
        }
        # Tcl takes nan, inf and hex as doubles, so only a line of digits,
        # signs, points and exponents skips the number pattern.
        set clean [expr {![regexp {[^-+.eE0-9 \t]} $line]}]
        foreach field $fields {
            if {!($clean && [string is double -strict $field]) && ![regexp $number $field]} {
                fail $path $index "field '$field' is not a number"
            }
        }
        lappend rows $fields
        lappend lines $index
    }

    # Header values
    foreach key $keys {
        if {![dict exists $header $key]} {
            fail $path "" "header key $key is missing"
        }
    }
    if {[dict get $header kit] ne $kit} {
        fail $path "" "kit is [dict get $header kit], not $kit"
    }
    if {[dict get $header columns] ne $columns} {
        fail $path "" "columns are '[dict get $header columns]', not '$columns'"
    }
    foreach key $numeric {
        if {![regexp $number [dict get $header $key]]} {
            fail $path "" "header $key '[dict get $header $key]' is not a number"
        }
    }
    if {[dict get $header type] ni $types} {
        fail $path "" "device type '[dict get $header type]' is neither nmos nor pmos"
    }
    set w [dict get $header w]
    set expected [expr {[dict get $header ng] * [dict get $header finger_w]}]
    if {abs($w - $expected) > $tolerance * $expected} {
        fail $path "" "w $w is not ng times finger_w ($expected)"
    }

    # Axes
    if {[llength $rows] == 0} {
        fail $path "" "no data rows"
    }
    set first [lindex $rows 0 1]
    set vgs {}
    foreach row $rows {
        if {abs([lindex $row 1] - $first) > $tolerance} {
            break
        }
        lappend vgs [lindex $row 0]
    }
    axis $path vgs $vgs
    set count [llength $vgs]
    set vds {}
    for {set index 0} {$index < [llength $rows]} {incr index $count} {
        lappend vds [lindex $rows $index 1]
    }

    # Grid
    set index 0
    foreach row $rows line $lines {
        set want_vgs [lindex $vgs [expr {$index % $count}]]
        set want_vds [lindex $vds [expr {$index / $count}]]
        if {abs([lindex $row 0] - $want_vgs) > $tolerance || abs([lindex $row 1] - $want_vds) > $tolerance} {
            fail $path $line "point (vds [lindex $row 1], vgs [lindex $row 0]) where (vds $want_vds, vgs $want_vgs) belongs; the grid is not complete and regular"
        }
        incr index
    }
    if {[llength $rows] % $count != 0} {
        fail $path [lindex $lines end] "the last vds holds [expr {[llength $rows] % $count}] of $count vgs points; the grid is not complete"
    }
    axis $path vds $vds

    # Columns by vds, then vgs
    set data [dict create]
    foreach name [lrange $columns 2 end] {
        dict set data $name {}
    }
    for {set start 0} {$start < [llength $rows]} {incr start $count} {
        set block [lrange $rows $start [expr {$start + $count - 1}]]
        set column 2
        foreach name [lrange $columns 2 end] {
            dict lappend data $name [lmap row $block {lindex $row $column}]
            incr column
        }
    }

    set table [dict create]
    foreach key {kit corner temp generator device type l finger_w ng w} {
        dict set table $key [dict get $header $key]
    }
    dict set table vgs $vgs
    dict set table vds $vds
    dict set table data $data
    return $table
}
