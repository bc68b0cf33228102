# ==============================================================================
# systematic.test : the systematic output common-mode error by its cause
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set trial tests/cases/fdamp_trial.spice
set folder build/tests/systematic

# A balanced loop as in pelgrom-ocm-1: M = 3, equal sides of the M6 group,
# so the balance weight is 1/(4 k G) with G = gm6C/2 = 50 uS. Every drain
# sits at 0.3 V and every gds is 2 uS unless a case moves one.
set devices {
    M1A {type pmos w 48 l 1 ng 12 id 10e-6 gm 200e-6 vds 0.3 gds 2e-6}
    M1B {type pmos w 48 l 1 ng 12 id 10e-6 gm 200e-6 vds 0.3 gds 2e-6}
    M2A {type nmos w 12 l 4 ng 6 id 15e-6 gm 150e-6 vds 0.3 gds 2e-6}
    M2B {type nmos w 12 l 4 ng 6 id 15e-6 gm 150e-6 vds 0.3 gds 2e-6}
    M7  {type nmos w 8  l 4 ng 4 id 10e-6 gm 100e-6 vds 0.3 gds 2e-6}
    M6C {type pmos w 16 l 2 ng 8 id 10e-6 gm 100e-6 vds 0.3 gds 2e-6}
    M6A {type pmos w 8  l 2 ng 4 id 5e-6  gm 50e-6  vds 0.3 gds 2e-6}
    M6B {type pmos w 8  l 2 ng 4 id 5e-6  gm 50e-6  vds 0.3 gds 2e-6}
    M5  {type pmos w 32 l 2 ng 8 id 20e-6 gm 200e-6 vds 0.3 gds 2e-6}
    M8  {type pmos w 32 l 2 ng 8 id 20e-6 gm 200e-6 vds 0.3 gds 2e-6}
}
set resistors {
    RDS {w 0.5 l 240 r 120e3}  RDR {w 0.5 l 240 r 120e3}  RDH {w 0.5 l 300 r 150e3}
    RMA {w 0.5 l 600 r 300e3}  RMB {w 0.5 l 600 r 300e3}
}
set k [expr {120e3 / (120e3 + 150e3)}]
set balance [expr {1.0 / (4.0 * $k * 50e-6)}]

proc moved {devices name key value} {
    dict set devices $name $key $value
    return $devices
}

proc share {devices resistors group} {
    expr {1e3 * [dict get [dashpair::pelgrom::ocm_systematic $devices $resistors 0.6] shares $group]}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value against $expected"}
}

proc message {script} {
    catch {uplevel 1 $script} text
    return $text
}

# ------------------------------------------------------------------------------
# Weights against a hand calculation
# ------------------------------------------------------------------------------
# M2A's drain 10 mV above M7's adds gds 10 mV = 20 nA to M2A, whose weight is
# the balance. M7's drain 10 mV above both M2 drains counts against each of
# them, with the opposite sense. M8's drain 10 mV above M5's weighs
# (1/2 - 1/4)/(k G).
test systematic-1 {a drain 10 mV off its reference gives gds times 10 mV through its weight, in its own sense} -body {
    set unit [expr {1e3 * 2e-6 * 0.01}]
    list [near [share [moved $devices M2A vds 0.31] $resistors mirror] [expr {$balance * $unit}] 1e-9] \
        [near [share [moved $devices M7 vds 0.31] $resistors mirror] [expr {-2 * $balance * $unit}] 1e-9] \
        [near [share [moved $devices M8 vds 0.31] $resistors tail] [expr {0.25 / ($k * 50e-6) * $unit}] 1e-9] \
        [near [share [moved $devices M6A vds 0.31] $resistors group] [expr {-1.0 / ($k * 100e-6) * $unit}] 1e-9] \
        [near [share $devices $resistors mirror] 0.0 1e-12]
} -result {ok ok ok ok ok}

test systematic-2 {unequal drains in both orders give shares of opposite sign and equal size} -body {
    set up [share [moved $devices M2B vds 0.32] $resistors mirror]
    set down [share [moved [moved $devices M7 vds 0.32] M2A vds 0.32] $resistors mirror]
    list [expr {$up > 0 && $down < 0}] [near $up [expr {-$down}] 1e-9]
} -result {1 ok}

