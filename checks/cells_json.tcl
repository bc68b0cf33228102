# ==============================================================================
# cells_json.tcl : cell file and block record as JSON for the checks
# ==============================================================================
# Usage: tclsh checks/cells_json.tcl CELLS OUTPUT
#        tclsh checks/cells_json.tcl -block RECORD OUTPUT
# Each cell becomes {"primitive": ..., "params": {...}}; a value that is a
# Tcl list of more than one word becomes a JSON list of strings. A block
# record (build/layout/NAME.tcl) keeps its geometry in nm as JSON numbers.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require dashpair

proc quote {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $text]\""
}

proc value {text} {
    if {[llength $text] > 1} {
        return "\[[join [lmap word $text {quote $word}] {, }]\]"
    }
    return [quote $text]
}

proc params {params} {
    set fields [lmap {key text} $params {string cat [quote $key] ": " [value $text]}]
    return "{[join $fields {, }]}"
}

# ------------------------------------------------------------------------------
# Cell file
# ------------------------------------------------------------------------------
proc cells {path} {
    set entries {}
    dict for {name cell} [dashpair::cells::load $path] {
        lappend entries "  [quote $name]: {\"primitive\": [quote [dict get $cell primitive]], \"params\": [params [dict get $cell params]]}"
    }
    return "{\n[join $entries ",\n"]\n}"
}

# ------------------------------------------------------------------------------
# Block record
# ------------------------------------------------------------------------------
proc whole {what number} {
    if {![regexp {^-?[0-9]+$} $number]} {
        error "$what is '$number', not a whole number of nm"
    }
    return $number
}

proc numbers {what list count} {
    if {[llength $list] != $count} {
        error "$what holds [llength $list] numbers, not $count"
    }
    return "\[[join [lmap number $list {whole $what $number}] {, }]\]"
}

# The record is read as data, a key and its value a line, and never run.
proc record {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set record [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq {} || [string index [string trimleft $line] 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "$path line $number is not a key and its value"
        }
        if {[dict exists $record [lindex $line 0]]} {
            error "$path line $number repeats the key [lindex $line 0]"
        }
        dict set record {*}$line
    }
    foreach key {outline axis instances lanes twins} {
        if {![dict exists $record $key]} {
            error "$path holds no $key"
        }
    }

    set instances {}
    foreach instance [dict get $record instances] {
        if {[catch {dict size $instance}]} {
            error "$path holds an instance that is not a dict: $instance"
        }
        foreach key {name cell x y primitive params box} {
            if {![dict exists $instance $key]} {
                error "$path holds an instance without $key: $instance"
            }
        }
        set name [dict get $instance name]
        lappend instances [string cat "    {\"name\": [quote $name], \"cell\": [quote [dict get $instance cell]], " \
            "\"x\": [whole "$name x" [dict get $instance x]], \"y\": [whole "$name y" [dict get $instance y]], " \
            "\"primitive\": [quote [dict get $instance primitive]], \"params\": [params [dict get $instance params]], " \
            "\"box\": [numbers "$name box" [dict get $instance box] 4]}"]
    }
    set lanes [lmap lane [dict get $record lanes] {
        if {[llength $lane] != 4} {
            error "$path holds a lane that is not {net x y1 y2}: $lane"
        }
        set numbers [lmap number [lrange $lane 1 end] {whole "lane $lane" $number}]
        string cat "\[[quote [lindex $lane 0]], [join $numbers {, }]\]"
    }]
    set twins [lmap twin [dict get $record twins] {
        if {[llength $twin] != 2} {
            error "$path holds a twin that is not a pair of nets: $twin"
        }
        value $twin
    }]

    set name [file rootname [file tail $path]]
    return [join [list "\{" \
        "  \"generated\": [quote "by checks/cells_json.tcl -block from $path"]," \
        "  \"name\": [quote $name]," \
        "  \"outline\": [numbers outline [dict get $record outline] 4]," \
        "  \"axis\": [whole axis [dict get $record axis]]," \
        "  \"instances\": \[\n[join $instances ",\n"]\n  \]," \
        "  \"lanes\": \[[join $lanes {, }]\]," \
        "  \"twins\": \[[join $twins {, }]\]" \
        "\}"] \n]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
if {[llength $argv] == 3 && [lindex $argv 0] eq "-block"} {
    lassign $argv - path output
    set mode record
} elseif {[llength $argv] == 2} {
    lassign $argv path output
    set mode cells
} else {
    puts stderr "usage: cells_json.tcl CELLS OUTPUT | cells_json.tcl -block RECORD OUTPUT"
    exit 2
}
if {[catch {$mode $path} json]} {
    puts stderr "cells_json.tcl: $json"
    exit 1
}
set handle [open $output w]
puts $handle $json
close $handle
