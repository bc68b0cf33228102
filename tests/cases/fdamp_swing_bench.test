# ==============================================================================
# fdamp_swing_bench.test : the amplifier's output swing bench
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] bench_helpers.tcl]

set bench_path build/benches/swing.spice
set netlist    build/netlist/fdamp.spice

# ------------------------------------------------------------------------------
# Stand-ins
# ------------------------------------------------------------------------------
# A gain of 100 at balance that saturates at UPPER above it and at LOWER below
# it, after an input offset, split half and half between OUTP and OUTN
proc saturating {upper lower {offset 0}} {
    set input "(v(inp) - v(inn) - $offset)"
    return [list \
        "Bd    d    0    V = ($input > 0) ? $upper * tanh(100 * $input / $upper) : $lower * tanh(100 * $input / $lower)" \
        "Eoutp outp vocm d 0 0.5" \
        "Eoutn outn vocm d 0 -0.5"]
}

# The bench with the named intermediate vectors printed as swing_NAME
proc echoed {text names} {
    set anchor {echo vout_pp = $&vout_pp}
    if {[string first $anchor $text] < 0} {
        error "the bench prints no vout_pp"
    }
    set lines [list $anchor]
    foreach name $names {
        lappend lines "echo swing_$name = \$&$name"
    }
    return [string map [list $anchor [join $lines \n]] $text]
}

proc edges {output} {
    list [dashpair::sim::figure $output swing_hi] [dashpair::sim::figure $output swing_lo] \
        [dashpair::sim::figure $output vout_pp]
}

proc edges_close_to {measured reference tolerance} {
    lmap value $measured expected $reference {bench::close_to $value $expected $tolerance}
}

