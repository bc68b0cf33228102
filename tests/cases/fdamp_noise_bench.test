# ==============================================================================
# fdamp_noise_bench.test : the amplifier's input noise bench
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] bench_helpers.tcl]

set bench_path build/benches/noise.spice
set netlist    build/netlist/fdamp.spice

# ------------------------------------------------------------------------------
# Stand-ins
# ------------------------------------------------------------------------------
# A noiseless differential gain with a resistor in series with one input,
# split half and half between OUTP and OUTN
proc resistive {resistance side {gain 1e4}} {
    set half [expr {$gain / 2.0}]
    if {$side eq "inp"} {
        return [list \
            "Rs    inp  x    $resistance" \
            "Eoutp outp vocm x inn $half" \
            "Eoutn outn vocm inn x $half"]
    }
    return [list \
        "Rs    inn  x    $resistance" \
        "Eoutp outp vocm inp x $half" \
        "Eoutn outn vocm x inp $half"]
}

# The run must stop with the bench's own message.
proc stopped {folder} {
    string match "*error: no unity-gain loop or no positive noise density*" \
        [bench::read_text build/tests/$folder/run.log]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# The deck runs at 27 C, T = 300.15 K, so 4kT = 1.657607e-20 J. A resistor R
# in series with an input is the whole input noise, 4kTR, flat over the band
# of 1e7 - 1e3 = 9.999e6 Hz. The bench reads inoise_total in V rms (ngspice
# gives V^2 only under set sqrnoise).
#   R = 10 k: 4kTR = 1.657607e-16 V^2/Hz, sqrt(1.657441e-9 V^2) = 40.712 uV
# The V^2 form would read 1.66e-3, and a factor of 2 would read 81.42.
test fdamp-noise-bench-1 {10 k in series with either input reads 40.712 uV within 0.5 %} -body {
    set text [bench::read_text $bench_path]
    lmap side {inp inn} {
        set output [bench::run [bench::replaced $text [resistive 10e3 $side]] {} fdamp_noise_10k_$side]
        bench::relative_to [dashpair::sim::figure $output vn_uvrms] 40.712 0.005
    }
} -result {ok ok}

# R = 40 k: 4kTR = 6.630429e-16 V^2/Hz, sqrt(6.629766e-9 V^2) = 81.423 uV,
# twice the 10 k figure. A figure that scaled as R would be four times it.
test fdamp-noise-bench-2 {40 k reads 81.423 uV, twice the 10 k figure} -body {
    set text [bench::read_text $bench_path]
    set low  [dashpair::sim::figure [bench::run [bench::replaced $text [resistive 10e3 inp]] {} fdamp_noise_10k] vn_uvrms]
    set high [dashpair::sim::figure [bench::run [bench::replaced $text [resistive 40e3 inp]] {} fdamp_noise_40k] vn_uvrms]
    list [bench::relative_to $high 81.423 0.005] [bench::relative_to [expr {$high / $low}] 2 0.005]
} -result {ok ok}

# A gain of 3 closes the loop at 0.75, inside the window, and the output
# noise is 0.75 of the input's, 30.53 uV. The figure must still be 40.712 uV.
test fdamp-noise-bench-3 {a gain of 3 is referred back to the input} -body {
    set output [bench::run [bench::replaced [bench::read_text $bench_path] [resistive 10e3 inp 3]] {} fdamp_noise_gain_3]
    bench::relative_to [dashpair::sim::figure $output vn_uvrms] 40.712 0.005
} -result ok

# 1 M in series with the outputs' common reference puts 4kT 1M = 1.66e-14
# V^2/Hz on both outputs alike, which the differential reading must leave out.
test fdamp-noise-bench-4 {a common-mode noise on the outputs is left out} -body {
    set network [string map {vocm c} [resistive 10e3 inp]]
    lappend network {Rc    vocm c    1e6}
    set output [bench::run [bench::replaced [bench::read_text $bench_path] $network] {} fdamp_noise_common]
    bench::relative_to [dashpair::sim::figure $output vn_uvrms] 40.712 0.005
} -result ok

# ------------------------------------------------------------------------------
# Broken loops
# ------------------------------------------------------------------------------
# A gain of 0.05 closes the loop at 0.05 / 1.05 = 0.048.
test fdamp-noise-bench-5 {a gain of 0.05 fails the run} -body {
    set text [bench::replaced [bench::read_text $bench_path] [resistive 10e3 inp 0.05]]
    concat [bench::failed_run $text fdamp_noise_low vn_uvrms] [stopped fdamp_noise_low]
} -result {1 1 0 1}

# A gain of 1e4 with its pole at 1 / (2 pi 1 M 16 u) = 9.947 mHz is -j 0.0995
# at 1 kHz and closes the loop at 0.0990, though it holds at DC.
test fdamp-noise-bench-6 {a gain fallen to 0.1 at 1 kHz fails the run} -body {
    set network {
        {Rs    inp  x    10e3}
        {Ed    d    0    x inn 1e4}
        {Rp    d    p    1e6}
        {Cp    p    0    16e-6}
        {Eoutp outp vocm p 0 0.5}
        {Eoutn outn vocm p 0 -0.5}
    }
    set text [bench::replaced [bench::read_text $bench_path] $network]
    concat [bench::failed_run $text fdamp_noise_pole vn_uvrms] [stopped fdamp_noise_pole]
} -result {1 1 0 1}

# Swapped outputs give a gain of -1e4 and a loop of positive feedback that
# closes at -1e4 / (1 - 1e4) = 1.0001, which the window below 1 refuses.
test fdamp-noise-bench-7 {an inverted gain fails the run} -body {
    set text [bench::replaced [bench::read_text $bench_path] [resistive 10e3 inp -1e4]]
    concat [bench::failed_run $text fdamp_noise_inverted vn_uvrms] [stopped fdamp_noise_inverted]
} -result {1 1 0 1}

test fdamp-noise-bench-8 {a bench with its DUT line removed fails} -body {
    set text [regsub -line {^xdut .*$} [bench::read_text $bench_path] {}]
    concat [bench::failed_run $text fdamp_noise_open vn_uvrms] [stopped fdamp_noise_open]
} -result {1 1 0 1}

# ------------------------------------------------------------------------------
# Sized amplifier
# ------------------------------------------------------------------------------
# At tt and 1.2 V the sizes report gives gm1/ID = 22.3 at ID = 10.01 uA, so
# gm1 = 223.2 uS. The input pair alone, with gamma = 2/3, gives
#   S = 2 * 4kT * (2/3) / gm1 = 9.901e-17 V^2/Hz (9.95 nV/rtHz)
#   sqrt(S * 9.999e6) = 31.46 uV
# The loads, the flicker noise near 1 kHz and the model's excess noise add
# more than a hand estimate can hold, so the pair's figure is only a floor,
# and the figure must lie between it and three times it (94.4 uV).
test fdamp-noise-bench-9 {the sized amplifier at tt lies between one and three times its pair's noise} -body {
    bench::read_text $netlist
    set value [dashpair::sim::figure [bench::run [bench::read_text $bench_path] [list $netlist] fdamp_noise_tt_1.2 1.2] vn_uvrms]
    expr {$value > 31.46 && $value < 94.4 ? "ok" : $value}
} -result ok

# Its DC operating point settles at balance even with the outputs swapped.
test fdamp-noise-bench-10 {the sized amplifier with its outputs swapped fails the run} -body {
    bench::read_text $netlist
    set text [bench::replaced [bench::read_text $bench_path] {{xdut vdd 0 inp inn outn outp vocm vbp fdamp}}]
    set failed [catch {bench::run $text [list $netlist] fdamp_noise_swapped 1.2} message]
    list $failed [string match "sim: ngspice failed*" $message] [stopped fdamp_noise_swapped]
} -result {1 1 1}

cleanupTests
