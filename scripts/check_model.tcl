# ==============================================================================
# check_model.tcl : model figures against ngspice AC of the amplifier
# ==============================================================================
# Usage: tclsh scripts/check_model.tcl NETLIST [FOLDER]
# One ngspice run of NETLIST's fdamp at tt, 27 C and 1.2 V with 2 pF on each
# output: an operating point, whose gm, gds, capacitances and passives feed
# the model (dashpair::model::from_op), and an AC sweep, fitted with the
# model's own rational form. One line a compared figure; any FAIL line or a
# run that cannot be judged exits with 1. The VBP diode is read from the
# netlist's "* vbp diode:" line.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require dashpair
cd $root

# Limits of the comparison
set limits {
    gain_db   2.0
    pm_deg    5.0
    root      0.30
    band      10.0
}

proc stop {message} {
    puts stderr "check-model: $message"
    puts "check-model: FAIL, the comparison could not be made"
    exit 1
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: check_model.tcl NETLIST [FOLDER]"
    exit 2
}
lassign $argv netlist folder
if {$folder eq ""} {
    set folder build/check_model
}
if {![file exists $netlist]} {
    stop "no netlist at $netlist"
}
set handle [open $netlist]
set text [read $handle]
close $handle
if {![regexp -line {^\*\s*vbp diode:\s*(sg13_lv_pmos\s.*)$} $text -> diode]} {
    stop "$netlist has no '* vbp diode: sg13_lv_pmos w=... l=... ng=...' line"
}

# ------------------------------------------------------------------------------
# Operating point and AC in one run
# ------------------------------------------------------------------------------
if {[catch {dashpair::model::passive_counts $text} counts]} {
    stop $counts
}
set control [concat {"set num_threads=1" "op"} [dashpair::model::op_lines xdut $counts] \
    {"ac dec 50 1 10g" "let h = v(outp) - v(outn)" "wrdata ac.txt h"}]

set deck [join [list "* fdamp model check at tt, 27 C and 1.2 V" \
    ".lib cornerMOSlv.lib mos_tt" ".lib cornerRES.lib res_typ" ".lib cornerCAP.lib cap_typ" ".temp 27" \
    ".include [file normalize $netlist]" \
    "Vdd vdd 0 1.2" "Iref vbp 0 10u" "XVBP vbp vbp vdd vdd $diode" "Vocm vocm 0 0.6" \
    "Vinp inp 0 dc 0.3 ac 0.5" "Vinn inn 0 dc 0.3 ac -0.5" "CLP outp 0 2p" "CLN outn 0 2p" \
    "xdut vdd 0 inp inn outp outn vocm vbp fdamp" \
    ".control" {*}$control ".endc" ".end"] \n]
file delete -force $folder
if {[catch {dashpair::sim::run $deck $folder} output]} {
    stop $output
}

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
if {[catch {dashpair::model::from_op $output 2e-12} values]} {
    stop $values
}
if {[catch {dashpair::model::figures $values} model]} {
    stop $model
}
if {[catch {dashpair::acfit::read $folder/ac.txt} points]} {
    stop $points
}
if {[catch {dashpair::acfit::crossing $points} measured]} {
    stop $measured
}
set ugf [dict get $measured ugf_hz]
if {[catch {dashpair::acfit::fit $points [expr {100 * $ugf}] [expr {2 * acos(-1) * $ugf}]} fit]} {
    stop $fit
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
set failures 0
proc line {status label model ac difference limit} {
    global failures
    if {$status eq "FAIL"} {incr failures}
    puts [format "%-5s %-14s model %-22s ac %-22s %-16s %s" $status $label $model $ac $difference $limit]
}

proc hz {root} {
    lassign $root re im
    if {$im == 0} {
        return [format "%.4g Hz" $re]
    }
    return [format "%.4g%+.4gj Hz" $re $im]
}

set model_db [dict get $model gain_db]
set ac_db [dict get $measured gain_db]
set gap [expr {abs($model_db - $ac_db)}]
line [expr {$gap <= [dict get $limits gain_db] ? "pass" : "FAIL"}] "dc gain" [format "%.2f dB" $model_db] \
    [format "%.2f dB" $ac_db] [format "%.2f dB" $gap] "limit [dict get $limits gain_db] dB"

foreach kind {pole zero} {
    set index 0
    foreach pair [dashpair::acfit::pair_roots [dict get $model ${kind}s] [dict get $fit ${kind}s]] {
        lassign $pair root fitted error
        incr index
        set size [expr {hypot([lindex $root 0], [lindex $root 1])}]
        set shown [expr {$fitted eq {} ? "none" : [hz $fitted]}]
        if {$size >= [dict get $limits band] * $ugf} {
            line "info" "$kind $index" [hz $root] $shown [format "%.1f %%" [expr {100 * $error}]] "above [dict get $limits band] x ugf"
            continue
        }
        line [expr {$error <= [dict get $limits root] ? "pass" : "FAIL"}] "$kind $index" [hz $root] $shown \
            [format "%.1f %%" [expr {100 * $error}]] "limit [expr {100 * [dict get $limits root]}] %"
    }
}

set model_ugf [dict get $model ugf_hz]
line "info" "ugf" [format "%.4g MHz" [expr {$model_ugf / 1e6}]] [format "%.4g MHz" [expr {$ugf / 1e6}]] \
    [format "%.1f %%" [expr {100 * abs($model_ugf / $ugf - 1)}]] "printed"
set gap [expr {abs([dict get $model pm_deg] - [dict get $measured pm_deg])}]
line [expr {$gap <= [dict get $limits pm_deg] ? "pass" : "FAIL"}] "phase margin" [format "%.2f deg" [dict get $model pm_deg]] \
    [format "%.2f deg" [dict get $measured pm_deg]] [format "%.2f deg" $gap] "limit [dict get $limits pm_deg] deg"

if {$failures} {
    puts "check-model: FAIL, $failures lines out of their limits"
    exit 1
}
puts "check-model: pass"
