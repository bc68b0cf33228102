# ==============================================================================
# fdamp_cds_bench.test : the amplifier's CDS settling bench
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] bench_helpers.tcl]

set bench_path build/benches/cds.spice
set netlist    build/netlist/fdamp.spice

# ------------------------------------------------------------------------------
# Capacitor network
# ------------------------------------------------------------------------------
# Ends and value of every capacitor in the bench
proc capacitors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> plus minus value]} {
            lappend found "$plus $minus $value"
        }
    }
    return [lsort $found]
}

# INP of the block is AP, so each Cf runs from the opposite output.
test fdamp-cds-bench-1 {the bench holds Cs 2 pF and Cf 0.5 pF a side, fed back across the block} -body {
    set text [bench::read_text $bench_path]
    list [capacitors $text] [regexp -line {^xdut vdd 0 ap an outp outn vocm vbp fdamp$} $text]
} -result {{{outn 0 {cload}} {outn ap 0.5p} {outp 0 {cload}} {outp an 0.5p} {sn an 2p} {sp ap 2p}} 1}

# ------------------------------------------------------------------------------
# Single-pole stand-in
# ------------------------------------------------------------------------------
# The DUT is replaced by a gain A0 and an RC pole (R1, C1), and the output
# is split half and half about VOCM. Its input draws nothing, so the network
# alone sets the feedback factor.
proc single_pole {text gain r1 c1} {
    bench::replaced $text [list \
        "Ein   d    0    ap an $gain" \
        "R1    d    n1   $r1" \
        "C1    n1   0    $c1" \
        "Eoutp outp vocm n1 0 0.5" \
        "Eoutn outn vocm n1 0 -0.5"]
}

# beta = Cf / (Cs + Cf) and p = 1 / (2 pi R1 C1). The closed loop has one pole,
#   tau = 1 / (2 pi p (1 + A0 beta)),   step = 1 V * A0 beta / (1 + A0 beta),
# and after the input edge T = 1 ns it is left
#   e(T) = step * tau / T * (1 - exp(-T / tau)),
# so the 1 mV band is reached at T + tau ln(e(T) / 1 mV).
proc expected {gain r1 c1 {cs 2e-12} {cf 0.5e-12}} {
    set pi   [expr {acos(-1)}]
    set beta [expr {$cf / ($cs + $cf)}]
    set pole [expr {1 / (2 * $pi * $r1 * $c1)}]
    set loop [expr {$gain * $beta}]
    set tau  [expr {1 / (2 * $pi * $pole * (1 + $loop))}]
    set step [expr {0.25 * $cs / $cf * $loop / (1 + $loop)}]
    set edge 1e-9
    set left [expr {$step * $tau / $edge * (1 - exp(-$edge / $tau))}]
    return [expr {($edge + $tau * log($left / 1e-3)) * 1e9}]
}

proc settle {text folder} {
    dashpair::sim::figure [bench::run $text {} $folder] settle_ns
}

# A0 = 10000, R1 = 1 MOhm, C1 = 80 pF:
#   beta = 0.2, p = 1.9894 kHz, GBW = 19.894 MHz, A0 beta = 2000
#   tau = 39.980 ns, step = 0.99950 V, e(T) = 0.98710 V
#   t = 1 + 39.980 * 6.8948 = 276.65 ns
test fdamp-cds-bench-2 {a 20 MHz single pole reads its settling time within 2 %} -body {
    set values {1e4 1e6 80e-12}
    set text [single_pole [bench::read_text $bench_path] {*}$values]
    bench::relative_to [settle $text fdamp_cds_fast] [expected {*}$values] 0.02
} -result ok

# A0 = 200, C1 = 4 pF: p = 39.789 kHz, GBW = 7.9577 MHz, A0 beta = 40
#   tau = 97.561 ns, step = 0.97561 V, e(T) = 0.97063 V
#   t = 1 + 97.561 * 6.8779 = 672.02 ns
test fdamp-cds-bench-3 {a slower pole with a low gain reads back as well} -body {
    set values {200 1e6 4e-12}
    set text [single_pole [bench::read_text $bench_path] {*}$values]
    bench::relative_to [settle $text fdamp_cds_slow] [expected {*}$values] 0.02
} -result ok

