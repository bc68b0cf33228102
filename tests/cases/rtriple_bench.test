# ==============================================================================
# rtriple_bench.test : the resistor triple bench's ratio measurement
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set bench build/benches/rtriple.spice
set netlist build/netlist/rtriple_ref.spice

proc read_text {path} {
    if {![file exists $path]} {
        error "$path is missing; run make first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc run_bench {text folder {vdd 1.2}} {
    set deck [dashpair::sim::deck $text [list $::netlist] [dict create vdd $vdd]]
    return [dashpair::sim::run $deck build/tests/$folder]
}

# The three figures of one run, as a dictionary
proc measure {text folder {vdd 1.2}} {
    set output [run_bench $text $folder $vdd]
    set figures [dict create]
    foreach name {err_b_pct err_c_pct ratio_err_pct} {
        dict set figures $name [dashpair::sim::figure $output $name]
    }
    return $figures
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) < $tolerance ? "ok" : $value}
}

# The copy also prints each resistor's current, which sets the size of a
# planted error.
proc with_currents {text} {
    set lines {}
    foreach side {a b c} {
        lappend lines "let i${side}_ua = i$side * 1e6" "echo i${side}_ua = \$&i${side}_ua"
    }
    return [string map [list "echo err_b_pct" "[join $lines \n]\necho err_b_pct"] $text]
}

proc currents {text folder} {
    set output [run_bench $text $folder]
    return [lmap side {a b c} {expr {[dashpair::sim::figure $output i${side}_ua] * 1e-6}}]
}

proc planted {text lines} {
    return "$text\n[join $lines \n]\n"
}

# A current beside a resistor adds to its reading and so lowers its apparent
# resistance. Returns the current that moves R(side)/R(A) by error %, given
# the resistor's own current.
proc beside {current error} {
    expr {$current * (1 / (1 + $error / 100.0) - 1)}
}

# ------------------------------------------------------------------------------
# Known ratios
# ------------------------------------------------------------------------------
# C's segments carry twice the voltage of A's and B's, and the rppd model's
# voltage coefficient leaves about 2e-6 % on err_c_pct.
test rtriple-bench-1 {a matched triple reads zero on both ratios} -body {
    set figures [measure [read_text $bench] rtriple_zero]
    lmap name {err_b_pct err_c_pct ratio_err_pct} {close_to [dict get $figures $name] 0.0 1e-5}
} -result {ok ok ok}

# 100 mV over A's 8 segments of 260 Ohm/sq x 5 um / 0.506 um, with an end
# resistance of 70 Ohm at each end of a segment, is 21.67 kOhm, and over C's
# 4 segments half of that.
test rtriple-bench-2 {the resistances of A and C are the hand figures within 5 %} -body {
    lassign [currents [with_currents [read_text $bench]] rtriple_hand] ia ib ic
    set hand [expr {8 * (260.0 * 5.0 / 0.506 + 2 * 70.0)}]
    list [close_to [expr {0.1 / $ia / $hand}] 1.0 0.05] [close_to [expr {0.1 / $ic / ($hand / 2)}] 1.0 0.05]
} -result {ok ok}

test rtriple-bench-3 {planted errors of both signs on B and on C read back with their sign} -body {
    set text [with_currents [read_text $bench]]
    lassign [currents $text rtriple_base] ia ib ic
    set found {}
    foreach {folder node current error vdd} [list \
        b_plus  b $ib  0.5 1.2 \
        b_minus b $ib -0.3 1.08 \
        c_plus  c $ic  0.4 1.2 \
        c_minus c $ic -0.6 1.08] {
        set line "Iplanted ${node}1 ${node}2 [beside $current $error]"
        set figures [measure [planted $text [list $line]] rtriple_$folder $vdd]
        set other [expr {$node eq "b" ? "err_c_pct" : "err_b_pct"}]
        lappend found [close_to [dict get $figures err_${node}_pct] $error 1e-4] \
            [close_to [dict get $figures $other] 0.0 1e-4] \
            [close_to [dict get $figures ratio_err_pct] $error 1e-4]
    }
    set found
} -result [lrepeat 12 ok]

# A current beside A of 0.4 % of its own lowers R(A) by 1/1.004, so both
# ratios read +0.4 %.
test rtriple-bench-4 {an error planted on A moves both ratios} -body {
    set text [with_currents [read_text $bench]]
    lassign [currents $text rtriple_base_a] ia ib ic
    set figures [measure [planted $text [list "Iplanted a1 a2 [expr {0.004 * $ia}]"]] rtriple_on_a]
    lmap name {err_b_pct err_c_pct ratio_err_pct} {close_to [dict get $figures $name] 0.4 1e-4}
} -result {ok ok ok}

