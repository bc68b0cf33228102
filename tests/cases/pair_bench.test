# ==============================================================================
# pair_bench.test : the pair bench's offset measurement
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set bench_path build/benches/pair.spice
set netlist build/netlist/pair_ref.spice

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

# The DUT's gate A is fed through a source, so the pair needs its gate A higher
# than gate B by exactly the planted value.
proc planted {text volts} {
    set count [regsub -line {^(xdut \S+ \S+) g } $text {\1 gplanted } text]
    if {$count != 1} {
        error "the bench has no xdut line to plant an offset in"
    }
    return "$text\nVplanted g gplanted $volts\n"
}

proc measure {text folder {vdd 1.2}} {
    set deck [dashpair::sim::deck $text [list $::netlist] [dict create vdd $vdd]]
    set output [dashpair::sim::run $deck build/tests/$folder]
    return [dashpair::sim::figure $output vos_uv]
}

# ------------------------------------------------------------------------------
# Known offsets
# ------------------------------------------------------------------------------
test pair-bench-1 {a matched pair reads zero} -body {
    set vos [measure [bench_text] pair_zero]
    expr {abs($vos) < 1.0 ? "ok" : $vos}
} -result ok

test pair-bench-2 {a planted +250 uV offset reads back within 1 uV} -body {
    set vos [measure [planted [bench_text] 250u] pair_plus]
    expr {abs($vos - 250.0) < 1.0 ? "ok" : $vos}
} -result ok

test pair-bench-3 {a planted -250 uV offset reads back within 1 uV} -body {
    set vos [measure [planted [bench_text] -250u] pair_minus]
    expr {abs($vos + 250.0) < 1.0 ? "ok" : $vos}
} -result ok

test pair-bench-4 {a planted 4 mV offset at 1.08 V reads back within 1 uV} -body {
    set vos [measure [planted [bench_text] 4m] pair_wide 1.08]
    expr {abs($vos - 4000.0) < 1.0 ? "ok" : $vos}
} -result ok

# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------
# The gate voltage the bench finds for device A gives 10 uA in a plain
# operating point.
test pair-bench-5 {the measured gate voltage gives 10 uA in an operating point} -body {
    set text [bench_text]
    set deck [dashpair::sim::deck $text [list $::netlist] {vdd 1.2}]
    set output [dashpair::sim::run $deck build/tests/pair_gate]
    regexp -line {^vga\s*=\s*(\S+)} $output -> vga
    set check [join [list "* operating point at the measured gate voltage" \
        ".lib cornerMOSlv.lib mos_tt" ".include [file normalize $::netlist]" \
        "Vdd vdd 0 1.2" "Vda da 0 0.6" "Vdb db 0 0.6" "Vg g 0 $vga" \
        "xdut da db g g vdd vdd pair_ref" \
        ".control" "op" "let ia = i(vda) * 1e6" "echo ia_ua = \$&ia" ".endc" ".end"] \n]
    set output [dashpair::sim::run $check build/tests/pair_op]
    set ia [dashpair::sim::figure $output ia_ua]
    expr {abs($ia - 10.0) < 1e-3 ? "ok" : $ia}
} -result ok

# ------------------------------------------------------------------------------
# Measurements that cannot be made
# ------------------------------------------------------------------------------
test pair-bench-6 {with its source grounded the pair never reaches 10 uA, and the measurement fails} -body {
    set text [regsub -line {^(xdut \S+ \S+ \S+ \S+) vdd } [bench_text] {\1 0 }]
    list [catch {measure $text pair_dead} message] [regexp {^sim: (ngspice failed|figure vos_uv was not)} $message]
} -result {1 1}

test pair-bench-7 {a bench without its pair fails} -body {
    set text [regsub -line {^xdut .*$} [bench_text] {}]
    list [catch {measure $text pair_empty} message] [regexp {^sim: (ngspice failed|figure vos_uv was not)} $message]
} -result {1 1}

test pair-bench-8 {a missing bench fails} -body {
    set ::bench_path build/benches/no_such_bench.spice
    list [catch {measure [bench_text] pair_missing} message] $message
} -cleanup {
    set ::bench_path build/benches/pair.spice
} -result {1 {build/benches/no_such_bench.spice is missing; run make first}}

cleanupTests
