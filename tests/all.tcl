# ==============================================================================
# all.tcl : run every test case and print the totals
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
cd $root
configure -verbose e {*}$argv

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}

# A file that stops with an error counts as one failure.
foreach path [lsort [glob -directory [file join $root tests cases] *.test]] {
    puts "== [file tail $path]"
    if {[catch {uplevel #0 [list source $path]} message]} {
        puts "error in [file tail $path]: $message"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
