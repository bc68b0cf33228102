# ==============================================================================
# fdamp_dc_bench.test : the amplifier's operating-point bench
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set bench_path build/benches/dc.spice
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

proc run_bench {text netlists folder {vdd 1.2} {ibias 10e-6}} {
    set params [dict create vdd $vdd cload 2e-12 ibias $ibias vicm 0.3]
    set deck [dashpair::sim::deck $text $netlists $params]
    return [dashpair::sim::run $deck build/tests/$folder]
}

proc figures {output} {
    list [dashpair::sim::figure $output vocm_err_mv] [dashpair::sim::figure $output idd_ua]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) < $tolerance ? "ok" : $value}
}

# The DUT line replaced by other lines
proc replaced {text lines} {
    set body [split $text \n]
    set index [lsearch -regexp $body {^xdut }]
    if {$index < 0} {
        error "the bench has no xdut line"
    }
    return [join [lreplace $body $index $index {*}$lines] \n]
}

# ------------------------------------------------------------------------------
# Known operating points
# ------------------------------------------------------------------------------
# Outputs of 0.6125 V and 0.5815 V put the common mode at 0.597 V, 3 mV under
# VOCM = 0.6 V. The 10 k load draws 120 uA and the VBP leg 10 uA.
test fdamp-dc-bench-1 {set outputs and a set load read back at 1.2 V} -body {
    set lines {"Voutp outp 0 0.6125" "Voutn outn 0 0.5815" "Rload vdd 0 10k"}
    lassign [figures [run_bench [replaced [read_text $bench_path] $lines] {} fdamp_dc_known]] error current
    list [close_to $error -3.0 1e-4] [close_to $current 130.0 1e-3]
} -result {ok ok}

# At 1.08 V, VOCM is 0.54 V. Outputs of 0.5535 V and 0.5365 V sit 5.0 mV
# above it, and 27 k draws 40 uA beside the 20 uA leg.
test fdamp-dc-bench-2 {an error above VOCM reads positive at 1.08 V and the VBP leg follows its source} -body {
    set lines {"Voutp outp 0 0.5535" "Voutn outn 0 0.5365" "Rload vdd 0 27k"}
    set output [run_bench [replaced [read_text $bench_path] $lines] {} fdamp_dc_low 1.08 20e-6]
    lassign [figures $output] error current
    list [close_to $error 5.0 1e-4] [close_to $current 60.0 1e-3]
} -result {ok ok}

# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------
proc failed_run {text folder} {
    set failed [catch {figures [run_bench $text {} $folder]} message]
    set log [read_text build/tests/$folder/run.log]
    set printed [regexp -line {^\s*(vocm_err_mv|idd_ua)\s*=} $log]
    list $failed [regexp {^sim: (ngspice failed|figure)} $message] $printed
}

test fdamp-dc-bench-3 {a bench without its supply source fails} -body {
    set lines {"Voutp outp 0 0.6125" "Voutn outn 0 0.5815" "Rload vdd 0 10k"}
    set text [regsub -line {^Vdd .*$} [replaced [read_text $bench_path] $lines] {}]
    failed_run $text fdamp_dc_no_supply
} -result {1 1 0}

test fdamp-dc-bench-4 {a bench without its VOCM source fails} -body {
    set lines {"Voutp outp 0 0.6125" "Voutn outn 0 0.5815" "Rload vdd 0 10k"}
    set text [regsub -line {^Vocm .*$} [replaced [read_text $bench_path] $lines] {}]
    failed_run $text fdamp_dc_no_vocm
} -result {1 1 0}

# ngspice's transient fallback settles the undriven outputs at 0 V, so the
# figure is -VDD/2, far past any common-mode row, rather than a failed run.
test fdamp-dc-bench-5 {a bench with its DUT line removed reads the outputs at 0 V} -body {
    set text [regsub -line {^xdut .*$} [read_text $bench_path] {}]
    lassign [figures [run_bench $text {} fdamp_dc_open]] error current
    list [close_to $error -600.0 1e-3] [close_to $current 10.0 1e-3]
} -result {ok ok}

# ------------------------------------------------------------------------------
# Sized amplifier
# ------------------------------------------------------------------------------
# IDD and OCM error of the sizing report's second corner table
proc report_row {text key} {
    set columns {}
    foreach line [split $text \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq "corner"} {
            set columns $cells
        } elseif {[lindex $cells 0] eq $key && "IDD (µA)" in $columns} {
            set idd [lindex $cells [lsearch -exact $columns "IDD (µA)"]]
            set error [lindex $cells [lsearch -exact $columns "OCM error (mV)"]]
            if {[string is double -strict $idd] && [string is double -strict $error]} {
                return [list $idd $error]
            }
        }
    }
    error "the sizing report has no IDD row for $key"
}

test fdamp-dc-bench-6 {the sized amplifier at tt gives the sizing report's IDD and OCM error} -body {
    set report [read_text $sizes_path]
    set text [read_text $bench_path]
    read_text $netlist
    set result {}
    foreach vdd {1.2 1.08} {
        lassign [report_row $report tt/$vdd] idd error
        lassign [figures [run_bench $text [list $netlist] fdamp_dc_tt_$vdd $vdd]] found_error found_idd
        lappend result [close_to $found_idd $idd 0.5] [close_to $found_error $error 0.05]
    }
    set result
} -result {ok ok ok ok}

test fdamp-dc-bench-7 {a report without the row is refused} -body {
    list [catch {report_row "| corner | IDD (µA) | OCM error (mV) |\n| tt/1.2 | 250.9 |" tt/1.2} message] $message
} -result {1 {the sizing report has no IDD row for tt/1.2}}

