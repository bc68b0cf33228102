# ==============================================================================
# fdamp_offset_bench.test : input offset of the offset bench
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set offset_bench   build/benches/offset.spice
set offset_netlist build/netlist/fdamp.spice
set offset_folder  build/tests/offset

proc offset_text {} {
    foreach path [list $::offset_bench $::offset_netlist] {
        if {![file exists $path]} {
            error "$path is missing; run make first"
        }
    }
    set handle [open $::offset_bench]
    set text [read $handle]
    close $handle
    return $text
}

proc offset_measure {text folder {vdd 1.2}} {
    set params [dict create vdd $vdd cload 2e-12 ibias 10e-6 vicm 0.3]
    set deck [dashpair::sim::deck $text [list $::offset_netlist] $params]
    set output [dashpair::sim::run $deck $::offset_folder/$folder]
    return [dashpair::sim::figure $output vos_mv]
}

# A source in series with INN inside the bench, so that the outputs balance
# with INP above INN by exactly the planted value.
proc offset_planted {text volts} {
    set count [regsub -line {^(xdut \S+ \S+ \S+) inn } $text {\1 inn_planted } text]
    if {$count != 1} {
        error "the bench has no xdut line to plant an offset in"
    }
    return "$text\nVplanted inn_planted inn $volts\n"
}

# Kit models with mismatch and a seed of their own, as sign-off runs a sample.
proc offset_sample {text seed} {
    set text [string map {
        "mos_tt\n" "mos_tt_mismatch\n" "res_typ\n" "res_typ_mismatch\n"
    } $text]
    return "$text\n.option seed=$seed\n"
}

proc offset_close {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : $value}
}

# ------------------------------------------------------------------------------
# Known offsets
# ------------------------------------------------------------------------------
test offset-bench-1 {the matched block reads zero within 2 uV} -body {
    offset_close [offset_measure [offset_text] zero] 0.0 0.002
} -result ok

test offset-bench-2 {a planted +2 mV reads back within 1 %} -body {
    offset_close [offset_measure [offset_planted [offset_text] 2m] plus] 2.0 0.02
} -result ok

test offset-bench-3 {a planted -2 mV reads back within 1 %} -body {
    offset_close [offset_measure [offset_planted [offset_text] -2m] minus] -2.0 0.02
} -result ok

test offset-bench-4 {a planted 5 mV at 1.08 V reads back within 1 %} -body {
    offset_close [offset_measure [offset_planted [offset_text] 5m] low_supply 1.08] 5.0 0.05
} -result ok

test offset-bench-5 {a planted 2.03 mV lies outside 1 % of 2 mV} -body {
    offset_close [offset_measure [offset_planted [offset_text] 2.03m] past] 2.0 0.02
} -match regexp -result {^2\.0[23]}

# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------
test offset-bench-6 {two mismatch samples read different offsets within 5 mV} -body {
    set first [offset_measure [offset_sample [offset_text] 3] seed_3]
    set second [offset_measure [offset_sample [offset_text] 4] seed_4]
    list [expr {abs($first) < 5 && abs($second) < 5}] [expr {abs($first - $second) > 0.01}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
test offset-bench-7 {a bench without the block fails} -body {
    set text [regsub -line {^xdut .*$} [offset_text] {}]
    list [catch {offset_measure $text empty} message] \
        [regexp {^sim: (ngspice failed|figure vos_mv was not printed)} $message]
} -result {1 1}

test offset-bench-8 {a garbled figure fails} -body {
    set text [string map {"echo vos_mv = \$&vos" "echo vos_mv = \$&vos mV"} [offset_text]]
    list [catch {offset_measure $text garbled} message] [string match "sim: figure vos_mv is not a number*" $message]
} -result {1 1}

test offset-bench-9 {a missing bench fails} -body {
    set ::offset_bench build/benches/no_such_bench.spice
    list [catch {offset_measure [offset_text] missing} message] $message
} -cleanup {
    set ::offset_bench build/benches/offset.spice
} -result {1 {build/benches/no_such_bench.spice is missing; run make first}}

cleanupTests
