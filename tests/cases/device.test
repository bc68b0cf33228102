# ==============================================================================
# device.test : device-level answers from the operating-point tables
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair
source [file join [file dirname [info script]] layout_helpers.tcl]

set slice_folder [file join [file dirname [file normalize [info script]]] lut_slice]
set slice [dashpair::lut::read [dashpair::lut::path $slice_folder nmos 1 2]]

proc use_tables {folder} {
    set dashpair::device::folder $folder
    dashpair::device::forget
}

proc ask {question settings} {
    set device [dashpair::device::create trial]
    dict for {key value} $settings {
        dashpair::device::set_param $device $key $value
    }
    return [dashpair::device::compute $device $question]
}

proc device_error {question settings} {
    if {![catch {ask $question $settings} message options]} {
        return "no error"
    }
    return [list [lindex [dict get $options -errorcode] 2] $message]
}

proc relative {a b} {
    expr {abs($a / $b - 1)}
}

# ------------------------------------------------------------------------------
# Interpolation on the slice
# ------------------------------------------------------------------------------
use_tables $slice_folder
set vgs_axis [dict get $slice vgs]
set vds_axis [dict get $slice vds]
set base {type nmos l 1 finger_w 2}

test device-point-1 {on the grid the tables' own values come back} -body {
    set bad {}
    foreach ivds {0 3 end} {
        foreach ivgs {0 7 20 end} {
            set values [dashpair::device::point $slice [lindex $vgs_axis $ivgs] [lindex $vds_axis $ivds]]
            foreach column {id vth gm gds cgg} {
                set expected [lindex [dict get $slice data $column] [lsearch -exact $vds_axis [lindex $vds_axis $ivds]] [lsearch -exact $vgs_axis [lindex $vgs_axis $ivgs]]]
                if {abs([dict get $values $column] - $expected) > 1e-12 * max(1e-30, abs($expected)) + 1e-30} {
                    lappend bad [list $ivds $ivgs $column]
                }
            }
        }
    }
    set bad
} -result {}

test device-point-2 {between grid points the current rises with vgs and lies between its neighbours} -body {
    set vds [lindex $vds_axis 2]
    set bad {}
    set last -1.0
    for {set n 0} {$n < [llength $vgs_axis] - 1} {incr n} {
        set low [lindex $vgs_axis $n]
        set high [lindex $vgs_axis $n+1]
        foreach share {0.25 0.5 0.75} {
            set id [dict get [dashpair::device::point $slice [expr {$low + $share * ($high - $low)}] $vds] id]
            if {$id <= $last} {lappend bad [list $n $share]}
            set last $id
        }
    }
    set bad
} -result {}

test device-point-3 {halfway in vds the value is the mean of its two rows} -body {
    set vgs [lindex $vgs_axis 10]
    set a [dict get [dashpair::device::point $slice $vgs [lindex $vds_axis 1]] id]
    set b [dict get [dashpair::device::point $slice $vgs [lindex $vds_axis 2]] id]
    set middle [dict get [dashpair::device::point $slice $vgs [expr {([lindex $vds_axis 1] + [lindex $vds_axis 2]) / 2.0}]] id]
    expr {[relative $middle [expr {($a + $b) / 2}]] < 1e-9}
} -result 1

# ------------------------------------------------------------------------------
# Questions on the slice
# ------------------------------------------------------------------------------
set vds [lindex $vds_axis 4]
set middle_vgs [lindex $vgs_axis [expr {[llength $vgs_axis] / 2}]]
set middle [dashpair::device::point $slice $middle_vgs $vds]

test device-question-1 {W(IDS,VGS) on a whole unit keeps the vgs asked} -body {
    # the current of exactly three units at the middle vgs
    set ids [expr {[dict get $middle id] * 12.0}]
    set found [ask w_ids_vgs [dict merge $base [list vds $vds ids $ids vgs $middle_vgs]]]
    list [expr {[dict get $found w] == 12}] [dict get $found fingers] [expr {abs([dict get $found vgs] - $middle_vgs) < 1e-6}] \
        [expr {[relative [dict get $found ids] $ids] < 1e-6}]
} -result {1 6 1 1}

test device-question-2 {a width snapped up to whole units gives a lower vgs for the same current} -body {
    # 2.6 units of current snap to 3 units
    set ids [expr {[dict get $middle id] * 2.6 * 4}]
    set found [ask w_ids_vgs [dict merge $base [list vds $vds ids $ids vgs $middle_vgs]]]
    set check [dashpair::device::point $slice [dict get $found vgs] $vds]
    list [expr {[dict get $found w] == 12}] [expr {[dict get $found vgs] < $middle_vgs}] \
        [expr {[relative [expr {[dict get $check id] * [dict get $found w]}] $ids] < 1e-6}]
} -result {1 1 1}

