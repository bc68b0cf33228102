# ==============================================================================
# pelgrom.test : mismatch predictions against an ngspice Monte Carlo
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set trial tests/cases/fdamp_trial.spice

# Trial operating point at tt, 27 C, 1.2 V
set devices {
    M1A {type pmos w 48 l 1 ng 12 id 10.0e-6 gm 195.4e-6}
    M1B {type pmos w 48 l 1 ng 12 id 10.0e-6 gm 195.4e-6}
    M2A {type nmos w 12 l 4 ng 6  id 14.9e-6 gm 155.8e-6}
    M2B {type nmos w 12 l 4 ng 6  id 14.9e-6 gm 155.8e-6}
    M5  {type pmos w 32 l 2 ng 8  id 20.0e-6 gm 208.4e-6}
    M6A {type pmos w 8  l 2 ng 4  id  4.9e-6 gm  52.5e-6}
    M6B {type pmos w 8  l 2 ng 4  id  4.9e-6 gm  52.5e-6}
    M6C {type pmos w 16 l 2 ng 8  id 10.0e-6 gm 105.7e-6}
    M7  {type nmos w 8  l 4 ng 4  id 10.0e-6 gm 104.2e-6}
    M8  {type pmos w 32 l 2 ng 8  id 19.9e-6 gm 207.4e-6}
}
set resistors {
    RDS {w 0.5 l 238.8 r 121.4e3}
    RDR {w 0.5 l 238.8 r 121.4e3}
    RDH {w 0.5 l 291.9 r 148.4e3}
    RMA {w 0.5 l 583.8 r 296.6e3}
    RMB {w 0.5 l 583.8 r 296.6e3}
}

proc message {script} {
    catch {uplevel 1 $script} text
    return $text
}

proc changed {entries name key value} {
    dict replace $entries $name [dict replace [dict get $entries $name] $key $value]
}

proc close_to {value expected tolerance} {
    expr {abs($value / $expected - 1) < $tolerance ? "ok" : "$value against $expected"}
}