test rtriple-bench-5 {unequal errors on B and C in both orders give the worse one with its sign} -body {
    set text [with_currents [read_text $bench]]
    lassign [currents $text rtriple_base_worse] ia ib ic
    set found {}
    foreach {folder error_b error_c worse} {
        b_minus  -0.5   0.3  -0.5
        c_minus   0.3  -0.5  -0.5
        b_plus    0.5  -0.3   0.5
        c_plus   -0.3   0.5   0.5
        c_close   0.30 -0.31 -0.31
        b_close  -0.31  0.30 -0.31
    } {
        set lines [list "Iplanted_b b1 b2 [beside $ib $error_b]" "Iplanted_c c1 c2 [beside $ic $error_c]"]
        set figures [measure [planted $text $lines] rtriple_worse_$folder]
        lappend found [close_to [dict get $figures ratio_err_pct] $worse 1e-4]
    }
    set found
} -result [lrepeat 6 ok]

# Equal currents from both ends of B and of C to the ring stand for leakage
# to the substrate, and the mean of the end currents cancels them.
test rtriple-bench-6 {current to the ring is left out} -body {
    set text [with_currents [read_text $bench]]
    lassign [currents $text rtriple_base_ring] ia ib ic
    set lines {}
    foreach {node current} [list b $ib c $ic] {
        foreach end {1 2} {
            lappend lines "Ileak_$node$end $node$end 0 [expr {0.01 * $current}]"
        }
    }
    set figures [measure [planted $text $lines] rtriple_ring]
    lmap name {err_b_pct err_c_pct ratio_err_pct} {close_to [dict get $figures $name] 0.0 1e-4}
} -result {ok ok ok}

# The second simulation reads one end current of each resistor in a plain
# operating point and forms the ratios here, with resistors planted beside
# B and C in both decks so that neither figure is zero. Its currents are
# printed to 12 digits, because echo keeps only 6.
test rtriple-bench-7 {a plain operating point gives the bench's figures} -body {
    set plants [list "Rplanted_b b1 b2 4Meg" "Rplanted_c c1 c2 1.2Meg"]
    set figures [measure [planted [read_text $bench] $plants] rtriple_again]
    set check [join [concat [list "* one end current of each resistor" \
        ".lib cornerRES.lib res_typ" ".include [file normalize $netlist]" \
        "Va1 a1 0 0.65" "Va2 a2 0 0.55" "Vb1 b1 0 0.65" "Vb2 b2 0 0.55" "Vc1 c1 0 0.65" "Vc2 c2 0 0.55" \
        "xdut a1 a2 b1 b2 c1 c2 0 rtriple_ref"] $plants [list \
        ".control" "set numdgt=12" "op" "let one_a = -i(va1)" "let one_b = -i(vb1)" "let one_c = -i(vc1)" \
        "print one_a" "print one_b" "print one_c" ".endc" ".end"]] \n]
    set output [dashpair::sim::run $check build/tests/rtriple_op]
    lassign [lmap side {a b c} {dashpair::sim::figure $output one_$side}] ia ib ic
    set ra [expr {0.1 / $ia}]
    set err_b [expr {(0.1 / $ib / $ra / 1.0 - 1) * 100}]
    set err_c [expr {(0.1 / $ic / $ra / 0.5 - 1) * 100}]
    set worse [expr {abs($err_b) >= abs($err_c) ? $err_b : $err_c}]
    list [close_to [dict get $figures err_b_pct] $err_b 1e-4] [close_to [dict get $figures err_c_pct] $err_c 1e-4] \
        [close_to [dict get $figures ratio_err_pct] $worse 1e-4] [expr {$worse < -0.5}]
} -result {ok ok ok 1}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
test rtriple-bench-8 {a bench whose C2 source is left out fails on C and on the worse} -body {
    set text [regsub -line {^Vc2 .*$} [read_text $bench] {}]
    set output [run_bench $text rtriple_open]
    lmap name {err_c_pct ratio_err_pct} {
        list [catch {dashpair::sim::figure $output $name} message] [regexp "^sim: figure $name" $message]
    }
} -result {{1 1} {1 1}}

test rtriple-bench-9 {a bench that leaves C's ports off the subcircuit call fails} -body {
    set text [regsub -line {^xdut .*$} [read_text $bench] {xdut a1 a2 b1 b2 0 rtriple_ref}]
    list [catch {measure $text rtriple_short_call} message] [regexp {^sim: (ngspice failed|figure)} $message]
} -result {1 1}

test rtriple-bench-10 {a missing bench fails} -body {
    list [catch {read_text build/benches/no_such_triple.spice} message] $message
} -result {1 {build/benches/no_such_triple.spice is missing; run make first}}

cleanupTests
