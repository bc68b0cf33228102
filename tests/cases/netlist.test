# ==============================================================================
# netlist.test : schematic netlists written from the cell parameters
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set cells [dashpair::cells::load cells/prims.tcl]

test netlist-pair-1 {pair_ref: two devices of 4 fingers and the shorted dummies} -body {
    dashpair::netlist::pair [dict get $cells pair_ref params]
} -result {.subckt pair_ref DA DB GA GB S B
XA DA GA S B sg13_lv_pmos w=8u l=1u ng=4
XB DB GB S B sg13_lv_pmos w=8u l=1u ng=4
XDUMMY S S S B sg13_lv_pmos w=8u l=1u ng=4
.ends pair_ref}

test netlist-pair-2 {joined gates share one port, and two rows double the dummies} -body {
    dashpair::netlist::pair [dict get $cells pair_max params]
} -result {.subckt pair_max DA DB G S B
XA DA G S B sg13_lv_nmos w=32u l=2u ng=8
XB DB G S B sg13_lv_nmos w=32u l=2u ng=8
XDUMMY S S S B sg13_lv_nmos w=32u l=2u ng=8
.ends pair_max}

test netlist-pair-3 {the layout and the netlist refuse the same bad input} -body {
    set bad {name x type pmos w 3 l 1 fingers 4}
    list [catch {dashpair::netlist::pair $bad}] [catch {dashpair::draw::pair $bad}]
} -result {1 1}

test netlist-cells-1 {a cell file naming an unknown primitive fails} -body {
    set path [makeFile {cell odd spiral {turns 3}} odd_cells.tcl]
    catch {dashpair::cells::load $path} message
    set message
} -cleanup {
    removeFile odd_cells.tcl
} -result {cell odd: unknown primitive 'spiral'}

cleanupTests