test device-question-3 {W(IDS,VEG) returns the vgs whose overdrive is asked, on whole units} -body {
    set veg [expr {$middle_vgs - [dict get $middle vth]}]
    set ids [expr {[dict get $middle id] * 8.0}]
    set found [ask w_ids_veg [dict merge $base [list vds $vds ids $ids veg $veg]]]
    list [expr {[dict get $found w] == 8}] [expr {abs([dict get $found vgs] - $middle_vgs) < 1e-5}] \
        [expr {abs([dict get $found veg] - $veg) < 1e-5}]
} -result {1 1 1}

test device-question-4 {OP(W,VGS) scales the per-width values by W} -body {
    set found [ask op_w_vgs [dict merge $base [list vds $vds w 16 vgs $middle_vgs]]]
    list [expr {[relative [dict get $found ids] [expr {16 * [dict get $middle id]}]] < 1e-9}] \
        [expr {[relative [dict get $found gm] [expr {16 * [dict get $middle gm]}]] < 1e-9}] \
        [expr {[relative [dict get $found cgg] [expr {16 * [dict get $middle cgg]}]] < 1e-9}]
} -result {1 1 1}

test device-question-5 {answers are read back by name, and an unknown name or an unasked device fails} -body {
    set device [dashpair::device::create readback]
    set before [catch {dashpair::device::get_param $device w}]
    foreach {key value} [dict merge $base [list vds $vds w 8 vgs $middle_vgs]] {
        dashpair::device::set_param $device $key $value
    }
    dashpair::device::compute $device op_w_vgs
    list $before [dashpair::device::get_param $device fingers] [catch {dashpair::device::get_param $device colour}] \
        [lindex [param_error {dashpair::device::set_param $device colour red}] 0]
} -result {1 4 1 colour}

# ------------------------------------------------------------------------------
# Edges and bad input
# ------------------------------------------------------------------------------
test device-edge-1 {questions just past each table edge fail naming the parameter} -body {
    set low_vds [expr {[lindex $vds_axis 0] - 0.001}]
    set high_vds [expr {[lindex $vds_axis end] + 0.001}]
    set low_vgs [expr {[lindex $vgs_axis 0] - 0.001}]
    set high_vgs [expr {[lindex $vgs_axis end] + 0.001}]
    set top [dashpair::device::point $slice [lindex $vgs_axis end] $vds]
    set bottom [dashpair::device::point $slice [lindex $vgs_axis 0] $vds]
    lmap {question changes} [list \
        op_w_vgs [list vds $low_vds w 8 vgs $middle_vgs] \
        op_w_vgs [list vds $high_vds w 8 vgs $middle_vgs] \
        op_w_vgs [list vds $vds w 8 vgs $low_vgs] \
        op_w_vgs [list vds $vds w 8 vgs $high_vgs] \
        w_ids_veg [list vds $vds ids 1e-6 veg [expr {[lindex $vgs_axis end] - [dict get $top vth] + 0.001}]] \
        w_ids_veg [list vds $vds ids 1e-6 veg [expr {[lindex $vgs_axis 0] - [dict get $bottom vth] - 0.001}]] \
        op_w_vgs [list vds $vds w 8 vgs $middle_vgs vbs 0.001] \
        op_w_vgs [list vds $vds w 6 vgs $middle_vgs] \
        op_w_vgs [list vds $vds w 8 vgs $middle_vgs l 0.7] \
        op_w_vgs [list vds $vds w 8 vgs $middle_vgs finger_w 3] \
        op_w_vgs [list vds $vds w 8 vgs $middle_vgs type nfet] \
        w_ids_vgs [list vds $vds ids 0 vgs $middle_vgs] \
        w_ids_vgs [list vds $vds vgs $middle_vgs]] {
        lindex [device_error $question [dict merge $base $changes]] 0
    }
} -result {vds vds vgs vgs veg veg vbs w l finger_w type ids ids}

test device-edge-2 {a range error names the table's range} -body {
    lindex [device_error op_w_vgs [dict merge $base [list vds [expr {[lindex $vds_axis end] + 0.001}] w 8 vgs $middle_vgs]]] 1
} -match glob -result "device: parameter vds must lie within the table's [lindex $vds_axis 0] to [lindex $vds_axis end] V, got *"

test device-edge-3 {a current that needs a vgs past the table fails naming ids} -body {
    set top [dashpair::device::point $slice [lindex $vgs_axis end] $vds]
    lindex [device_error w_ids_vgs [dict merge $base [list vds $vds ids [expr {[dict get $top id] * 4 * 1.01}] vgs [lindex $vgs_axis end]]]] 0
} -result ids

test device-edge-4 {a table that is not there fails} -body {
    catch {ask op_w_vgs {type pmos l 1 finger_w 2 vds 0.5 w 8 vgs 0.5}} message
    string match "lut:*" $message
} -result 1

use_tables build/lut
cleanupTests
