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

cleanupTests
