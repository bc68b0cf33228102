# ==============================================================================
# cells_json.tcl : cell file parameters as JSON for the checks
# ==============================================================================
# Usage: tclsh checks/cells_json.tcl CELLS OUTPUT
# Each cell becomes {"primitive": ..., "params": {...}}; a value that is a
# Tcl list of more than one word becomes a JSON list of strings.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require dashpair

if {[llength $argv] != 2} {
    puts stderr "usage: cells_json.tcl CELLS OUTPUT"
    exit 2
}
lassign $argv cells_path output

proc quote {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $text]\""
}

proc value {text} {
    if {[llength $text] > 1} {
        return "\[[join [lmap word $text {quote $word}] {, }]\]"
    }
    return [quote $text]
}

set entries {}
dict for {name cell} [dashpair::cells::load $cells_path] {
    set params [lmap {key text} [dict get $cell params] {string cat [quote $key] ": " [value $text]}]
    lappend entries "  [quote $name]: {\"primitive\": [quote [dict get $cell primitive]], \"params\": {[join $params {, }]}}"
}
set handle [open $output w]
puts $handle "{\n[join $entries ",\n"]\n}"
close $handle