# ------------------------------------------------------------------------------
# Step amplitude
# ------------------------------------------------------------------------------
# R1 = 100 kOhm, C1 = 5 pF: p = 318.31 kHz. A0 = 50 gives A0 beta = 10, a
# step of 0.90909 V, tau = 45.455 ns and e(T) = 0.89916 V, so
#   t = 1 + 45.455 * 6.8015 = 310.16 ns.
# A0 = 40 gives 0.88889 V, just under the 0.9 V floor.
test fdamp-cds-bench-4 {a step of 0.909 V is measured} -body {
    set values {50 100e3 5e-12}
    set text [single_pole [bench::read_text $bench_path] {*}$values]
    bench::relative_to [settle $text fdamp_cds_floor] [expected {*}$values] 0.02
} -result ok

test fdamp-cds-bench-5 {a step of 0.889 V fails the run} -body {
    bench::failed_run [single_pole [bench::read_text $bench_path] 40 100e3 5e-12] fdamp_cds_under {settle_ns}
} -result {1 1 0}

# A0 = 5 gives A0 beta = 1 and a closed-loop gain of 2, a 0.5 V step. R1 is
# cut to 10 kOhm to keep tau at 25 ns, so the pre-step comes to rest.
test fdamp-cds-bench-6 {a gain of 2 in place of 4 fails the run} -body {
    bench::failed_run [single_pole [bench::read_text $bench_path] 5 10e3 5e-12] fdamp_cds_half {settle_ns}
} -result {1 1 0}

# Cs = 2.5 pF makes the gain 5 and the step 1.25 V.
test fdamp-cds-bench-7 {a gain of 5 fails the run} -body {
    set text [regsub -all -line {^(Cs[pn] \S+ \S+) 2p} [bench::read_text $bench_path] {\1 2.5p}]
    bench::failed_run [single_pole $text 1e4 1e6 80e-12] fdamp_cds_over {settle_ns}
} -result {1 1 0}

# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------
# C1 = 2 nF puts GBW at 0.796 MHz and tau at 1.0 us, so neither the pre-step
# nor the step comes to rest.
test fdamp-cds-bench-8 {a pole too slow to settle inside the window fails the run} -body {
    bench::failed_run [single_pole [bench::read_text $bench_path] 1e4 1e6 2e-9] fdamp_cds_never {settle_ns}
} -result {1 1 0}

# An input offset ramping by 2 mV from the step to the window end moves the
# output by 2 mV / beta = 10 mV, of which 2.7 mV falls in the last 0.4 us.
test fdamp-cds-bench-9 {an output still creeping at the window end fails the run} -body {
    set text [bench::replaced [bench::read_text $bench_path] [list \
        "Vcreep x    ap   pwl(0 0 1.5u 0 3u 2m)" \
        "Ein    d    0    x an 1e4" \
        "R1     d    n1   1e6" \
        "C1     n1   0    80e-12" \
        "Eoutp  outp vocm n1 0 0.5" \
        "Eoutn  outn vocm n1 0 -0.5"]]
    bench::failed_run $text fdamp_cds_creep {settle_ns}
} -result {1 1 0}

test fdamp-cds-bench-10 {a bench with its DUT line removed fails} -body {
    set text [regsub -line {^xdut .*$} [bench::read_text $bench_path] {}]
    bench::failed_run $text fdamp_cds_open {settle_ns}
} -result {1 1 0}

# ------------------------------------------------------------------------------
# Sized amplifier
# ------------------------------------------------------------------------------
# At tt and 1.2 V the UGF is 27.66 MHz (doc/fdamp_sizes.md) and M1A loads
# each input with 0.38 pF (cgg at the operating point), so
#   beta = 0.5 / (2.5 + 0.38) = 0.174, tau = 1 / (2 pi beta UGF) = 33.1 ns
# and the linear settling is 0.5 + 6.91 tau = 229 ns. The 20 uA tail into CC
# of 1.21 pF a side slews OUTP - OUTN at 16.5 V/us, below 1 V / tau, so the
# first 0.45 V is slewed and the estimate rises to about 237 ns.
test fdamp-cds-bench-11 {the sized amplifier at tt and 1.2 V settles in 190 to 300 ns} -body {
    bench::read_text $netlist
    set output [bench::run [bench::read_text $bench_path] [list $netlist] fdamp_cds_tt]
    set value [dashpair::sim::figure $output settle_ns]
    expr {$value > 190 && $value < 300 ? "ok" : $value}
} -result ok

cleanupTests
