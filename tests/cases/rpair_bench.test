# ==============================================================================
# rpair_bench.test : the resistor pair bench's ratio measurement
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

proc read_text {path} {
    if {![file exists $path]} {
        error "$path is missing; run make first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc run_bench {bench folder {vdd 1.2}} {
    set deck [dashpair::sim::deck $bench [list build/netlist/rpair_ref.spice] [dict create vdd $vdd]]
    return [dashpair::sim::run $deck build/tests/$folder]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) < $tolerance ? "ok" : $value}
}

# The copy also prints A's current, which sets the size of a planted error.
proc with_current {text} {
    return [string map {"echo ratio_err_pct" "let ia_ua = ia * 1e6\necho ia_ua = \$&ia_ua\necho ratio_err_pct"} $text]
}

proc planted {text lines} {
    return "$text\n[join $lines \n]\n"
}

set bench build/benches/rpair.spice

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
test rpair-bench-1 {a matched pair reads zero} -body {
    close_to [dashpair::sim::figure [run_bench [read_text $bench] rpair_zero] ratio_err_pct] 0.0 1e-6
} -result ok

# 100 mV over the pair's 8 segments of 260 Ohm/sq x 5 um / 0.506 um, with an
# end resistance of 70 Ohm at each end of a segment: 21.67 kOhm.
test rpair-bench-2 {A's resistance is the hand figure within 5 %} -body {
    set output [run_bench [with_current [read_text $bench]] rpair_hand]
    set ra [expr {0.1 / ([dashpair::sim::figure $output ia_ua] * 1e-6)}]
    set hand [expr {8 * (260.0 * 5.0 / 0.506 + 2 * 70.0)}]
    close_to [expr {$ra / $hand}] 1.0 0.05
} -result ok

# A current beside a half adds to that half's reading, so a known share of
# A's current planted on B reads as a positive error and on A as a negative.
test rpair-bench-3 {planted errors read back for both signs and on either half} -body {
    set text [with_current [read_text $bench]]
    set ia [expr {[dashpair::sim::figure [run_bench $text rpair_base] ia_ua] * 1e-6}]
    set plus [dashpair::sim::figure [run_bench [planted $text [list "Iplanted b1 b2 [expr {0.005 * $ia}]"]] rpair_plus] ratio_err_pct]
    set minus [dashpair::sim::figure [run_bench [planted $text [list "Iplanted b1 b2 [expr {-0.003 * $ia}]"]] rpair_minus 1.08] ratio_err_pct]
    set on_a [dashpair::sim::figure [run_bench [planted $text [list "Iplanted a1 a2 [expr {0.005 * $ia}]"]] rpair_on_a] ratio_err_pct]
    list [close_to $plus 0.5 1e-4] [close_to $minus -0.3 2e-3] [close_to $on_a [expr {(1 / 1.005 - 1) * 100}] 1e-4]
} -result {ok ok ok}

test rpair-bench-4 {a bench whose B2 source is left out fails} -body {
    set text [regsub -line {^Vb2 .*$} [read_text $bench] {}]
    list [catch {dashpair::sim::figure [run_bench $text rpair_open] ratio_err_pct} message] \
        [regexp {^sim: (ngspice failed|figure ratio_err_pct)} $message]
} -result {1 1}

test rpair-bench-5 {a missing bench fails} -body {
    catch {read_text build/benches/no_such_bench.spice}
} -result 1

cleanupTests
