# ==============================================================================
# mirror_bench.test : the mirror benches' ratio measurements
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

proc measure {bench netlist folder {vdd 1.2}} {
    set deck [dashpair::sim::deck $bench [list $netlist] [dict create vdd $vdd]]
    set output [dashpair::sim::run $deck build/tests/$folder]
    return [dashpair::sim::figure $output ratio_err_pct]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) < $tolerance ? "ok" : $value}
}

# A current source beside an output moves that output's reading by a known
# share of its expected current.
proc planted {text lines} {
    return "$text\n[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Two-device mirror
# ------------------------------------------------------------------------------
set mirror2 [list build/benches/mirror2.spice build/netlist/mirror2_ref.spice]

test mirror2-bench-1 {a matched mirror reads zero} -body {
    lassign $mirror2 bench netlist
    close_to [measure [read_text $bench] $netlist mirror2_zero] 0.0 1e-3
} -result ok

# D2 carries 20 uA out of the mirror into Vd2, so 200 nA injected into d2 is
# +1 % and -100 nA is -0.5 %.
test mirror2-bench-2 {planted +1 % and -0.5 % errors read back within 1e-4 %} -body {
    lassign $mirror2 bench netlist
    set text [read_text $bench]
    set base [measure $text $netlist mirror2_base]
    list [close_to [measure [planted $text {"Iplanted 0 d2 200n"}] $netlist mirror2_plus] [expr {$base + 1.0}] 1e-4] \
        [close_to [measure [planted $text {"Iplanted 0 d2 -100n"}] $netlist mirror2_minus 1.08] [expr {$base - 0.5}] 1e-4]
} -result {ok ok}

test mirror2-bench-3 {the gate the bench finds gives 20 uA and the same ratio in a plain operating point} -body {
    lassign $mirror2 bench netlist
    set deck [dashpair::sim::deck [read_text $bench] [list $netlist] {vdd 1.2}]
    set output [dashpair::sim::run $deck build/tests/mirror2_gate]
    regexp -line {^vgref\s*=\s*(\S+)} $output -> vgref
    set err [dashpair::sim::figure $output ratio_err_pct]
    set check [join [list "* operating point at the measured gate voltage" \
        ".lib cornerMOSlv.lib mos_tt" ".include [file normalize $netlist]" \
        "Vdd vdd 0 1.2" "Vd1 d1 0 0.6" "Vd2 d2 0 0.6" "Vg g 0 $vgref" \
        "xdut d1 d2 g vdd vdd mirror2_ref" \
        ".control" "op" "let i1 = i(vd1) * 1e6" "let i2 = i(vd2) * 1e6" \
        "echo i1_ua = \$&i1" "echo i2_ua = \$&i2" ".endc" ".end"] \n]
    set output [dashpair::sim::run $check build/tests/mirror2_op]
    set i1 [dashpair::sim::figure $output i1_ua]
    set i2 [dashpair::sim::figure $output i2_ua]
    list [close_to $i1 20.0 1e-3] [close_to [expr {($i2 / $i1 - 1) * 100}] $err 1e-4]
} -result {ok ok}

test mirror2-bench-4 {a bench whose output D2 is left open fails} -body {
    lassign $mirror2 bench netlist
    set text [regsub -line {^Vd2 .*$} [read_text $bench] {}]
    list [catch {measure $text $netlist mirror2_open} message] [regexp {^sim: (ngspice failed|figure ratio_err_pct)} $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# Three-device mirror
# ------------------------------------------------------------------------------
set mirror3 [list build/benches/mirror3.spice build/netlist/mirror3_ref.spice]

test mirror3-bench-1 {a matched mirror reads zero} -body {
    lassign $mirror3 bench netlist
    close_to [measure [read_text $bench] $netlist mirror3_zero] 0.0 5e-3
} -result ok

# Each output sinks 15 uA, so a source drawing 120 nA more from it is +0.8 %
# and one drawing 45 nA less is -0.3 %.
test mirror3-bench-2 {unequal errors in both orders give the worse one with its sign} -body {
    lassign $mirror3 bench netlist
    set text [read_text $bench]
    set base [measure $text $netlist mirror3_base]
    set found {}
    foreach {folder d2 d3 expected} {
        plus_first   120n -45n  0.8
        plus_second  -45n 120n  0.8
        minus_first  -120n 45n  -0.8
        minus_second 45n -120n  -0.8
    } {
        set lines [list "Iplanted2 d2 0 $d2" "Iplanted3 d3 0 $d3"]
        lappend found [close_to [measure [planted $text $lines] $netlist mirror3_$folder] [expr {$base + $expected}] 1e-4]
    }
    set found
} -result {ok ok ok ok}

test mirror3-bench-3 {a planted error reads back at 1.08 V} -body {
    lassign $mirror3 bench netlist
    set text [read_text $bench]
    set base [measure $text $netlist mirror3_low 1.08]
    close_to [measure [planted $text {"Iplanted2 d2 0 30n"}] $netlist mirror3_low_plus 1.08] [expr {$base + 0.2}] 1e-4
} -result ok

# The second simulation holds both drains on the diode by voltage-controlled
# sources in one operating point, in place of the bench's two steps.
test mirror3-bench-4 {a second simulation with the drains slaved to the diode gives the same figure} -body {
    lassign $mirror3 bench netlist
    set err [measure [read_text $bench] $netlist mirror3_again]
    set check [join [list "* outputs slaved to the diode voltage" \
        ".lib cornerMOSlv.lib mos_tt" ".include [file normalize $netlist]" \
        "Vdd vdd 0 1.2" "Iref vdd g 10u" "Ed2 d2 0 g 0 1" "Ed3 d3 0 g 0 1" \
        "xdut d2 d3 g 0 0 mirror3_ref" \
        ".control" "op" "let e2 = (-i(ed2) / 15e-6 - 1) * 100" "let e3 = (-i(ed3) / 15e-6 - 1) * 100" \
        "echo e2_pct = \$&e2" "echo e3_pct = \$&e3" ".endc" ".end"] \n]
    set output [dashpair::sim::run $check build/tests/mirror3_slaved]
    set e2 [dashpair::sim::figure $output e2_pct]
    set e3 [dashpair::sim::figure $output e3_pct]
    close_to [expr {abs($e2) >= abs($e3) ? $e2 : $e3}] $err 1e-4
} -result ok

test mirror3-bench-5 {a bench whose output D3 is left open fails} -body {
    lassign $mirror3 bench netlist
    set text [regsub -line {^Vd3 .*$} [read_text $bench] {}]
    list [catch {measure $text $netlist mirror3_open} message] [regexp {^sim: (ngspice failed|figure ratio_err_pct)} $message]
} -result {1 1}

test mirror3-bench-6 {a missing bench fails} -body {
    list [catch {read_text build/benches/no_such_mirror.spice} message] $message
} -result {1 {build/benches/no_such_mirror.spice is missing; run make first}}

cleanupTests
