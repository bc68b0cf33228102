# ==============================================================================
# yield.test : one mismatch sample held to the binding rows
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair
source [file join [file dirname [info script]] bench_helpers.tcl]

set limits  signoff/fdamp.limits.toml
set netlist build/netlist/fdamp.spice
set folder  build/tests/yield
file delete -force $folder
file mkdir $folder

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc row {name figure low high} {
    dict create name $name figure $figure min $low max $high
}

# ------------------------------------------------------------------------------
# Binding rows
# ------------------------------------------------------------------------------
test yield-rows-1 {the specification's binding rows of fdamp, stretch rows left out} -body {
    lmap row [dashpair::yield::rows $limits fdamp] {
        list [dict get $row name] [dict get $row figure] [dict get $row min] [dict get $row max]
    }
} -result {{dc_gain ac.gain_db 55.0 {}} {unity_gain_freq ac.ugf_mhz 15.0 {}} {phase_margin ac.pm_deg 55.0 {}} {ocm_error dc.vocm_err_mv -15.0 15.0} {ocm_error_mismatch dc.vocm_err_mv -15.0 15.0} {input_offset offset.vos_mv -10.0 10.0} {supply_current dc.idd_ua {} 300.0}}

test yield-rows-2 {the benches come in the order of the rows} -body {
    dashpair::yield::benches [dashpair::yield::rows $limits fdamp]
} -result {ac dc offset}

test yield-rows-3 {another cell's rows and stretch rows are not binding here} -body {
    set path [write_file $folder/other.toml {
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 40
cell = "fdamp"

[[spec]]
name = "other_gain"
figure = "ac.gain_db"
min = 90
cell = "other"

[[spec]]
name = "noise"
figure = "noise.vn_uvrms"
max = 100
cell = "fdamp"
stretch = true
}]
    lmap row [dashpair::yield::rows $path fdamp] {dict get $row name}
} -result gain

test yield-rows-4 {a missing limits file fails} -body {
    list [catch {dashpair::yield::rows $folder/none.toml fdamp} message] $message
} -result {1 {yield: the limits file build/tests/yield/none.toml is missing}}

test yield-rows-5 {a garbled limits file fails} -body {
    set path [write_file $folder/garbled.toml "\[\[spec\]\]\nname = \"gain\nfigure = ac.gain_db\n"]
    list [catch {dashpair::yield::rows $path fdamp} message] [string match "yield: * could not be read: *" $message]
} -result {1 1}

test yield-rows-6 {a row without bounds or without a bench in its figure fails} -body {
    set unbounded [write_file $folder/unbounded.toml "\[\[spec\]\]\nname = \"gain\"\nfigure = \"ac.gain_db\"\ncell = \"fdamp\"\n"]
    set benchless [write_file $folder/benchless.toml "\[\[spec\]\]\nname = \"gain\"\nfigure = \"gain_db\"\nmin = 1\ncell = \"fdamp\"\n"]
    list [catch {dashpair::yield::rows $unbounded fdamp} first] $first \
        [catch {dashpair::yield::rows $benchless fdamp} second] $second
} -result {1 {yield: row gain has neither min nor max} 1 {yield: row gain has no BENCH.NAME figure: 'gain_db'}}

test yield-rows-7 {a file without a binding row of the cell fails} -body {
    list [catch {dashpair::yield::rows $limits nokit_cell} message] $message
} -result {1 {yield: signoff/fdamp.limits.toml holds no binding row for nokit_cell}}

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------
set rows [list [row gain ac.gain_db 55.0 {}] [row ocm dc.vocm_err_mv -15.0 15.0] [row idd dc.idd_ua {} 300.0]]

test yield-judge-1 {values just inside every bound pass} -body {
    dashpair::yield::failures $rows {ac.gain_db 55.001 dc.vocm_err_mv -14.999 dc.idd_ua 299.999}
} -result {}

