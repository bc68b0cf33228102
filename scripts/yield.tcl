# ==============================================================================
# yield.tcl : pass or fail of one mismatch sample, for sign-off
# ==============================================================================
# Usage: tclsh scripts/yield.tcl LIMITS CELL BENCHES
# Run by signoff once for each corner and sample, with SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR set. Prints "pass = 1" when the sample meets
# every binding row of CELL in LIMITS, measured by the decks in BENCHES, and
# "pass = 0" with one line a failing row otherwise. A run that cannot be
# judged exits with 1.
#
# The ac bench biases the block open loop, where a sample's offset times the
# gain would push the outputs off balance, so it runs with its input trimmed
# by the sample's own offset from the offset bench. The dc bench runs as the
# ocm_error_mismatch row measures it, untrimmed.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require dashpair

proc stop {message} {
    puts stderr $message
    exit 1
}

if {[llength $argv] != 3} {
    stop "usage: tclsh scripts/yield.tcl LIMITS CELL BENCHES"
}
lassign $argv limits cell benches
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        stop "yield: $name is not set"
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} {
        stop "yield: $name names no readable file: $env($name)"
    }
}

if {[catch {
    set rows [dashpair::yield::rows $limits $cell]
    set figures [dashpair::yield::measure $rows $benches \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR) \
        {ac {offset.vos_mv vtrim 1e-3}}]
    set failed [dashpair::yield::failures $rows $figures]
} message]} {
    stop $message
}

dict for {figure value} $figures {
    puts "[string map {. _} $figure] = $value"
}
foreach row $failed {
    puts "yield: row [lindex $row 0] fails at [lindex $row 1]"
}
puts "pass = [expr {[llength $failed] == 0}]"
