# ==============================================================================
# device_sim.test : device-level answers against fresh ngspice operating points
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set dashpair::device::folder build/lut
dashpair::device::forget

proc ask {question settings} {
    set device [dashpair::device::create trial]
    dict for {key value} $settings {
        dashpair::device::set_param $device $key $value
    }
    return [dashpair::device::compute $device $question]
}

# The drawn device as the netlist writes it, at the answer's vgs: its current,
# and the vgs at which ngspice gives the current asked, from a 0.1 mV sweep.
proc simulate {type l found vds ids folder} {
    set sign [expr {$type eq "pmos" ? -1 : 1}]
    set model [expr {$type eq "pmos" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set vgs [dict get $found vgs]
    set from [expr {$sign * ($vgs - 0.05)}]
    set to [expr {$sign * ($vgs + 0.05)}]
    set step [expr {$sign * 1e-4}]
    set deck [join [list "* device-level check" ".lib cornerMOSlv.lib mos_tt" ".temp 27" \
        "Vd d 0 [expr {$sign * $vds}]" "Vg g 0 [expr {$sign * $vgs}]" \
        "X1 d g 0 0 $model w=[dict get $found w]u l=${l}u ng=[dict get $found fingers]" \
        ".control" "op" "let id_ua = abs(i(vd)) * 1e6" "echo id_ua = \$&id_ua" \
        "dc vg $from $to $step" "let drain = abs(i(vd))" \
        "meas dc vg_at find v(g) when drain=$ids" "let vgs_sim = abs(vg_at)" \
        "echo vgs_sim = \$&vgs_sim" ".endc" ".end"] \n]
    set output [dashpair::sim::run $deck build/tests/device/$folder]
    return [list [expr {[dashpair::sim::figure $output id_ua] * 1e-6}] [dashpair::sim::figure $output vgs_sim]]
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# Within 2 % in current and 5 mV in vgs, for each finger width and both types.
test device-sim-1 {W(IDS,VEG) answers match ngspice for each finger width} -body {
    set bad {}
    foreach type {nmos pmos} {
        foreach finger_w {1 2 4} {
            set settings [list type $type l 1 finger_w $finger_w vds 0.6 ids 20e-6 veg 0.12]
            set found [ask w_ids_veg $settings]
            lassign [simulate $type 1 $found 0.6 20e-6 ${type}_$finger_w] current vgs
            set error [expr {abs($current / [dict get $found ids] - 1)}]
            set shift [expr {abs($vgs - [dict get $found vgs])}]
            if {$error > 0.02 || $shift > 0.005} {
                lappend bad [list $type $finger_w [format %.4f $error] [format %.4f $shift]]
            }
        }
    }
    set bad
} -result {}

test device-sim-2 {W(IDS,VGS) at the shortest and longest lengths match ngspice} -body {
    set bad {}
    foreach {type l vgs} {nmos 0.13 0.55 pmos 0.13 0.6 nmos 4 0.5 pmos 4 0.55} {
        set found [ask w_ids_vgs [list type $type l $l finger_w 2 vds 0.3 ids 5e-6 vgs $vgs]]
        lassign [simulate $type $l $found 0.3 5e-6 ${type}_l$l] current sim_vgs
        set error [expr {abs($current / [dict get $found ids] - 1)}]
        set shift [expr {abs($sim_vgs - [dict get $found vgs])}]
        if {$error > 0.02 || $shift > 0.005} {
            lappend bad [list $type $l [format %.4f $error] [format %.4f $shift]]
        }
    }
    set bad
} -result {}

cleanupTests
