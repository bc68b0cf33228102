# ==============================================================================
# fdamp_ac_bench.test : the amplifier's AC bench and its crossing measurement
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set bench_path build/benches/ac.spice
set netlist    build/netlist/fdamp.spice
set sizes_path doc/fdamp_sizes.md

proc read_text {path} {
    if {![file exists $path]} {
        error "$path is missing; run make first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc run_bench {text netlists folder {vdd 1.2}} {
    set params [dict create vdd $vdd cload 2e-12 ibias 10e-6 vicm 0.3]
    set deck [dashpair::sim::deck $text $netlists $params]
    return [dashpair::sim::run $deck build/tests/$folder]
}

proc figures {output} {
    set found {}
    foreach name {gain_db ugf_mhz pm_deg} {
        dict set found $name [dashpair::sim::figure $output $name]
    }
    return $found
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) < $tolerance ? "ok" : $value}
}

proc relative_to {value expected share} {
    expr {abs($value / $expected - 1) < $share ? "ok" : $value}
}

# A failed run either stops ngspice with an error or leaves a figure out, and
# its log must hold neither crossing figure.
proc failed_run {text folder} {
    set failed [catch {figures [run_bench $text {} $folder]} message]
    set log [read_text build/tests/$folder/run.log]
    set printed [regexp -line {^\s*(ugf_mhz|pm_deg)\s*=} $log]
    list $failed [regexp {^sim: (ngspice failed|figure)} $message] $printed
}

# ------------------------------------------------------------------------------
# Linear stand-in
# ------------------------------------------------------------------------------
# The DUT is replaced by a gain A0 and an RC pole (R1, C1), a buffer, and a
# lag section of R2 in series with R3 and C2 to ground. The differential output
# is the lag node, split half and half between OUTP and OUTN.
#   H(f) = A0 (1 + jf/z) / ((1 + jf/p1) (1 + jf/p2))
#   p1 = 1 / (2 pi R1 C1), p2 = 1 / (2 pi (R2 + R3) C2), z = 1 / (2 pi R3 C2)
proc linear {text gain r1 c1 r2 r3 c2} {
    set lines [split $text \n]
    set index [lsearch -regexp $lines {^xdut }]
    if {$index < 0} {
        error "the bench has no xdut line"
    }
    set network [list \
        "Ein   d    0 inp inn $gain" \
        "R1    d    n1 $r1" \
        "C1    n1   0  $c1" \
        "Ebuf  b    0  n1 0 1" \
        "R2    b    n2 $r2" \
        "R3    n2   m  $r3" \
        "C2    m    0  $c2" \
        "Eoutp outp 0  n2 0 0.5" \
        "Eoutn outn 0  n2 0 -0.5"]
    return [join [lreplace $lines $index $index {*}$network] \n]
}

# Setting |H| = 1 and u = f^2 gives a quadratic,
#   u^2 / (p1^2 p2^2) + u (1/p1^2 + 1/p2^2 - A0^2/z^2) + 1 - A0^2 = 0,
# whose positive root is the unity-gain frequency, and
#   PM = 180 - atan(f/p1) - atan(f/p2) + atan(f/z).
proc expected {gain r1 c1 r2 r3 c2} {
    set pi [expr {acos(-1)}]
    set p1 [expr {1 / (2 * $pi * $r1 * $c1)}]
    set p2 [expr {1 / (2 * $pi * ($r2 + $r3) * $c2)}]
    set z  [expr {1 / (2 * $pi * $r3 * $c2)}]
    set a  [expr {1 / ($p1 * $p1 * $p2 * $p2)}]
    set b  [expr {1 / ($p1 * $p1) + 1 / ($p2 * $p2) - $gain * $gain / ($z * $z)}]
    set c  [expr {1 - $gain * $gain}]
    set f  [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set pm [expr {180 - (atan($f / $p1) + atan($f / $p2) - atan($f / $z)) * 180 / $pi}]
    set low [expr {20 * log10($gain * hypot(1, 10 / $z) / hypot(1, 10 / $p1) / hypot(1, 10 / $p2))}]
    return [dict create gain_db $low ugf_mhz [expr {$f / 1e6}] pm_deg $pm]
}

proc compare {measured reference} {
    list [close_to [dict get $measured gain_db] [dict get $reference gain_db] 1e-3] \
        [relative_to [dict get $measured ugf_mhz] [dict get $reference ugf_mhz] 0.01] \
        [close_to [dict get $measured pm_deg] [dict get $reference pm_deg] 0.5]
}

# A0 = 1000, R1 = 10 k, C1 = 1.5 nF, R2 = R3 = 1 k, C2 = 4 pF:
#   p1 = 10.610 kHz, p2 = 19.894 MHz, z = 39.789 MHz
#   a = 2.2443e-23, b = 8.2510e-9, c = -999999, u = 9.6085e13
#   f = 9.8023 MHz
#   PM = 180 - 89.938 - 26.235 + 13.845 = 77.671 deg
test fdamp-ac-bench-1 {a network of two poles and a zero reads its UGF within 1 % and PM within 0.5 deg} -body {
    set values {1000 10e3 1.5e-9 1e3 1e3 4e-12}
    set output [run_bench [linear [read_text $bench_path] {*}$values] {} fdamp_ac_linear]
    compare [figures $output] [expected {*}$values]
} -result {ok ok ok}

# R2 = 3 k moves p2 to 9.947 MHz with z unchanged:
#   a = 8.9772e-23, b = 8.2510e-9, u = 6.9159e13
#   f = 8.3162 MHz
#   PM = 180 - 89.927 - 39.901 + 11.809 = 61.982 deg
test fdamp-ac-bench-2 {a lower margin reads back as well} -body {
    set values {1000 10e3 1.5e-9 3e3 1e3 4e-12}
    set output [run_bench [linear [read_text $bench_path] {*}$values] {} fdamp_ac_lower]
    compare [figures $output] [expected {*}$values]
} -result {ok ok ok}

# ------------------------------------------------------------------------------
# Sweep end and bad responses
# ------------------------------------------------------------------------------
# With p2 and z at 80 and 160 THz the network is a single pole, and the
# crossing is A0 p1 to within 1e-6. C1 = 16.8 pF puts it at 9.47 GHz, inside
# the 10 GHz sweep, and C1 = 15.2 pF at 10.47 GHz, past it.
test fdamp-ac-bench-3 {a crossing just inside the sweep end reads back} -body {
    set values {1000 1e3 16.8e-12 1 1 1e-15}
    set output [run_bench [linear [read_text $bench_path] {*}$values] {} fdamp_ac_inside]
    compare [figures $output] [expected {*}$values]
} -result {ok ok ok}

test fdamp-ac-bench-4 {a crossing just past the sweep end fails the run} -body {
    failed_run [linear [read_text $bench_path] 1000 1e3 15.2e-12 1 1 1e-15] fdamp_ac_past
} -result {1 1 0}

test fdamp-ac-bench-5 {a gain below 0 dB from the start fails the run} -body {
    failed_run [linear [read_text $bench_path] 0.5 10e3 1.5e-9 1e3 1e3 4e-12] fdamp_ac_below
} -result {1 1 0}

# Swapped outputs start at 180 deg and would read a margin near 270 deg.
test fdamp-ac-bench-6 {a negative low-frequency gain fails the run} -body {
    failed_run [linear [read_text $bench_path] -1000 10e3 1.5e-9 1e3 1e3 4e-12] fdamp_ac_inverted
} -result {1 1 0}

test fdamp-ac-bench-7 {a bench with its DUT line removed fails} -body {
    set text [regsub -line {^xdut .*$} [read_text $bench_path] {}]
    failed_run $text fdamp_ac_open
} -result {1 1 0}

test fdamp-ac-bench-8 {a bench without an xdut line is refused} -body {
    set text [regsub -line {^xdut .*$} [read_text $bench_path] {}]
    list [catch {linear $text 1000 10e3 1.5e-9 1e3 1e3 4e-12} message] $message
} -result {1 {the bench has no xdut line}}

# ------------------------------------------------------------------------------
# Sized amplifier
# ------------------------------------------------------------------------------
# The row of the sizing report's first corner table for a corner and supply,
# as gain, UGF and PM from AC
proc report_row {text key} {
    foreach line [split $text \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq $key && [llength $cells] == 7} {
            return [list [lindex [lindex $cells 1] 0] [lindex [lindex $cells 3] 0] [lindex [lindex $cells 4] 0]]
        }
    }
    error "the sizing report has no gain row for $key"
}