# The run must stop with the bench's own message.
proc stopped {folder message} {
    string match "*error: $message*" [bench::read_text build/tests/$folder/run.log]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# vod = Vs tanh(A vid / Vs) has the gain A (1 - (vod / Vs)^2), which falls
# 6 dB to A 10^(-6/20) = 0.501187 A at vod = +-Vs sqrt(0.498813) = +-0.706267 Vs.
# Vs = 0.5 V, A = 100:
#   vout_pp = 2 * 0.5 * 0.706267 = 0.706267 V
test fdamp-swing-bench-1 {a symmetric tanh stage reads its 6 dB swing within 1 mV} -body {
    set output [bench::run [bench::replaced [bench::read_text $bench_path] [saturating 0.5 0.5]] {} fdamp_swing_tanh]
    bench::close_to [dashpair::sim::figure $output vout_pp] 0.706267 1e-3
} -result ok

# Vs = 0.6 V above balance and 0.3 V below it:
#   hi = 0.6 * 0.706267 = 0.423760 V, lo = -0.3 * 0.706267 = -0.211880 V
#   vout_pp = 0.635640 V
# Taking either edge for both would read 0.847520 or 0.423760 V.
test fdamp-swing-bench-2 {an upper saturation above the lower reads back both edges} -body {
    set text [echoed [bench::replaced [bench::read_text $bench_path] [saturating 0.6 0.3]] {hi lo}]
    edges_close_to [edges [bench::run $text {} fdamp_swing_upper]] {0.423760 -0.211880 0.635640} 1e-3
} -result {ok ok ok}

# The same levels swapped:
#   hi = 0.211880 V, lo = -0.423760 V, vout_pp = 0.635640 V
test fdamp-swing-bench-3 {a lower saturation above the upper reads back both edges} -body {
    set text [echoed [bench::replaced [bench::read_text $bench_path] [saturating 0.3 0.6]] {hi lo}]
    edges_close_to [edges [bench::run $text {} fdamp_swing_lower]] {0.211880 -0.423760 0.635640} 1e-3
} -result {ok ok ok}

# The loop holds vod = 0 at vid = 50 mV, where the gain is A as before, so
# the edges are those of fdamp-swing-bench-1, +-0.353134 V.
test fdamp-swing-bench-4 {an input offset of 50 mV leaves the edges in place} -body {
    set text [echoed [bench::replaced [bench::read_text $bench_path] [saturating 0.5 0.5 0.05]] {hi lo}]
    edges_close_to [edges [bench::run $text {} fdamp_swing_offset]] {0.353134 -0.353134 0.706267} 1e-3
} -result {ok ok ok}

# ------------------------------------------------------------------------------
# Bad responses
# ------------------------------------------------------------------------------
test fdamp-swing-bench-5 {a linear gain of 500 that never falls fails the run} -body {
    set text [bench::replaced [bench::read_text $bench_path] \
        {{Eoutp outp vocm inp inn 250} {Eoutn outn vocm inn inp 250}}]
    concat [bench::failed_run $text fdamp_swing_linear vout_pp] \
        [stopped fdamp_swing_linear "the gain stays within 6 dB up to a sweep end"]
} -result {1 1 0 1}

# With Vs = 5 V on one side, vod reaches 1.4 V at most there and the gain
# stays above 0.92 A, so only one edge is found.
test fdamp-swing-bench-6 {a gain that falls on one side only fails the run, either side} -body {
    set text [bench::read_text $bench_path]
    set result {}
    foreach {upper lower folder} {0.3 5 fdamp_swing_no_lower 5 0.3 fdamp_swing_no_upper} {
        lappend result {*}[bench::failed_run [bench::replaced $text [saturating $upper $lower]] $folder vout_pp] \
            [stopped $folder "the gain stays within 6 dB up to a sweep end"]
    }
    set result
} -result {1 1 0 1 1 1 0 1}

# Swapped outputs give a gain of -500. The loop still settles, at
# vod = 500 / 499 Vref, and must be refused.
test fdamp-swing-bench-7 {a negative gain at balance fails the run} -body {
    set text [bench::replaced [bench::read_text $bench_path] \
        {{Eoutp outp vocm inp inn -250} {Eoutn outn vocm inn inp -250}}]
    concat [bench::failed_run $text fdamp_swing_negative vout_pp] \
        [stopped fdamp_swing_negative "no positive gain at balance"]
} -result {1 1 0 1}

# vod = 1000 vid^3 has no gain at balance and 0.075 at vid = 5 mV. The cube
# is written as a product because ngspice takes x^3 of a negative x as |x|^3.
test fdamp-swing-bench-8 {a stage with no gain at balance fails the run} -body {
    set input "(v(inp) - v(inn))"
    set text [bench::replaced [bench::read_text $bench_path] \
        [list "Bd d 0 V = 1000 * $input * $input * $input" {Eoutp outp vocm d 0 0.5} {Eoutn outn vocm d 0 -0.5}]]
    concat [bench::failed_run $text fdamp_swing_dead vout_pp] \
        [stopped fdamp_swing_dead "no positive gain at balance"]
} -result {1 1 0 1}

test fdamp-swing-bench-9 {a bench with its DUT line removed fails} -body {
    set text [regsub -line {^xdut .*$} [bench::read_text $bench_path] {}]
    bench::failed_run $text fdamp_swing_open vout_pp
} -result {1 1 0}

# ------------------------------------------------------------------------------
# Sized amplifier
# ------------------------------------------------------------------------------
# At tt and 1.2 V the sizes report gives VDSsat(M3A) = 0.597 - 0.426 = 0.171 V
# and VDSsat(M4A) = 0.603 - 0.424 = 0.179 V. The gain halves about where an
# output device leaves saturation, so
#   vout_pp = 2 (1.2 - 0.171 - 0.179) = 1.70 V, within 10 %
# The gain at balance is the report's DC gain, 61.90 dB, within 0.2 dB.
test fdamp-swing-bench-10 {the sized amplifier at tt swings as its saturation voltages allow} -body {
    bench::read_text $netlist
    set text [echoed [bench::read_text $bench_path] a0]
    set output [bench::run $text [list $netlist] fdamp_swing_tt_1.2 1.2]
    list [bench::relative_to [dashpair::sim::figure $output vout_pp] 1.70 0.10] \
        [bench::close_to [expr {20 * log10([dashpair::sim::figure $output swing_a0])}] 61.90 0.2]
} -result {ok ok}

test fdamp-swing-bench-11 {a bench that prints no vout_pp cannot be read back} -body {
    set text [string map {{echo vout_pp = $&vout_pp} {}} [bench::read_text $bench_path]]
    list [catch {echoed $text {hi lo}} message] $message
} -result {1 {the bench prints no vout_pp}}

cleanupTests
