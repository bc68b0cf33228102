# ==============================================================================
# cpair_bench.test : the MIM pair bench's ratio measurement
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set bench_path build/benches/cpair.spice
set netlist build/netlist/cpair_ref.spice

proc bench_text {} {
    foreach path [list $::bench_path $::netlist] {
        if {![file exists $path]} {
            error "$path is missing; run make first"
        }
    }
    set handle [open $::bench_path]
    set text [read $handle]
    close $handle
    return $text
}

proc run_bench {text folder {vdd 1.2}} {
    set deck [dashpair::sim::deck $text [list $::netlist] [dict create vdd $vdd]]
    return [dashpair::sim::run $deck build/tests/$folder]
}

proc measure {text folder {vdd 1.2}} {
    return [dashpair::sim::figure [run_bench $text $folder $vdd] ratio_err_pct]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) < $tolerance ? "ok" : $value}
}

proc planted {text lines} {
    return "$text\n[join $lines \n]\n"
}

# One unit of the cap_cmim model at its typical corner, in fF: 1.5 fF/um2 of
# area and 0.04 fF/um of perimeter.
proc unit_ff {side} {
    expr {1.5 * $side * $side + 0.04 * 4 * $side}
}

# ------------------------------------------------------------------------------
# Known ratios
# ------------------------------------------------------------------------------
test cpair-bench-1 {a matched pair reads zero} -body {
    close_to [measure [bench_text] cpair_zero] 0.0 1e-6
} -result ok

# Each half of cpair_ref is four 10 um units, 606.4 fF. A capacitor beside A
# of 0.5 % of that reads +0.5 %, and one beside B that makes B 1/0.997 times
# as large reads -0.3 %.
test cpair-bench-2 {planted +0.5 % and -0.3 % read back within 1e-4 %} -body {
    set text [bench_text]
    set half [expr {4 * [unit_ff 10]}]
    set plus [expr {0.005 * $half}]
    set minus [expr {$half * (1 / 0.997 - 1)}]
    list [close_to [measure [planted $text [list "Cplanted ta ba ${plus}f"]] cpair_plus] 0.5 1e-4] \
        [close_to [measure [planted $text [list "Cplanted tb bb ${minus}f"]] cpair_minus 1.08] -0.3 1e-4]
} -result {ok ok}

# Capacitance from either plate to ground, or across the halves, is not
# terminal to terminal and must not move the figure.
test cpair-bench-3 {capacitance to ground and across the halves does not count} -body {
    set lines {"Cground1 ta 0 50f" "Cground2 ba 0 80f" "Cground3 bb 0 20f" "Ccross1 ta bb 30f" "Ccross2 tb ba 5f"}
    close_to [measure [planted [bench_text] $lines] cpair_stray] 0.0 1e-6
} -result ok

# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------
test cpair-bench-4 {each half reads the model's area and perimeter capacitance within 0.1 %} -body {
    set output [run_bench [bench_text] cpair_hand]
    set expected [expr {4 * [unit_ff 10]}]
    list [close_to [dashpair::sim::figure $output ca_ff] $expected [expr {0.001 * $expected}]] \
        [close_to [dashpair::sim::figure $output cb_ff] $expected [expr {0.001 * $expected}]]
} -result {ok ok}

# ------------------------------------------------------------------------------
# Missing values
# ------------------------------------------------------------------------------
test cpair-bench-5 {a bench whose B bottom plate source is left out fails} -body {
    set text [regsub -line {^Vbb .*$} [bench_text] {}]
    list [catch {measure $text cpair_open} message] [regexp {^sim: (ngspice failed|figure ratio_err_pct)} $message]
} -result {1 1}

test cpair-bench-6 {a bench whose B half is not connected fails} -body {
    set text [regsub -line {^(xdut \S+ \S+) tb } [bench_text] {\1 tfloat }]
    list [catch {measure [planted $text {"Rfloat tfloat 0 1g"}] cpair_empty} message] \
        [regexp {^sim: (ngspice failed|figure ratio_err_pct)} $message]
} -result {1 1}

test cpair-bench-7 {a missing bench fails} -body {
    set ::bench_path build/benches/no_such_cpair.spice
    list [catch {bench_text} message] $message
} -cleanup {
    set ::bench_path build/benches/cpair.spice
} -result {1 {build/benches/no_such_cpair.spice is missing; run make first}}

cleanupTests
