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

test netlist-mirror-1 {mirror2_ref: two devices of 8 fingers on one gate, and the end dummies} -body {
    dashpair::netlist::mirror2 [dict get $cells mirror2_ref params]
} -result {.subckt mirror2_ref D1 D2 G S B
X1 D1 G S B sg13_lv_pmos w=16u l=1u ng=8
X2 D2 G S B sg13_lv_pmos w=16u l=1u ng=8
XDUMMY S S S B sg13_lv_pmos w=8u l=1u ng=4
.ends mirror2_ref}

test netlist-mirror-2 {mirror3_ref: the diode drains on G, and the spare centre unit joins the dummies} -body {
    dashpair::netlist::mirror3 [dict get $cells mirror3_ref params]
} -result {.subckt mirror3_ref D2 D3 G S B
X1 G G S B sg13_lv_nmos w=8u l=4u ng=4
X2 D2 G S B sg13_lv_nmos w=12u l=4u ng=6
X3 D3 G S B sg13_lv_nmos w=12u l=4u ng=6
XDUMMY S S S B sg13_lv_nmos w=28u l=4u ng=14
.ends mirror3_ref}

test netlist-mirror-3 {a separate gate gives the first device its own port G1} -body {
    dashpair::netlist::mirror3 [dict get $cells mirror3_min params]
} -result {.subckt mirror3_min D1 D2 D3 G G1 S B
X1 D1 G1 S B sg13_lv_pmos w=8u l=0.13u ng=8
X2 D2 G S B sg13_lv_pmos w=4u l=0.13u ng=4
X3 D3 G S B sg13_lv_pmos w=4u l=0.13u ng=4
XDUMMY S S S B sg13_lv_pmos w=2u l=0.13u ng=2
.ends mirror3_min}

test netlist-mirror-4 {the netlist's dummy fingers are the ones drawn} -body {
    lmap name {mirror2_ref mirror2_min mirror2_max mirror3_ref mirror3_min mirror3_max} {
        set cell [dict get $cells $name]
        set text [dashpair::netlist::[dict get $cell primitive] [dict get $cell params]]
        regexp -line {^XDUMMY .* ng=(\d+)$} $text -> listed
        set drawn [llength [lsearch -all -index 0 -exact [dict get [dashpair::cells::layout $cell] fingers] dummy]]
        expr {$listed == $drawn}
    }
} -result {1 1 1 1 1 1}

test netlist-rpair-1 {rpair_min: A of two segments in series, B of two in parallel, and a dummy at each end on the ring} -body {
    dashpair::netlist::rpair [dict get $cells rpair_min params]
} -result {.subckt rpair_min A1 A2 B1 B2 B
XDUMMY0 B B B rppd w=0.5u l=0.5u
XA0 A1 A_0_0 B rppd w=0.5u l=0.5u
XB0 B1 B2 B rppd w=0.5u l=0.5u
XB1 B1 B2 B rppd w=0.5u l=0.5u
XA1 A2 A_0_0 B rppd w=0.5u l=0.5u
XDUMMY1 B B B rppd w=0.5u l=0.5u
.ends rpair_min}

test netlist-rpair-2 {the netlist's segments are the ones drawn, in the same order} -body {
    lmap name {rpair_ref rpair_min rpair_max} {
        set params [dict get $cells $name params]
        set roles [lmap line [split [dashpair::netlist::rpair $params] \n] {
            expr {[regexp {^X(A|B|DUMMY)\d+ } $line -> role] ? [string map {DUMMY dummy} $role] : [continue]}
        }]
        expr {$roles eq [dict get [dashpair::draw::rpair $params] grid]}
    }
} -result {1 1 1}

test netlist-cells-1 {a cell file naming an unknown primitive fails} -body {
    set path [makeFile {cell odd spiral {turns 3}} odd_cells.tcl]
    catch {dashpair::cells::load $path} message
    set message
} -cleanup {
    removeFile odd_cells.tcl
} -result {cell odd: unknown primitive 'spiral'}

cleanupTests
