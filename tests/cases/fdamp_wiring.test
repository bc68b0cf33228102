# ==============================================================================
# fdamp_wiring.test : the block's wiring study, copies, shifts and figures
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set folder build/tests/fdamp_wiring
file delete -force $folder
file mkdir $folder

proc wiring_error {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# ------------------------------------------------------------------------------
# Shorted copies
# ------------------------------------------------------------------------------
set snippet {
    "Rw0 n1a n1a__a_3146_992t3 5.0"
    "Rw1 n1b__a_4090_32868t6 n1b 6.0"
    "Rw2 n1a__a_3146_992t3 n1a__a_3146_992t7 7.0"
    "Rw3 t10__x t10 8.0"
    "Rw4 t1 t1__w_2518_32318t20 9.0"
    "Rw5 n1ab n1ab__c 4.0"
    "Cw0 n1b__a_4090_32868t6 t1 1e-15"
    "X1 n1a__a_3146_992t7 t1__w_2518_32318t20 t10__x VSS sg13_lv_pmos w=1u"
}

test fdamp-wiring-short-1 {a group of two nets takes out exactly their resistors and joins their pieces} -body {
    dashpair::wiring::shorted $snippet {n1a n1b} snippet.spice
} -result {{{Rw3 t10__x t10 8.0} {Rw4 t1 t1__w_2518_32318t20 9.0} {Rw5 n1ab n1ab__c 4.0} {Cw0 n1b t1 1e-15} {X1 n1a t1__w_2518_32318t20 t10__x VSS sg13_lv_pmos w=1u}} 3}

test fdamp-wiring-short-2 {t1 does not take the pieces of t10, and t10 does not take t1} -body {
    lmap nets {t1 t10} {
        lassign [dashpair::wiring::shorted $snippet $nets snippet.spice] lines count
        list $count [lmap line $lines {expr {[string match Rw* $line] ? [continue] : $line}}]
    }
} -result {{1 {{Cw0 n1b__a_4090_32868t6 t1 1e-15} {X1 n1a__a_3146_992t7 t1 t10__x VSS sg13_lv_pmos w=1u}}} {1 {{Cw0 n1b__a_4090_32868t6 t1 1e-15} {X1 n1a__a_3146_992t7 t1__w_2518_32318t20 t10 VSS sg13_lv_pmos w=1u}}}}

test fdamp-wiring-short-3 {a group that matches no wiring resistor fails, a prefix of net names too} -body {
    list [wiring_error {dashpair::wiring::shorted $snippet n1c snippet.spice}] \
        [wiring_error {dashpair::wiring::shorted $snippet {t n} snippet.spice}] \
        [lindex [dashpair::wiring::shorted $snippet * snippet.spice] 1]
} -result {{wiring: no wiring resistor on n1c in snippet.spice} {wiring: no wiring resistor on t,n in snippet.spice} 6}

test fdamp-wiring-short-4 {a wiring resistor between two nets fails rather than joining them} -body {
    wiring_error {dashpair::wiring::shorted [concat $snippet {"Rw9 n1a__a_3146_992t7 t1 2.0"}] t1 snippet.spice}
} -result {wiring: Rw9 of snippet.spice joins two nets, n1a and t1}

test fdamp-wiring-label-1 {groups are named in words} -body {
    lmap nets {VSS {n1a n1b} {a b c} *} {dashpair::wiring::label $nets}
} -result {VSS {n1a and n1b} {a, b and c} {every net}}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
set wanted {offset.vos_mv dc.vocm_err_mv ac.gain_db ac.ugf_mhz ac.pm_deg}
set outputs {
    offset "note\nvos_mv = 0.0070935\n"
    dc     "vocm_err_mv = -3.80036\nidd_ua = 249.83\n"
    ac     "gain_db             =  6.188704e+01\nugf_mhz = 27.3268\npm_deg = 63.0755\n"
}

test fdamp-wiring-figures-1 {every figure is read from its own bench's output} -body {
    dashpair::wiring::figures $outputs $wanted
} -result {offset.vos_mv 0.0070935 dc.vocm_err_mv -3.80036 ac.gain_db 6.188704e+01 ac.ugf_mhz 27.3268 ac.pm_deg 63.0755}

test fdamp-wiring-figures-2 {a bench output missing one figure, a garbled figure and a missing bench fail} -body {
    list [wiring_error {dashpair::wiring::figures [dict set outputs ac "gain_db = 61.9\nugf_mhz = 27.3\n"] $wanted}] \
        [wiring_error {dashpair::wiring::figures [dict set outputs dc "vocm_err_mv = -3.8.0\n"] $wanted}] \
        [wiring_error {dashpair::wiring::figures [dict remove $outputs offset] $wanted}]
} -result {{wiring: bench ac: sim: figure pm_deg was not printed} {wiring: bench dc: sim: figure vocm_err_mv is not a number: '-3.8.0'} {wiring: no output of bench offset for offset.vos_mv}}

set printed {signoff 1.6c: fdamp (analog, ihp-sg13g2)
ac tt vdd=1.08: gain_db=60.1, ugf_mhz=25.0, pm_deg=62.0
ac tt vdd=1.2: gain_db=61.887, ugf_mhz=27.327, pm_deg=63.075
dc tt vdd=1.2: vocm_err_mv=-3.8004, idd_ua=249.83
offset tt vdd=1.2: vos_mv=0.0070935
row dc_gain, met: 61.88704 dB (at least 55) at tt vdd=1.2}

test fdamp-wiring-printed-1 {signoff sim's figures are read at the named corner and supply alone} -body {
    dashpair::wiring::printed $printed tt 1.2 $wanted
} -result {offset.vos_mv 0.0070935 dc.vocm_err_mv -3.8004 ac.gain_db 61.887 ac.ugf_mhz 27.327 ac.pm_deg 63.075}

test fdamp-wiring-printed-2 {a missing bench, a figure printed twice, a garbled pair and no number fail} -body {
    list [wiring_error {dashpair::wiring::printed [string map {"offset tt" "offset ss"} $printed] tt 1.2 $wanted}] \
        [wiring_error {dashpair::wiring::printed "$printed\noffset tt vdd=1.2: vos_mv=0.1" tt 1.2 $wanted}] \
        [wiring_error {dashpair::wiring::printed [string map {"idd_ua=249.83" "idd_ua 249.83"} $printed] tt 1.2 $wanted}] \
        [wiring_error {dashpair::wiring::printed [string map {vos_mv=0.0070935 vos_mv=nan} $printed] tt 1.2 $wanted}]
} -result {{wiring: signoff sim printed no offset.vos_mv at tt vdd=1.2} {wiring: signoff sim printed offset.vos_mv twice at tt vdd=1.2} {wiring: signoff sim printed an unreadable figure 'idd_ua 249.83' in 'dc tt vdd=1.2: vocm_err_mv=-3.8004, idd_ua 249.83'} {wiring: signoff sim printed offset.vos_mv as 'nan', which is no number}}

# ------------------------------------------------------------------------------
# Shifts and the groups named
# ------------------------------------------------------------------------------
test fdamp-wiring-shifts-1 {shifts are taken from the as-extracted line, and a figure it lacks fails} -body {
    list [dashpair::wiring::shifts {offset.vos_mv 0.25 ac.pm_deg 62.5} {offset.vos_mv 0.5 ac.pm_deg 63.0}] \
        [wiring_error {dashpair::wiring::shifts {ac.gain_db 61} {offset.vos_mv 0.5}}]
} -result {{offset.vos_mv -0.25 ac.pm_deg -0.5} {wiring: the as-extracted line has no ac.gain_db}}

test fdamp-wiring-largest-1 {the largest shift by magnitude is picked in either order of the copies} -body {
    list [dashpair::wiring::largest {VSS {offset.vos_mv 0.02} t1 {offset.vos_mv -0.15}} offset.vos_mv] \
        [dashpair::wiring::largest {t1 {offset.vos_mv -0.15} VSS {offset.vos_mv 0.02}} offset.vos_mv] \
        [dashpair::wiring::largest {VSS {offset.vos_mv -0.15} t1 {offset.vos_mv 0.02}} offset.vos_mv] \
        [dashpair::wiring::largest {t1 {offset.vos_mv 0.02} VSS {offset.vos_mv -0.15}} offset.vos_mv]
} -result {{t1 -0.15} {t1 -0.15} {VSS -0.15} {VSS -0.15}}

test fdamp-wiring-largest-2 {no copy and a copy without the figure fail} -body {
    list [wiring_error {dashpair::wiring::largest {} offset.vos_mv}] \
        [wiring_error {dashpair::wiring::largest {VSS {ac.pm_deg 1}} offset.vos_mv}]
} -result {{wiring: no copy to pick the largest shift of offset.vos_mv from} {wiring: copy VSS has no shift of offset.vos_mv}}

# Each limit with one shift just past it and one just inside, of either sign
test fdamp-wiring-above-1 {a shift just past each limit is named and one just inside is not} -body {
    set copies {
        VSS {offset.vos_mv 0.0999  dc.vocm_err_mv -0.2001 ac.pm_deg 0.4999}
        t1  {offset.vos_mv -0.1001 dc.vocm_err_mv 0.1999  ac.pm_deg -0.5001}
        d7  {offset.vos_mv 0.1002  dc.vocm_err_mv 0.2002  ac.pm_deg -0.4999}
    }
    list [dashpair::wiring::above $copies offset.vos_mv 0.1] [dashpair::wiring::above $copies dc.vocm_err_mv 0.2] \
        [dashpair::wiring::above $copies ac.pm_deg 0.5]
} -result {{{d7 0.1002} {t1 -0.1001}} {{d7 0.2002} {VSS -0.2001}} {{t1 -0.5001}}}

test fdamp-wiring-finding-1 {the sentence names the groups past the limit, largest first, or the largest when none is} -body {
    set copies {VSS {offset.vos_mv 0.12} t1 {offset.vos_mv -0.35} d7 {offset.vos_mv 0.01}}
    list [dashpair::wiring::finding $copies offset.vos_mv 0.1 offset mV %+.4f] \
        [dashpair::wiring::finding $copies offset.vos_mv 0.2 offset mV %+.4f] \
        [dashpair::wiring::finding $copies offset.vos_mv 0.5 offset mV %+.4f]
} -result {{The offset moves by more than 0.1 mV with the wiring of t1 (-0.3500 mV) or of VSS (+0.1200 mV) set to zero, and the largest shift is set by t1.} {The offset moves by more than 0.2 mV with the wiring of t1 (-0.3500 mV) set to zero, and the largest shift is set by t1.} {No group moves the offset by more than 0.5 mV, and the largest shift, -0.3500 mV, is set by t1.}}

# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------
test fdamp-wiring-compared-1 {a difference just past 1e-3 relative disagrees and one just inside agrees, in either order} -body {
    set rows [dashpair::wiring::compared {a 1.00101 b 1.00099 c 0.99899 d 0.0} {a 1.0 b 1.0 c 1.0 d 0.0}]
    set swapped [dashpair::wiring::compared {a 1.0 b 1.0 c 1.0} {a 1.00101 b 1.00099 c 0.99899}]
    list [dashpair::wiring::disagreeing $rows 1e-3] [dashpair::wiring::disagreeing $swapped 1e-3] \
        [dashpair::wiring::disagreeing [dashpair::wiring::compared {e 1e-9} {e 0}] 1e-3]
} -result {{a c} {a c} e}

test fdamp-wiring-compared-2 {a figure the second simulation lacks fails} -body {
    wiring_error {dashpair::wiring::compared {ac.pm_deg 63} {ac.gain_db 61}}
} -result {wiring: the second simulation has no ac.pm_deg}

test fdamp-wiring-corner-1 {the tt corner is read from the specification, and a missing file or corner fails} -body {
    list [dashpair::wiring::corner signoff/fdamp.limits.toml tt] \
        [wiring_error {dashpair::wiring::corner $folder/none.toml tt}] \
        [wiring_error {dashpair::wiring::corner signoff/fdamp.limits.toml nowhere}]
} -result {{process tt temp 27.0 vdd 1.2 res typ cap typ params {cload 2e-12 ibias 1e-05 vicm 0.3}} {wiring: the limits file build/tests/fdamp_wiring/none.toml is missing} {wiring: corner nowhere of signoff/fdamp.limits.toml could not be read: 0 corners are named nowhere}}

test fdamp-wiring-corner-2 {a garbled limits file and a corner parameter that is no number fail} -body {
    set garbled [open $folder/garbled.toml w]
    puts $garbled "\[\[corner\]\]\nname = \"tt\"\nprocess = "
    close $garbled
    set bad [open $folder/bad_param.toml w]
    puts $bad "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\nvdd = 1.2\nparams = { cload = \"2p\" }"
    close $bad
    list [string match "wiring: corner tt of $folder/garbled.toml could not be read: *" [wiring_error {dashpair::wiring::corner $folder/garbled.toml tt}]] \
        [wiring_error {dashpair::wiring::corner $folder/bad_param.toml tt}]
} -result {1 {wiring: corner tt of build/tests/fdamp_wiring/bad_param.toml could not be read: ValueError: could not convert string to float: '2p'}}

test fdamp-wiring-elements-1 {wiring resistors, wiring capacitors and devices are counted, and a missing netlist fails} -body {
    set handle [open $folder/snippet.spice w]
    puts $handle [join [concat $snippet {"* Rw7 n1a n1b 1.0" "R1 a b 5"}] \n]
    close $handle
    list [dashpair::wiring::elements $folder/snippet.spice] [catch {dashpair::wiring::elements $folder/none.spice}]
} -result {{Rw 6 Cw 1 X 1} 1}

# The study's as-extracted figures on a netlist of the pex check against
# what signoff sim prints on its own extraction of the same GDS. Both
# extract again, so the test needs only make. About two and a half minutes.
test fdamp-wiring-signoff-1 {the study's as-extracted figures equal signoff sim's within 1e-3 relative} -body {
    exec env PDK=ihp-sg13g2 signoff run signoff/fdamp.toml --only pex --out $folder/pex 2>@1
    set printed [dashpair::wiring::second signoff/fdamp.toml {offset dc ac} 1.2 $folder/signoff 2]
    set corner [dashpair::wiring::corner signoff/fdamp.limits.toml tt]
    set params [dict merge [dict get $corner params] {vdd 1.2}]
    set jobs [lmap bench {offset dc ac} {
        set handle [open build/benches/$bench.spice]
        set text [read $handle]
        close $handle
        dict create label $bench folder $folder/runs/$bench \
            deck [dashpair::wiring::deck $text $folder/pex/netlists/fdamp.spice $params 27]
    }]
    set ours [dashpair::wiring::figures [dashpair::corners::execute $jobs 2] $wanted]
    set rows [dashpair::wiring::compared $ours [dashpair::wiring::printed $printed tt 1.2 $wanted]]
    list [llength $rows] [dashpair::wiring::disagreeing $rows 1e-3]
} -result {5 {}}

cleanupTests
