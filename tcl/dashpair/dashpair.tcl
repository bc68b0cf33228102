# ==============================================================================
# dashpair.tcl : layout primitives and sizing for IHP SG13G2
# ==============================================================================
namespace eval dashpair {
    variable root [file dirname [info script]]
}

foreach part {draw/common.tcl draw/guard.tcl draw/array.tcl draw/pair.tcl draw/mirror.tcl draw/rpair.tcl draw/cpair.tcl draw/fdamp.tcl netlist.tcl cells.tcl pending.tcl report.tcl sim.tcl lut.tcl device.tcl sizing.tcl model.tcl acfit.tcl corners.tcl plan.tcl study.tcl pelgrom.tcl yield.tcl layout.tcl wiring.tcl} {
    source [file join $dashpair::root $part]
}

package provide dashpair 0.1
