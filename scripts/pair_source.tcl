# ==============================================================================
# pair_source.tcl : pair_ref offset with and without source wiring resistance
# ==============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require dashpair
cd $root

set extracted build/signoff/prims/netlists/pair_ref.spice
foreach path [list build/benches/pair.spice $extracted] {
    if {![file exists $path]} {
        puts stderr "pair_source: $path is missing; run make signoff first"
        exit 1
    }
}
set handle [open build/benches/pair.spice]
set bench [read $handle]
close $handle

# Resistors with an end on the source net are set to 1 mOhm.
set handle [open $extracted]
set lines [split [read $handle] \n]
close $handle
set shorted [lmap line $lines {
    if {[regexp {^(Rw\d+) (\S+) (\S+) \S+$} $line -> name a b] && ([string match S* $a] || [string match S* $b])} {
        set line "$name $a $b 1e-3"
    }
    set line
}]
file mkdir build/study
set handle [open build/study/pair_ref_source_shorted.spice w]
puts $handle [join $shorted \n]
close $handle

puts [format "%-28s %10s" netlist vos_uv]
foreach {label path} [list extracted $extracted "source wiring 1 mOhm" build/study/pair_ref_source_shorted.spice] {
    set deck [dashpair::sim::deck $bench [list $path] {vdd 1.2}]
    set output [dashpair::sim::run $deck build/study/[string map {" " _} $label]]
    puts [format "%-28s %10s" $label [dashpair::sim::figure $output vos_uv]]
}
