# ==============================================================================
# sim.test : reading figures from a bench's output
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

test sim-figure-1 {a figure printed once is read} -body {
    dashpair::sim::figure "note\nvos_uv = -12.5\nother = 3" vos_uv
} -result -12.5

test sim-figure-2 {a missing figure fails} -body {
    catch {dashpair::sim::figure "other = 3" vos_uv} message
    set message
} -result {sim: figure vos_uv was not printed}

test sim-figure-3 {a figure printed twice fails} -body {
    catch {dashpair::sim::figure "vos_uv = 1\nvos_uv = 2" vos_uv} message
    set message
} -result {sim: figure vos_uv was printed 2 times}

test sim-figure-4 {a garbled or undefined value fails} -body {
    lmap text {"vos_uv = 1.2.3" "vos_uv = nan" "vos_uv = " "vos_uv = -inf"} {
        catch {dashpair::sim::figure $text vos_uv}
    }
} -result {1 1 1 1}

test sim-figure-5 {a figure whose name only ends the same is not taken} -body {
    catch {dashpair::sim::figure "pair_vos_uv = 4" vos_uv} message
    set message
} -result {sim: figure vos_uv was not printed}

test sim-run-1 {a failing ngspice run is reported} -body {
    set deck "* broken\nV1 a 0 1\nR1 a 0 {undefined_parameter}\n.control\nop\nquit 1\n.endc\n.end"
    catch {dashpair::sim::run $deck build/tests/sim_broken} message
    string match "sim: ngspice failed*" $message
} -result 1

test sim-wiring-1 {wiring on a port and its extracted nodes is set to 1 mOhm, other wiring kept} -body {
    set lines {"Rw0 S S__label1xn2 12.5" "Rw1 SX G 3.0" "Rw2 G__label3xn1 S 7" "Rw3 D1 D1__a 2" "M1 D1 G S B x"}
    dashpair::sim::short_wiring $lines S
} -result {{{Rw0 S S__label1xn2 1e-3} {Rw1 SX G 3.0} {Rw2 G__label3xn1 S 1e-3} {Rw3 D1 D1__a 2} {M1 D1 G S B x}} 2}

test sim-wiring-2 {a group of ports changes each once, and a port with no wiring counts none} -body {
    set lines {"Rw0 D2 D3__n 5" "Rw1 D2__n D2 5" "Rw2 G G__n 5"}
    list [lindex [dashpair::sim::short_wiring $lines {D2 D3}] 1] [lindex [dashpair::sim::short_wiring $lines B] 1] \
        [lindex [dashpair::sim::short_wiring [concat $lines {"Rw3 net_0_3 net_0_3__a 5"}] *] 1]
} -result {2 0 4}

cleanupTests