proc scaled {entries keys factor} {
    dict for {name entry} $entries {
        foreach key $keys {
            dict set entry $key [expr {[dict get $entry $key] * $factor}]
        }
        dict set entries $name $entry
    }
    return $entries
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
test pelgrom-input-1 {a missing device or field is named} -body {
    list [message {dashpair::pelgrom::offset [dict remove $devices M2B]}] \
        [message {dashpair::pelgrom::offset [dict replace $devices M6A [dict remove [dict get $devices M6A] gm]]}] \
        [message {dashpair::pelgrom::ocm [dict remove $devices M7] $resistors 0.6}] \
        [message {dashpair::pelgrom::ocm $devices [dict remove $resistors RDH] 0.6}]
} -result {{pelgrom: M2B is missing} {pelgrom: M6A gm is missing} {pelgrom: M7 is missing} {pelgrom: RDH is missing}}

test pelgrom-input-2 {a size, current or gm just past its limit fails and is named} -body {
    set found {}
    foreach {key value} {w 0 l -1e-9 id 0.0 gm -1e-12 w wide id {}} {
        lappend found [message {dashpair::pelgrom::offset [changed $devices M1B $key $value]}]
    }
    set found
} -result {{pelgrom: M1B w must be above 0, got 0} {pelgrom: M1B l must be above 0, got -1e-9}\
 {pelgrom: M1B id must be above 0, got 0.0} {pelgrom: M1B gm must be above 0, got -1e-12}\
 {pelgrom: M1B w must be a finite number, got 'wide'} {pelgrom: M1B id must be a finite number, got ''}}

test pelgrom-input-3 {type, fingers, resistors and VOCM are checked} -body {
    list [message {dashpair::pelgrom::offset [changed $devices M2A type npn]}] \
        [message {dashpair::pelgrom::offset [changed $devices M2A ng 0]}] \
        [message {dashpair::pelgrom::ocm $devices [changed $resistors RMA r -1] 0.6}] \
        [message {dashpair::pelgrom::ocm $devices $resistors 0}] \
        [message {dashpair::pelgrom::ocm [changed $devices M8 length_slope nan] $resistors 0.6}]
} -result {{pelgrom: M2A type must be nmos or pmos, got 'npn'} {pelgrom: M2A ng must be a whole number above 0, got '0'}\
 {pelgrom: RMA r must be above 0, got -1} {pelgrom: VOCM value must be above 0, got 0}\
 {pelgrom: M8 length_slope must be a finite number, got 'nan'}}

# ------------------------------------------------------------------------------
# Referral
# ------------------------------------------------------------------------------
test pelgrom-offset-1 {threshold terms are sqrt(2) AVT/sqrt(WL) through gm/gm1} -body {
    set terms [dict get [dashpair::pelgrom::offset $devices] terms]
    set pmos [expr {sqrt(2) * 2.2e-3 / sqrt(48.0)}]
    list [close_to [dict get $terms M1 threshold] $pmos 1e-12] \
        [close_to [dict get $terms M2 threshold] [expr {sqrt(2) * 3.9e-3 / sqrt(48.0) * 155.8 / 195.4}] 1e-12] \
        [close_to [dict get $terms M6 threshold] [expr {sqrt(2) * 2.2e-3 / 4.0 * 52.5 / 195.4}] 1e-12]
} -result {ok ok ok}

test pelgrom-offset-2 {gain terms are id/gm1 times the kit's mobility, length and width sigmas} -body {
    set terms [dict get [dashpair::pelgrom::offset $devices] terms]
    set scale [expr {sqrt(2) * 14.9 / 195.4}]
    list [close_to [dict get $terms M2 mobility] [expr {$scale * 0.5e-2 / sqrt(48.0)}] 1e-12] \
        [close_to [dict get $terms M2 length] [expr {$scale * 2e-3 / 4.0}] 1e-12] \
        [close_to [dict get $terms M2 width] [expr {$scale * 4e-3 / 12.0}] 1e-12]
} -result {ok ok ok}

# M = 3 and equal sides of the M6 group, so the balance weight is 1/(4 k G)
# with G = gm6C/2.
test pelgrom-ocm-1 {mirror, tail and divider weights for a balanced loop} -body {
    set loop [dict merge $devices {
        M2A {type nmos w 12 l 4 ng 6 id 15e-6 gm 150e-6}  M2B {type nmos w 12 l 4 ng 6 id 15e-6 gm 150e-6}
        M7  {type nmos w 8  l 4 ng 4 id 10e-6 gm 100e-6}  M6C {type pmos w 16 l 2 ng 8 id 10e-6 gm 100e-6}
        M6A {type pmos w 8  l 2 ng 4 id 5e-6  gm 50e-6}   M6B {type pmos w 8  l 2 ng 4 id 5e-6  gm 50e-6}
        M5  {type pmos w 32 l 2 ng 8 id 20e-6 gm 200e-6}  M8  {type pmos w 32 l 2 ng 8 id 20e-6 gm 200e-6}
    }]
    set result [dashpair::pelgrom::ocm $loop $resistors 0.6]
    set k [dict get $result k]
    set kr [dict get $result kr]
    set balance [expr {1.0 / (4.0 * $k * 50e-6)}]
    set mirror [expr {$balance * sqrt(2 * (150e-6 * 3.9e-3 / sqrt(48.0)) ** 2 + 9 * (100e-6 * 3.9e-3 / sqrt(32.0)) ** 2)}]
    set tail [expr {$balance * sqrt(2) * 200e-6 * 2.2e-3 / 8.0}]
    set sigmas {}
    foreach name {RDS RDR RDH RMA RMB} {
        set variance 0.0
        dict for {term sigma} [dashpair::pelgrom::resistor_errors [dict get $resistors $name]] {
            set variance [expr {$variance + $sigma * $sigma}]
        }
        dict set sigmas $name $variance
    }
    set vout [expr {0.6 * $kr / $k}]
    set divider [expr {$vout * sqrt((1 - $kr) ** 2 * ([dict get $sigmas RDR] + [dict get $sigmas RDH]) \
        + (1 - $k) ** 2 * ([dict get $sigmas RDS] + ([dict get $sigmas RMA] + [dict get $sigmas RMB]) / 4))}]
    list [close_to [dict get $result terms mirror threshold] $mirror 1e-12] \
        [close_to [dict get $result terms tail threshold] $tail 1e-12] \
        [close_to [dict get $result groups divider] $divider 1e-12] \
        [close_to [dict get $result terms group threshold] [expr {2.2e-3 / 4.0 / $k}] 1e-12]
} -result {ok ok ok ok}

test pelgrom-scale-1 {doubling every width scales the area terms by 1/sqrt(2) and keeps the length terms} -body {
    set wide [scaled $devices w 2.0]
    set result {}
    foreach {before after} [list [dashpair::pelgrom::offset $devices] [dashpair::pelgrom::offset $wide] \
        [dashpair::pelgrom::ocm $devices $resistors 0.6] [dashpair::pelgrom::ocm $wide $resistors 0.6]] {
        dict for {group terms} [dict get $before terms] {
            if {$group eq "divider"} continue
            foreach {term factor} [list threshold [expr {sqrt(0.5)}] mobility [expr {sqrt(0.5)}] length 1.0 width 0.5] {
                set expected [expr {$factor * [dict get $terms $term]}]
                lappend result [close_to [dict get $after terms $group $term] $expected 1e-12]
            }
        }
    }
    lsort -unique $result
} -result ok

test pelgrom-scale-2 {doubling every resistor's length scales its sheet and width terms by 1/sqrt(2)} -body {
    set long [scaled $resistors {l r} 2.0]
    set before [dict get [dashpair::pelgrom::ocm $devices $resistors 0.6] terms divider]
    set after [dict get [dashpair::pelgrom::ocm $devices $long 0.6] terms divider]
    list [close_to [dict get $after sheet] [expr {sqrt(0.5) * [dict get $before sheet]}] 1e-12] \
        [close_to [dict get $after width] [expr {sqrt(0.5) * [dict get $before width]}] 1e-12] \
        [close_to [dict get $after length] [expr {0.5 * [dict get $before length]}] 1e-12]
} -result {ok ok ok}

# ------------------------------------------------------------------------------
# Source degeneration
# ------------------------------------------------------------------------------
# RS2A of 4 kOhm under M2A (gm 155.8 uS) gives D = 1.6232: every term of M2
# falls by D, and the resistor's sheet error of 1.5 % um / sqrt(l w) moves
# the current by gm id r / D. Two segments of 7.5 um double the length term
# against one segment of 15 um.
set sources {
    RS7  {w 1 l 22.5 r 6000 segments 3}
    RS2A {w 1 l 15 r 4000 segments 2}
    RS2B {w 1 l 15 r 4000 segments 2}
}

test pelgrom-degeneration-1 {a source resistor divides a device's terms by 1 + gm r and adds its own} -body {
    set plain [dict get [dashpair::pelgrom::offset $devices] terms M2]
    set terms [dict get [dashpair::pelgrom::offset $devices $sources] terms M2]
    set d [expr {1.0 + 155.8e-6 * 4000}]
    set sheet [expr {sqrt(2) * 155.8e-6 * 14.9e-6 * 4000 / $d * 1.5e-2 / sqrt(15 * 1.006) / 195.4e-6}]
    set segment [dashpair::pelgrom::resistor_errors {w 1 l 15 r 4000 segments 2}]
    set whole [dashpair::pelgrom::resistor_errors {w 1 l 15 r 4000}]
    list [close_to [dict get $terms threshold] [expr {[dict get $plain threshold] / $d}] 1e-12] \
        [close_to [dict get $terms mobility] [expr {[dict get $plain mobility] / $d}] 1e-12] \
        [close_to [dict get $terms "source sheet"] $sheet 1e-12] \
        [close_to [dict get $segment length] [expr {sqrt(2) * [dict get $whole length]}] 1e-12] \
        [close_to [dict get $segment sheet] [dict get $whole sheet] 1e-12]
} -result {ok ok ok ok ok}

# With equal drops on the three resistors, M is unchanged and the balance
# weight 1/(4 k G) stays; the mirror's threshold term falls by its D.
test pelgrom-degeneration-2 {degenerated M7 and M2 cut the mirror term of the output common mode by D} -body {
    set loop [dict merge $devices {
        M2A {type nmos w 12 l 4 ng 6 id 15e-6 gm 150e-6}  M2B {type nmos w 12 l 4 ng 6 id 15e-6 gm 150e-6}
        M7  {type nmos w 8  l 4 ng 4 id 10e-6 gm 100e-6}
    }]
    set d [expr {1.0 + 150e-6 * 4000}]
    set plain [dict get [dashpair::pelgrom::ocm $loop $resistors 0.6] terms mirror threshold]
    set found [dashpair::pelgrom::ocm $loop [dict merge $resistors $sources] 0.6]
    list [close_to [dict get $found terms mirror threshold] [expr {$plain / $d}] 1e-12] \
        [expr {[dict get $found terms mirror "source sheet"] > 0}] \
        [close_to [dict get $found groups tail] [dict get [dashpair::pelgrom::ocm $loop $resistors 0.6] groups tail] 1e-12]
} -result {ok 1 ok}

test pelgrom-degeneration-3 {one side's source resistor missing, or a garbled segment count, is refused} -body {
    list [message {dashpair::pelgrom::offset $devices [dict remove $sources RS2B]}] \
        [message {dashpair::pelgrom::ocm $devices [dict merge $resistors [dict remove $sources RS7]] 0.6}] \
        [message {dashpair::pelgrom::offset $devices [changed $sources RS2A segments 0]}] \
        [message {dashpair::pelgrom::offset $devices [changed $sources RS2A segments two]}]
} -result {{pelgrom: sources must be all of RS2A, RS2B or none, got RS2A}\
 {pelgrom: sources must be all of RS7, RS2A, RS2B or none, got RS2A, RS2B}\
 {pelgrom: RS2A segments must be a whole number above 0, got '0'}\
 {pelgrom: RS2A segments must be a whole number above 0, got 'two'}}

test pelgrom-spread-1 {sample mean and sigma} -body {
    set spread [dashpair::pelgrom::spread {1.0 2.0 3.0 4.0}]
    list [dict get $spread mean] [format %.6f [dict get $spread sigma]] [message {dashpair::pelgrom::spread 1.0}]
} -result {2.5 1.290994 {pelgrom: samples must number 2 or more, got 1}}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
test pelgrom-bench-1 {a seed reads the mismatch libraries, seed 0 the typical ones} -body {
    set sample [split [dashpair::pelgrom::bench $trial 7] \n]
    set typical [split [dashpair::pelgrom::bench $trial 0] \n]
    list [lrange $sample 1 3] [lindex $sample [expr {[lsearch $sample .control] + 1}]] \
        [lsearch -all -inline $sample XVBP*] [lrange $typical 1 2] [llength [lsearch -all $typical {echo "op *}]]
} -result {{{.option seed=7} {.lib cornerMOSlv.lib mos_tt_mismatch} {.lib cornerRES.lib res_typ_mismatch}} {set num_threads=1}\
 {{XVBP  vbp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4}} {{.lib cornerMOSlv.lib mos_tt} {.lib cornerRES.lib res_typ}} 35}

test pelgrom-bench-2 {a netlist without its VBP diode line, and a negative seed, fail} -body {
    file mkdir build/tests/pelgrom
    set handle [open build/tests/pelgrom/no_diode.spice w]
    puts $handle ".subckt fdamp VDD VSS INP INN OUTP OUTN VOCM VBP\n.ends fdamp"
    close $handle
    list [message {dashpair::pelgrom::bench build/tests/pelgrom/no_diode.spice 1}] \
        [message {dashpair::pelgrom::bench $trial -1}]
} -result {{pelgrom: netlist build/tests/pelgrom/no_diode.spice has no '* vbp diode:' line}\
 {pelgrom: seed must be a whole number from 0, got '-1'}}

test pelgrom-bench-3 {a seed gives the same sample twice and another seed a different one} -body {
    set first [dashpair::pelgrom::measure $trial 3 build/tests/pelgrom/seed_3a]
    set again [dashpair::pelgrom::measure $trial 3 build/tests/pelgrom/seed_3b]
    set other [dashpair::pelgrom::measure $trial 4 build/tests/pelgrom/seed_4]
    list [expr {[dict get $first offset] == [dict get $again offset] && [dict get $first ocm] == [dict get $again ocm]}] \
        [expr {[dict get $first offset] != [dict get $other offset]}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Monte Carlo
# ------------------------------------------------------------------------------
# Finding R3 of "Design review of the first plan" asks for the predicted
# sigma of offset within 30 % of a 40-sample ngspice run. The output common
# mode is held to the same rule.
test pelgrom-mc-1 {predicted sigmas of the trial netlist within 30 % of 40 ngspice samples} -body {
    set point [dashpair::pelgrom::operating_point $trial build/tests/pelgrom/typical]
    set offset [dashpair::pelgrom::offset [dict get $point devices]]
    set ocm [dashpair::pelgrom::ocm [dict get $point devices] [dict get $point resistors] 0.6]
    set seeds {}
    for {set seed 1} {$seed <= 40} {incr seed} {
        lappend seeds $seed
    }
    set run [dashpair::pelgrom::monte_carlo $trial $seeds build/tests/pelgrom/mc]
    set result {}
    foreach {name predicted} [list offset [dict get $offset sigma] ocm [dict get $ocm sigma]] {
        set ratio [expr {[dict get $run $name sigma] / $predicted}]
        puts [format "    %-6s  predicted %.3f mV  40 samples %.3f mV, mean %+.3f mV  ratio %.2f" $name \
            [expr {1e3 * $predicted}] [expr {1e3 * [dict get $run $name sigma]}] [expr {1e3 * [dict get $run $name mean]}] $ratio]
        lappend result [expr {abs($ratio - 1) <= 0.3 ? "ok" : "$name ratio $ratio"}]
    }
    set result
} -result {ok ok}

cleanupTests