test yield-judge-2 {a value just past each bound fails alone} -body {
    list [dashpair::yield::failures $rows {ac.gain_db 54.999 dc.vocm_err_mv 0 dc.idd_ua 250}] \
        [dashpair::yield::failures $rows {ac.gain_db 60 dc.vocm_err_mv -15.001 dc.idd_ua 250}] \
        [dashpair::yield::failures $rows {ac.gain_db 60 dc.vocm_err_mv 15.001 dc.idd_ua 250}] \
        [dashpair::yield::failures $rows {ac.gain_db 60 dc.vocm_err_mv 0 dc.idd_ua 300.001}]
} -result {{{gain 54.999}} {{ocm -15.001}} {{ocm 15.001}} {{idd 300.001}}}

test yield-judge-3 {two failing rows are both named, whichever fails further} -body {
    list [dashpair::yield::failures $rows {ac.gain_db 40 dc.vocm_err_mv 0 dc.idd_ua 301}] \
        [dashpair::yield::failures $rows {ac.gain_db 54.9 dc.vocm_err_mv 0 dc.idd_ua 400}]
} -result {{{gain 40} {idd 301}} {{gain 54.9} {idd 400}}}

test yield-judge-4 {a figure that was not measured fails} -body {
    list [catch {dashpair::yield::failures $rows {ac.gain_db 60 dc.idd_ua 250}} message] $message
} -result {1 {yield: figure dc.vocm_err_mv of row ocm was not measured}}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
set bench "* title\n.lib cornerMOSlv.lib mos_tt\nV1 a 0 \{vtrim\}\n.param vtrim=0\n.control\nop\n.endc\n.end\n"

test yield-deck-1 {the bench's models and end give way to the sample's header and netlist} -body {
    set lines [split [dashpair::yield::deck $bench h.spice n.spice] \n]
    list [lindex $lines 0] [lrange $lines 1 2] [lsearch -inline -all $lines .lib*] [lsearch -all $lines .end] [lindex $lines end]
} -result [list "* title at one mismatch sample" \
    [list ".include [file normalize h.spice]" ".include [file normalize n.spice]"] {} 8 .end]

test yield-deck-2 {a trim sets the bench's parameter, and a parameter the bench lacks fails} -body {
    set text [dashpair::yield::deck $bench h.spice n.spice {vtrim 0.0012}]
    list [regexp -line {^\.param vtrim=0\.0012$} $text] [regexp -line {^\.param vtrim=0$} $text] \
        [catch {dashpair::yield::deck $bench h.spice n.spice {vshift 1}} message] $message
} -result {1 0 1 {yield: the bench has no .param vshift to set}}

# ------------------------------------------------------------------------------
# Samples of the sized amplifier
# ------------------------------------------------------------------------------
# A nominal header at tt, 27 C and 1.2 V stands in for signoff's.
proc header {path {process tt} {seed {}}} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set tail [expr {$seed eq "" ? "" : "_mismatch"}]
    set lines [list "* sample header" \
        ".lib [file join $models cornerMOSlv.lib] mos_$process$tail" \
        ".lib [file join $models cornerRES.lib] res_typ$tail" \
        ".lib [file join $models cornerCAP.lib] cap_typ$tail"]
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp 27" ".param vdd=1.2" ".param cload=2e-12" ".param ibias=1e-05" ".param vicm=0.3"
    write_file $path "[join $lines \n]\n"
}

# A copy of the netlist with one change, never the netlist itself
proc netlist_with {name pattern replacement} {
    set text [regsub -all -line $pattern [bench::read_text $::netlist] $replacement]
    write_file $::folder/$name.spice $text
}

proc run_script {dir header netlist {benches build/benches}} {
    set failed [catch {exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$dir \
        tclsh scripts/yield.tcl $::limits fdamp $benches 2>@1} output]
    list $failed $output
}

set nominal [header $folder/nominal.spice]

test yield-sample-1 {the nominal amplifier passes and gives the AC bench's own figures} -body {
    lassign [run_script $folder/nominal $nominal $netlist] failed output
    set direct [bench::run [bench::read_text build/benches/ac.spice] [list $netlist] yield/direct]
    list $failed [dashpair::sim::figure $output pass] \
        [bench::close_to [dashpair::sim::figure $output ac_gain_db] [dashpair::sim::figure $direct gain_db] 0.01] \
        [bench::close_to [dashpair::sim::figure $output ac_pm_deg] [dashpair::sim::figure $direct pm_deg] 0.01]
} -result {0 1 ok ok}

