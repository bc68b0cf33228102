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
# The totals live in their own namespace, because test bodies run at the
# global level and may use any variable name there.
namespace eval ::totals {
    variable passed 0
    variable failed 0
    variable misses {}
}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::totals::passed $numTests(Passed)
    incr ::totals::failed $numTests(Failed)
}

# tcltest's -file and -notfile patterns choose the files, as in runAllTests.
proc chosen {name} {
    foreach pattern [skipFiles] {
        if {[string match $pattern $name]} {
            return 0
        }
    }
    foreach pattern [matchFiles] {
        if {[string match $pattern $name]} {
            return 1
        }
    }
    return 0
}

# A file that stops with an error counts as one failure.
foreach path [lsort [glob -directory [file join $root tests cases] *.test]] {
    if {![chosen [file tail $path]]} {
        continue
    }
    puts "== [file tail $path]"
    if {[catch {uplevel #0 [list source $path]} message]} {
        puts "error in [file tail $path]: $message"
        incr ::totals::failed
    }
}
# Known failing cases stay in their files under the constraint listedMiss.
foreach miss $::totals::misses {
    puts "listed miss, not run: $miss"
}
puts "$::totals::passed passed, $::totals::failed failed"
exit [expr {$::totals::failed > 0}]
