# ==============================================================================
# wiring_study.tcl : bench figure with chosen nets' wiring set near zero
# ==============================================================================
# Usage: tclsh scripts/wiring_study.tcl CELL BENCH FIGURE GROUP...
# Each GROUP is a comma-separated list of ports, such as S or D2,D3, or * for
# every net. For each group, every extracted wiring resistor with an end on
# one of its ports' nets is set to 1 mOhm, and the bench runs at tt and 1.2 V
# on that copy.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require dashpair
cd $root

if {[llength $argv] < 4} {
    puts stderr "usage: wiring_study.tcl CELL BENCH FIGURE GROUP..."
    exit 2
}
lassign $argv cell benchname figure
set groups [lrange $argv 3 end]

set extracted build/signoff/prims/netlists/$cell.spice
set benchpath build/benches/$benchname.spice
foreach path [list $benchpath $extracted] {
    if {![file exists $path]} {
        puts stderr "wiring_study: $path is missing; run make signoff first"
        exit 1
    }
}
set handle [open $benchpath]
set bench [read $handle]
close $handle
set handle [open $extracted]
set lines [split [read $handle] \n]
close $handle

set study build/study/$cell
file mkdir $study
set runs [list "as extracted" $extracted]
foreach group $groups {
    set ports [split $group ,]
    lassign [dashpair::sim::short_wiring $lines $ports] shorted count
    if {$count == 0} {
        puts stderr "wiring_study: no wiring resistor on $group in $extracted"
        exit 1
    }
    set path $study/wiring_[string map {, _} $group].spice
    set handle [open $path w]
    puts $handle [join $shorted \n]
    close $handle
    lappend runs "$group wiring 1 mOhm ($count resistors)" $path
}

puts [format "%-44s %14s" "$cell netlist" $figure]
set index 0
foreach {label path} $runs {
    set deck [dashpair::sim::deck $bench [list $path] {vdd 1.2}]
    set output [dashpair::sim::run $deck $study/run[incr index]]
    puts [format "%-44s %14s" $label [dashpair::sim::figure $output $figure]]
}