test fdamp-ac-bench-9 {the sized amplifier at tt gives the sizing report's gain, UGF and PM} -body {
    set report [read_text $sizes_path]
    set text [read_text $bench_path]
    read_text $netlist
    set result {}
    foreach vdd {1.2 1.08} {
        lassign [report_row $report tt/$vdd] gain ugf pm
        set found [figures [run_bench $text [list $netlist] fdamp_ac_tt_$vdd $vdd]]
        lappend result [close_to [dict get $found gain_db] $gain 0.2] \
            [relative_to [dict get $found ugf_mhz] $ugf 0.02] \
            [close_to [dict get $found pm_deg] $pm 0.5]
    }
    set result
} -result {ok ok ok ok ok ok}

test fdamp-ac-bench-10 {a report without the row is refused} -body {
    list [catch {report_row "| tt/1.2 | 61.59 |" tt/1.2} message] $message
} -result {1 {the sizing report has no gain row for tt/1.2}}

# ------------------------------------------------------------------------------
# VBP diode
# ------------------------------------------------------------------------------
# Model, width, length and fingers of the bench's diode and of the netlist's
# comment line
proc bench_diode {text} {
    if {![regexp -line {^XMVBP\s+vbp\s+vbp\s+vdd\s+vdd\s+(\S+)\s+(.*)$} $text -> model fields]} {
        error "the bench has no VBP diode from vbp to vdd"
    }
    return [diode_fields $model $fields]
}

proc netlist_diode {text} {
    if {![regexp -line {^\*\s*vbp diode:\s*(\S+)\s+(.*?)\s*$} $text -> model fields]} {
        error "the netlist has no vbp diode line"
    }
    return [diode_fields $model $fields]
}

proc diode_fields {model fields} {
    set found [dict create model $model m 1]
    foreach field $fields {
        if {![regexp {^(w|l|ng|m)=(\S+)$} $field -> name value]} {
            error "garbled diode field '$field'"
        }
        dict set found $name $value
    }
    foreach name {w l ng} {
        if {![dict exists $found $name]} {
            error "the diode has no $name"
        }
    }
    return [lsort -stride 2 $found]
}

test fdamp-ac-bench-11 {the bench's VBP diode is the one the netlist names} -body {
    set bench [bench_diode [read_text $bench_path]]
    set named [netlist_diode [read_text $netlist]]
    expr {$bench eq $named ? "ok" : "$bench against $named"}
} -result ok

test fdamp-ac-bench-12 {a diode of another width is told apart} -body {
    set text [regsub -line {^(XMVBP .* )w=\S+} [read_text $bench_path] {\1w=8u}]
    expr {[bench_diode $text] eq [netlist_diode [read_text $netlist]]}
} -result 0

test fdamp-ac-bench-13 {a netlist without the diode line is refused} -body {
    list [catch {netlist_diode ".subckt fdamp VDD VSS\n.ends"} message] $message
} -result {1 {the netlist has no vbp diode line}}

cleanupTests
