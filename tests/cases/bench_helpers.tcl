# ==============================================================================
# bench_helpers.tcl : shared procedures of the amplifier bench tests
# ==============================================================================
package require dashpair

namespace eval bench {
}

proc bench::read_text {path} {
    if {![file exists $path]} {
        error "$path is missing; run make first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# One run in build/tests/FOLDER at the specification's bench parameters
proc bench::run {text netlists folder {vdd 1.2} {ibias 10e-6}} {
    set params [dict create vdd $vdd cload 2e-12 ibias $ibias vicm 0.3]
    set deck [dashpair::sim::deck $text $netlists $params]
    return [dashpair::sim::run $deck build/tests/$folder]
}

proc bench::close_to {value expected tolerance} {
    expr {abs($value - $expected) < $tolerance ? "ok" : $value}
}

proc bench::relative_to {value expected share} {
    expr {abs($value / $expected - 1) < $share ? "ok" : $value}
}

# The DUT line replaced by other lines
proc bench::replaced {text lines} {
    set body [split $text \n]
    set index [lsearch -regexp $body {^xdut }]
    if {$index < 0} {
        error "the bench has no xdut line"
    }
    return [join [lreplace $body $index $index {*}$lines] \n]
}

# A failed run stops ngspice with an error or leaves its figure out, and its
# log must hold none of the named figures. Returns {failed matched printed}.
proc bench::failed_run {text folder names} {
    set failed [catch {
        set output [run $text {} $folder]
        foreach name $names {
            dashpair::sim::figure $output $name
        }
    } message]
    set log [read_text build/tests/$folder/run.log]
    set printed 0
    foreach name $names {
        if {[regexp -line "^\\s*$name\\s*=" $log]} {
            set printed 1
        }
    }
    list $failed [regexp {^sim: (ngspice failed|figure)} $message] $printed
}