# RS2A and RS2B of 4 kOhm under gm 150 uS give D = 1.6, and RS7 of 6 kOhm
# under gm 100 uS the same D, so M is unchanged and M2A's share falls by D.
test systematic-3 {a source resistor divides a drain's error by 1 + gm r} -body {
    set sources {
        RS7  {w 1 l 22.5 r 6000 segments 3}
        RS2A {w 1 l 15 r 4000 segments 2}
        RS2B {w 1 l 15 r 4000 segments 2}
    }
    set plain [share [moved $devices M2A vds 0.31] $resistors mirror]
    set found [share [moved $devices M2A vds 0.31] [dict merge $resistors $sources] mirror]
    near $found [expr {$plain / 1.6}] 1e-9
} -result ok

test systematic-4 {a missing, garbled or negative drain figure is refused} -body {
    list [message {dashpair::pelgrom::ocm_systematic [dict replace $devices M5 [dict remove [dict get $devices M5] vds]] $resistors 0.6}] \
        [message {dashpair::pelgrom::ocm_systematic [moved $devices M6C gds nan] $resistors 0.6}] \
        [message {dashpair::pelgrom::ocm_systematic [moved $devices M8 gds -1e-9] $resistors 0.6}] \
        [message {dashpair::pelgrom::ocm_systematic [moved $devices M2B vds {}] $resistors 0.6}]
} -result {{pelgrom: M5 vds is missing} {pelgrom: M6C gds must be a finite number, got 'nan'}\
 {pelgrom: M8 gds must not be below 0, got -1e-9} {pelgrom: M2B vds must be a finite number, got ''}}

# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------
# The trial netlist (no degeneration, M7 and M2 of L = 4 um) at tt, 27 C and
# 1.2 V. The model's shares come from its operating point. Then an ideal
# source holds a drain at its reference's voltage, in a copy of the netlist:
# M2A's and M2B's at the M7 drain, or M8's at M5's. The OCM error of the
# closed-loop bench moves by minus that share.
proc trial_resistors {} {
    return {
        RDS {w 0.5 l 238.8 r 121.4e3}  RDR {w 0.5 l 238.8 r 121.4e3}  RDH {w 0.5 l 291.9 r 148.4e3}
        RMA {w 0.5 l 583.8 r 296.6e3}  RMB {w 0.5 l 583.8 r 296.6e3}
    }
}

proc copy_with {source path edits extra} {
    set handle [open $source]
    set text [read $handle]
    close $handle
    foreach {pattern replacement} $edits {
        if {![regsub -line $pattern $text $replacement text]} {
            error "no line matches '$pattern'"
        }
    }
    set text [string map [list ".ends fdamp" "[join $extra \n]\n.ends fdamp"] $text]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test systematic-5 {the mirror and tail shares of the trial lie within 30 % of the moves ideal drains give} -body {
    set run [dashpair::corners::run $trial $folder/corners 4 {tt/1.2}]
    set op [dict get $run tt/1.2 devices]
    set found [dict create]
    foreach name {M1A M1B M2A M2B M5 M6A M6B M6C M7 M8} {
        dict set found $name [dict merge {type nmos w 1 l 1 ng 1} [dict filter [dict get $op X$name] key id gm gds vds]]
    }
    set model [dashpair::pelgrom::ocm_systematic $found [trial_resistors] 0.6]
    set base [dict get [dashpair::pelgrom::measure $trial 0 $folder/base] ocm]
    set mirror [copy_with $trial $folder/mirror.spice \
        {{^(XM2A\s+)n1a} {\1n1a_x} {^(XM2B\s+)n1b} {\1n1b_x}} \
        {"Exa n1a n1a_x n1a d7 1" "Exb n1b n1b_x n1b d7 1"}]
    set tail [copy_with $trial $folder/tail.spice {{^(XM8\s+)t6} {\1t6_x}} {"Ext t6 t6_x t6 t1 1"}]
    set result [list [near [expr {1e3 * [dict get $model total]}] [expr {1e3 * $base}] 0.3]]
    foreach {group path} [list mirror $mirror tail $tail] {
        set moved [expr {1e3 * ([dict get [dashpair::pelgrom::measure $path 0 $folder/$group] ocm] - $base)}]
        set expected [expr {-1e3 * [dict get $model shares $group]}]
        puts [format "    %-6s share %+.3f mV, ideal drains move the error by %+.3f mV" $group [expr {-$expected}] $moved]
        lappend result [expr {abs($expected) > 0.5 && abs($moved / $expected - 1) <= 0.3 ? "ok" : "$group $moved against $expected"}]
    }
    set result
} -result {ok ok ok}

cleanupTests
