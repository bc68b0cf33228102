# ==============================================================================
# fdamp_cmloop_bench.test : common-mode loop margin of the cmloop bench
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set cmloop_bench   build/benches/cmloop.spice
set cmloop_netlist build/netlist/fdamp.spice
set cmloop_folder  build/tests/cmloop
set cmloop_params  {vdd 1.2 cload 2e-12 ibias 10e-6 vicm 0.3}

proc cmloop_text {path} {
    if {![file exists $path]} {
        error "$path is missing; run make first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc cmloop_measure {netlist folder} {
    set text [cmloop_text $::cmloop_bench]
    set deck [dashpair::sim::deck $text [list $netlist] $::cmloop_params]
    set output [dashpair::sim::run $deck $::cmloop_folder/$folder]
    return [dashpair::sim::figure $output pm_deg]
}

# ------------------------------------------------------------------------------
# Synthetic loop
# ------------------------------------------------------------------------------
# An ideal fdamp whose loop is an integrator (gm into C) and one pole (R into
# Cp), closed at its own node cms and read by the bench unchanged. Then
# wn = 1/(2 zeta R Cp) and gm = C/(4 zeta^2 R Cp), with C = Cp = 1 pF.
proc cmloop_synthetic {name zeta frequency {sense cms}} {
    set tau [expr {1.0 / (2 * $zeta * 2 * acos(-1) * $frequency)}]
    set gm [expr {1e-12 / (4 * $zeta * $zeta * $tau)}]
    set path [file join $::cmloop_folder netlists $name.spice]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join [list \
        "* synthetic common-mode loop, zeta $zeta" \
        ".subckt fdamp VDD VSS INP INN OUTP OUTN VOCM VBP" \
        "Gerror 0 a VOCM $sense $gm" \
        "Cint   a 0 1p" \
        "Rleak  a 0 1e12" \
        "Ebuf   b 0 a 0 1" \
        "Rpole  b $sense [expr {$tau / 1e-12}]" \
        "Cpole  $sense 0 1p" \
        "Eoutp  OUTP 0 $sense 0 1" \
        "Eoutn  OUTN 0 $sense 0 1" \
        ".ends fdamp"] \n]
    close $handle
    return [dict create path $path gm $gm tau $tau]
}

# The loop's own margin, from its crossover: |gm/(w C)| / |1 + j w tau| = 1.
proc cmloop_exact {loop} {
    set ratio [expr {[dict get $loop gm] / 1e-12}]
    set tau [dict get $loop tau]
    set square [expr {(-1 + sqrt(1 + 4 * $tau ** 2 * $ratio ** 2)) / (2 * $tau ** 2)}]
    return [expr {90 - atan(sqrt($square) * $tau) * 180 / acos(-1)}]
}

proc cmloop_close {value expected tolerance} {
    expr {abs($value - $expected) < $tolerance ? "ok" : "$value against $expected"}
}

test cmloop-bench-1 {a poorly damped loop (zeta 0.3) reads its margin within 2 degrees} -body {
    set loop [cmloop_synthetic poor 0.3 5e6]
    cmloop_close [cmloop_measure [dict get $loop path] poor] [cmloop_exact $loop] 2
} -result ok

test cmloop-bench-2 {a well damped loop (zeta 0.65) reads its margin within 2 degrees} -body {
    set loop [cmloop_synthetic well 0.65 5e6]
    cmloop_close [cmloop_measure [dict get $loop path] well] [cmloop_exact $loop] 2
} -result ok

# Past zeta = 1 the step has no overshoot and past 0.707 the response has no
# peaking; the reading at -90 degrees still gives zeta.
test cmloop-bench-3 {a loop without overshoot or peaking (zeta 1.5) reads its margin within 2 degrees} -body {
    set loop [cmloop_synthetic damped 1.5 5e6]
    cmloop_close [cmloop_measure [dict get $loop path] damped] [cmloop_exact $loop] 2
} -result ok

# With zeta 20 and wn at 2 GHz the response falls off from 50 MHz as one pole
# and its phase stays above -90 degrees up to the sweep's end.
test cmloop-bench-4 {a first-order response, whose phase never reaches -90 degrees, reads 90} -body {
    set loop [cmloop_synthetic first 20 2e9]
    list [cmloop_measure [dict get $loop path] first] [cmloop_close [cmloop_exact $loop] 90 0.1]
} -result {90 ok}

# The sweep ends at 1 GHz.
test cmloop-bench-5 {a natural frequency just inside the sweep reads, and one just past it fails} -body {
    set inside [cmloop_synthetic inside 0.5 0.9e9]
    set past [cmloop_synthetic past 0.5 1.1e9]
    list [cmloop_close [cmloop_measure [dict get $inside path] inside] [cmloop_exact $inside] 2] \
        [catch {cmloop_measure [dict get $past path] past} message] $message
} -result {ok 1 {sim: figure pm_deg was not printed}}

# ------------------------------------------------------------------------------
# Missing input
# ------------------------------------------------------------------------------
test cmloop-bench-6 {a block without the sense node cms fails} -body {
    set loop [cmloop_synthetic no_sense 0.5 5e6 sense]
    list [catch {cmloop_measure [dict get $loop path] no_sense} message] \
        [regexp {^sim: (ngspice failed|figure pm_deg was not printed)} $message]
} -result {1 1}

test cmloop-bench-7 {a sense node that does not follow VOCM fails} -body {
    set loop [cmloop_synthetic still 0.5 5e6]
    set path [file join $::cmloop_folder netlists still_held.spice]
    set text [string map {"Cpole  cms 0 1p" "Vhold  cms 0 0"} [cmloop_text [dict get $loop path]]]
    set handle [open $path w]
    puts $handle $text
    close $handle
    list [catch {cmloop_measure $path still} message] \
        [regexp {^sim: (ngspice failed|figure pm_deg was not printed)} $message]
} -result {1 1}

test cmloop-bench-8 {a missing bench fails} -body {
    set ::cmloop_bench build/benches/no_such_bench.spice
    list [catch {cmloop_measure $::cmloop_netlist missing} message] $message
} -cleanup {
    set ::cmloop_bench build/benches/cmloop.spice
} -result {1 {build/benches/no_such_bench.spice is missing; run make first}}

# ------------------------------------------------------------------------------
# Sized netlist
# ------------------------------------------------------------------------------
# R12's comparison at tt, 1.2 V: the unbroken loop against the return ratio
# broken at the M6C gate, which holds the whole loop.
test cmloop-bench-9 {the sized block's margin agrees with the M6C gate break within 10 degrees} -body {
    cmloop_text $::cmloop_netlist
    set bench [cmloop_measure $::cmloop_netlist sized]
    set figures [dict get [dashpair::corners::run $::cmloop_netlist $::cmloop_folder/corners 2 tt/1.2] tt/1.2]
    cmloop_close $bench [dict get $figures cm_gate_pm_deg] 10
} -result ok

cleanupTests