# CCA and CCB at half their units, as the cc_halved fault plants them: the
# units above half of CCA's count are left out of both
test yield-sample-2 {a copy with CC halved fails on phase margin and names the row} -body {
    set units [llength [regexp -all -inline -line {^XCCA_\d+ } [bench::read_text $netlist]]]
    if {$units < 2} {
        error "the netlist holds $units units of CCA"
    }
    set upper {}
    for {set unit [expr {$units / 2 + 1}]} {$unit <= $units} {incr unit} {
        lappend upper $unit
    }
    set path [netlist_with cc_half "^XCC\[AB\]_([join $upper |]) .*\$" {}]
    lassign [run_script $folder/cc_half $nominal $path] failed output
    list $failed [dashpair::sim::figure $output pass] [regexp -line {^yield: row phase_margin fails at } $output]
} -result {0 0 1}

# M1A at twice its width, as input_double_width plants it, puts tens of mV of
# offset at the input. Open loop that much rails the outputs, so untrimmed the
# AC bench reads a collapsed gain and fails its own start check.
test yield-sample-3 {the AC bench runs at the sample's balance} -body {
    set path [netlist_with wide_m1a {^(XM1A\s.*)w=80u(.*)ng=20$} {\1w=160u\2ng=40}]
    set rows [dashpair::yield::rows $limits fdamp]
    set trimmed [dashpair::yield::measure $rows build/benches $nominal $path $folder/trimmed {ac {offset.vos_mv vtrim 1e-3}}]
    set failed [catch {dashpair::yield::measure $rows build/benches $nominal $path $folder/open}]
    set open [dashpair::sim::figure [bench::read_text $folder/open/ac/run.log] gain_db]
    list [expr {abs([dict get $trimmed offset.vos_mv]) > 10}] \
        [expr {[dict get $trimmed ac.gain_db] > 55}] $failed [expr {$open < 55}]
} -result {1 1 1 1}

# Three decks at one seed see one sample, so the offset bench alone gives
# the figure that the sample run gives.
test yield-sample-4 {a mismatch sample's offset is the offset bench's at the same seed} -body {
    set sampled [header $folder/seed3.spice tt 3]
    lassign [run_script $folder/seed3 $sampled $netlist] failed output
    set deck [dashpair::yield::deck [bench::read_text build/benches/offset.spice] $sampled $netlist]
    set alone [dashpair::sim::figure [dashpair::sim::run $deck $folder/seed3_alone] vos_mv]
    set found [dashpair::sim::figure $output offset_vos_mv]
    list $failed [bench::close_to $found $alone 1e-6] [expr {abs($found) > 0.01}]
} -result {0 ok 1}

# ------------------------------------------------------------------------------
# Runs that cannot be judged
# ------------------------------------------------------------------------------
# The offset bench runs first, because the AC bench's trim comes from it.
test yield-input-1 {no header, a missing netlist or a missing bench deck exits with 1} -body {
    set none [catch {exec env -u SIGNOFF_HEADER SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder/x \
        tclsh scripts/yield.tcl $limits fdamp build/benches 2>@1} first]
    lassign [run_script $folder/missing $nominal $folder/none.spice] second
    write_file $folder/benches/ac.spice [bench::read_text build/benches/ac.spice]
    lassign [run_script $folder/nobench $nominal $netlist $folder/benches] third text
    list $none [string match "yield: SIGNOFF_HEADER is not set*" $first] $second $third \
        [string match "yield: bench $folder/benches/offset.spice is missing*" $text]
} -result {1 1 1 1 1}

# The AC bench's start check raised past any gain stands in for a failed
# measurement
test yield-input-2 {a deck that fails its own measurement exits with 1 and prints no pass} -body {
    write_file $folder/broken/offset.spice [bench::read_text build/benches/offset.spice]
    write_file $folder/broken/dc.spice [bench::read_text build/benches/dc.spice]
    set text [bench::read_text build/benches/ac.spice]
    set broken [string map {"gain[0] > 0 &" "gain[0] > 1000 &"} $text]
    write_file $folder/broken/ac.spice $broken
    lassign [run_script $folder/broken_run $nominal $netlist $folder/broken] failed output
    list [expr {$broken ne $text}] $failed [regexp -line {^pass\s*=} $output]
} -result {1 1 0}

cleanupTests
