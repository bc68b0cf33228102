# ==============================================================================
# pair_rows4_bench.test : offset bench of the four-row pair
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set rows4_bench build/benches/pair_rows4.spice
set rows4_netlist build/netlist/pair_rows4.spice

proc rows4_text {} {
    foreach path [list $::rows4_bench $::rows4_netlist] {
        if {![file exists $path]} {
            error "$path is missing; run make first"
        }
    }
    set handle [open $::rows4_bench]
    set text [read $handle]
    close $handle
    return $text
}

# Gate A sits below the swept gate by the planted value, so the pmos pair
# needs the common gate that much higher to give A its 10 uA.
proc rows4_planted {text volts} {
    set count [regsub -line {^(xdut \S+ \S+) g } $text {\1 gplanted } text]
    if {$count != 1} {
        error "the bench has no xdut line to plant an offset in"
    }
    return "$text\nVplanted g gplanted $volts\n"
}

proc rows4_measure {text folder {vdd 1.2} {netlists {}}} {
    if {$netlists eq {}} {
        set netlists [list $::rows4_netlist]
    }
    set deck [dashpair::sim::deck $text $netlists [dict create vdd $vdd]]
    set output [dashpair::sim::run $deck build/tests/$folder]
    return [dashpair::sim::figure $output vos_uv]
}

# ------------------------------------------------------------------------------
# Known offsets
# ------------------------------------------------------------------------------
test pair-rows4-bench-1 {the matched four-row pair reads zero} -body {
    set vos [rows4_measure [rows4_text] rows4_zero]
    expr {abs($vos) < 1.0 ? "ok" : $vos}
} -result ok

# The goal holds the offset to 100 uV, so 105 uV of either sign lies just
# past it.
test pair-rows4-bench-2 {a planted +105 uV offset reads back within 1 uV} -body {
    set vos [rows4_measure [rows4_planted [rows4_text] 105u] rows4_plus]
    expr {abs($vos - 105.0) < 1.0 ? "ok" : $vos}
} -result ok

test pair-rows4-bench-3 {a planted -105 uV offset at 1.08 V reads back within 1 uV} -body {
    set vos [rows4_measure [rows4_planted [rows4_text] -105u] rows4_minus 1.08]
    expr {abs($vos + 105.0) < 1.0 ? "ok" : $vos}
} -result ok

# ------------------------------------------------------------------------------
# Measurements that cannot be made
# ------------------------------------------------------------------------------
test pair-rows4-bench-4 {a bench without its pair, or a deck without the pair's netlist, fails} -body {
    set empty [regsub -line {^xdut .*$} [rows4_text] {}]
    lmap {text folder netlists} [list $empty rows4_empty {} [rows4_text] rows4_unlinked build/netlist/pair_ref.spice] {
        list [catch {rows4_measure $text $folder 1.2 $netlists} message] \
            [regexp {^sim: (ngspice failed|figure vos_uv was not)} $message]
    }
} -result {{1 1} {1 1}}

test pair-rows4-bench-5 {a missing bench or netlist fails naming it} -body {
    set found {}
    foreach name {rows4_bench rows4_netlist} {
        set kept [set ::$name]
        set ::$name build/no_such_file.spice
        lappend found [catch {rows4_measure [rows4_text] rows4_missing} message] $message
        set ::$name $kept
    }
    set found
} -result {1 {build/no_such_file.spice is missing; run make first} 1 {build/no_such_file.spice is missing; run make first}}

cleanupTests