# ------------------------------------------------------------------------------
# Reading at balance
# ------------------------------------------------------------------------------
# The bench closes the differential loop, so a mismatch sample's output
# common mode is read with its outputs balanced. One sample, seed 7, read at
# balance; then the same sample open loop with its input trimmed by the
# offset the balanced run settled at, and open loop untrimmed.
proc mismatch_deck {text seed} {
    set text [regsub -line {^\.lib cornerMOSlv\.lib mos_tt$} $text {.lib cornerMOSlv.lib mos_tt_mismatch}]
    set text [regsub -line {^\.lib cornerRES\.lib res_typ$} $text {.lib cornerRES.lib res_typ_mismatch}]
    if {![string match *mos_tt_mismatch* $text] || ![string match *res_typ_mismatch* $text]} {
        error "the bench names no typical model library to draw mismatch from"
    }
    # the first line of a deck is its title
    return [join [linsert [split $text \n] 1 ".option seed=$seed"] \n]
}

# The loop's two sources replaced by fixed inputs INP - INN = offset about VICM
proc open_loop {text offset} {
    set text [regsub -line {^Einn .*$} $text {}]
    set lines [list "Vinp inp 0 [expr {0.3 + $offset / 2.0}]" "Vinn inn 0 [expr {0.3 - $offset / 2.0}]"]
    set body [split $text \n]
    set index [lsearch -regexp $body {^Einp }]
    if {$index < 0} {
        error "the bench has no Einp line"
    }
    return [join [lreplace $body $index $index {*}$lines] \n]
}

# the offset the balanced run settles at, in V
proc with_offset {text} {
    set line {echo idd_ua = $&idd_ua}
    if {[string first $line $text] < 0} {
        error "the bench prints no idd_ua"
    }
    return [string map [list $line "$line\nlet vos = v(inp) - v(inn)\necho vos = \$&vos"] $text]
}

test fdamp-dc-bench-9 {a sample read at balance gives the OCM error of its input trimmed open loop, within 0.1 mV} -body {
    set text [mismatch_deck [read_text $bench_path] 7]
    set balanced [run_bench [with_offset $text] [list $netlist] fdamp_dc_balanced 1.08]
    set offset [dashpair::sim::figure $balanced vos]
    set error [dashpair::sim::figure $balanced vocm_err_mv]
    set trimmed [dashpair::sim::figure [run_bench [open_loop $text $offset] [list $netlist] fdamp_dc_trimmed 1.08] vocm_err_mv]
    set untrimmed [dashpair::sim::figure [run_bench [open_loop $text 0.0] [list $netlist] fdamp_dc_untrimmed 1.08] vocm_err_mv]
    # the sample must hold an offset that drives the untrimmed outputs apart
    list [expr {abs($offset) > 0.3e-3 ? "offset" : "offset $offset"}] [close_to $trimmed $error 0.1] \
        [expr {abs($untrimmed - $error) > 0.1 ? "apart" : "untrimmed $untrimmed at $error"}]
} -result {offset ok apart}

# A source in series with INP plants an input offset of either sign; the
# loop takes it up and the common mode reads as before. Open loop, the same
# 5 mV drives the outputs off balance and moves the common mode by far more.
proc planted {text volts} {
    set text [regsub -line {^Einp inp } $text {Einp inp_x }]
    return [regsub -line {^Einn .*$} $text "&\nVplant inp inp_x $volts"]
}

test fdamp-dc-bench-10 {a planted input offset of each sign reads the same OCM error at balance} -body {
    set text [read_text $bench_path]
    set plain [lindex [figures [run_bench $text [list $netlist] fdamp_dc_plain]] 0]
    set result {}
    foreach volts {5e-3 -5e-3} name {up down} {
        set found [lindex [figures [run_bench [planted $text $volts] [list $netlist] fdamp_dc_plant_$name]] 0]
        lappend result [close_to $found $plain 0.1]
    }
    set open [lindex [figures [run_bench [open_loop $text 5e-3] [list $netlist] fdamp_dc_plant_open]] 0]
    lappend result [expr {abs($open - $plain) > 1.0 ? "moved" : "open $open at $plain"}]
} -result {ok ok moved}

test fdamp-dc-bench-11 {a bench without the loop's sources or the typical libraries is refused} -body {
    set text [read_text $bench_path]
    list [catch {open_loop [regsub -line {^Einp .*$} $text {}] 0} message] $message \
        [catch {mismatch_deck [regsub -line {^\.lib cornerRES.*$} $text {}] 1} message] $message
} -result {1 {the bench has no Einp line} 1 {the bench names no typical model library to draw mismatch from}}

# ------------------------------------------------------------------------------
# VBP diode
# ------------------------------------------------------------------------------
proc diode_size {line} {
    set found [dict create m 1]
    foreach field $line {
        if {[regexp {^(w|l|ng|m)=(\S+)$} $field -> name value]} {
            dict set found $name $value
        }
    }
    return [lsort -stride 2 $found]
}

test fdamp-dc-bench-8 {the bench's VBP diode is the one the netlist names} -body {
    regexp -line {^XMVBP\s+vbp\s+vbp\s+vdd\s+vdd\s+(sg13_lv_pmos\s.*)$} [read_text $bench_path] -> drawn
    regexp -line {^\*\s*vbp diode:\s*(sg13_lv_pmos\s.*)$} [read_text $netlist] -> named
    set drawn [diode_size $drawn]
    set named [diode_size $named]
    expr {[dict size $named] == 4 && $drawn eq $named ? "ok" : "$drawn against $named"}
} -result ok

cleanupTests
