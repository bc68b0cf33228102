# ==============================================================================
# model.tcl : differential transfer function of the two-stage amplifier
# ==============================================================================
# Equations (1) to (17) of "Design Space Exploration for Analog IPs using
# CAIRO+", section III.A, for the B half-circuit. Inputs are in S, F and Ohm;
# roots and frequencies come back in Hz. Where the reference texts differ,
# the terms follow the half-circuit's nodal equations (doc/model_terms.md).
namespace eval dashpair::model {
    variable inputs {
        gm1B gds1B Cdg1B Cdb1B
        gds2B Cdb2B Cdg2B
        gds6A Cdb6A Cdg6A
        gm3B gds3B Cgs3B Cdg3B Cdb3B
        gds4B Cdb4B Cdg4B
        RCB CCB RM CM CL GL
    }
    variable steps 200
}

proc dashpair::model::fail {name message} {
    return -code error -errorcode [list DASHPAIR MODEL $name] "model: $name $message"
}

proc dashpair::model::check {values} {
    variable inputs
    foreach name $inputs {
        if {![dict exists $values $name]} {
            fail $name "is missing"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            fail $name "must be a finite number, got '$value'"
        }
        # Cdb1B is an effective value, which PSP's charges can make negative
        if {$value < 0 && $name ne "Cdb1B"} {
            fail $name "must not be negative, got $value"
        }
    }
    foreach name {gm1B gm3B RM CCB} {
        if {[dict get $values $name] <= 0} {
            fail $name "must be above 0, got [dict get $values $name]"
        }
    }
}

# ------------------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------------------
proc dashpair::model::terms {values} {
    check $values
    dict with values {}
    set GM [expr {1.0 / $RM}]
    set G01 [expr {$gds1B + $gds2B + $gds6A}]
    set C02 [expr {$Cdb1B + $Cdb2B + $Cgs3B + $Cdb6A + $Cdg6A + $Cdg2B}]
    set G03 [expr {$gds3B + $gds4B + $GL + $GM}]
    set C03 [expr {$Cdb3B + $Cdb4B + $CL + $CM + $Cdg4B}]
    set A [expr {$gm3B + $G01 + $G03}]
    set B [expr {$Cdg1B + $C02 + $C03}]
    set K [expr {$Cdg1B * $G03 + $C02 * $G03 + $C03 * $G01}]
    set D [expr {$G01 * $G03}]
    set E [expr {($Cdg1B + $C02) * $C03}]
    set CT [expr {$Cdg3B + $CCB}]
    set A2 [expr {$RCB * $CCB * $Cdg3B}]
    set A1 [expr {$CT - $gm3B * $RCB * $CCB}]
    set B3 [expr {$RCB * $CCB * ($E + $Cdg3B * $B)}]
    set B2 [expr {$E + $RCB * $CCB * $Cdg3B * $A + $B * $CT + $K * $RCB * $CCB}]
    set B1 [expr {$K + $D * $RCB * $CCB + $A * $CT}]
    return [dict create GM $GM G01 $G01 C02 $C02 G03 $G03 C03 $C03 A $A B $B K $K D $D E $E \
        CT $CT A2 $A2 A1 $A1 B3 $B3 B2 $B2 B1 $B1 gm1B $gm1B Cdg1B $Cdg1B gm3B $gm3B]
}

# Ad at s = j omega, as {re im}, equation (17).
proc dashpair::model::ad {terms omega} {
    dict with terms {}
    set first [list [expr {-$gm1B}] [expr {$Cdg1B * $omega}]]
    set top [list [expr {-$A2 * $omega * $omega - $gm3B}] [expr {$A1 * $omega}]]
    set bottom [list [expr {$D - $B2 * $omega * $omega}] [expr {$B1 * $omega - $B3 * $omega ** 3}]]
    return [complex_divide [complex_multiply $first $top] $bottom]
}

# ------------------------------------------------------------------------------
# Complex numbers and roots
# ------------------------------------------------------------------------------
proc dashpair::model::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc dashpair::model::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "model: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc dashpair::model::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Roots of the polynomial with real coefficients, highest power first, by
# Durand and Kerner on the polynomial in s / scale, a bounded number of
# sweeps. Leading zero coefficients drop the degree, since such a root lies
# at infinity. Roots come back as {re im} in the units of s.
proc dashpair::model::roots {coefficients} {
    variable steps
    while {[llength $coefficients] > 1 && [lindex $coefficients 0] == 0} {
        set coefficients [lrange $coefficients 1 end]
    }
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree < 1} {
        return {}
    }
    set lead [lindex $coefficients 0]
    set last [lindex $coefficients end]
    if {$last == 0} {
        return [concat [list {0.0 0.0}] [roots [lrange $coefficients 0 end-1]]]
    }
    set scale [expr {abs($last / $lead) ** (1.0 / $degree)}]
    set monic {}
    set power 0
    foreach coefficient [lreverse $coefficients] {
        lappend monic [expr {$coefficient / $lead / $scale ** ($degree - $power)}]
        incr power
    }
    set monic [lreverse $monic]

    # starting points on a circle, off the axes
    set found {}
    for {set n 0} {$n < $degree} {incr n} {
        set angle [expr {2 * acos(-1) * $n / $degree + 0.4}]
        lappend found [list [expr {0.9 * cos($angle)}] [expr {0.9 * sin($angle)}]]
    }
    for {set sweep 0} {$sweep < $steps} {incr sweep} {
        set moved 0.0
        set next {}
        for {set n 0} {$n < $degree} {incr n} {
            set x [lindex $found $n]
            set value {1.0 0.0}
            foreach coefficient [lrange $monic 1 end] {
                set value [complex_multiply $value $x]
                set value [list [expr {[lindex $value 0] + $coefficient}] [lindex $value 1]]
            }
            set product {1.0 0.0}
            for {set m 0} {$m < $degree} {incr m} {
                if {$m == $n} continue
                set other [lindex $found $m]
                set product [complex_multiply $product [list [expr {[lindex $x 0] - [lindex $other 0]}] [expr {[lindex $x 1] - [lindex $other 1]}]]]
            }
            set step [complex_divide $value $product]
            lappend next [list [expr {[lindex $x 0] - [lindex $step 0]}] [expr {[lindex $x 1] - [lindex $step 1]}]]
            set moved [expr {max($moved, [magnitude $step])}]
        }
        set found $next
        if {$moved < 1e-14} {
            break
        }
    }
    if {$moved >= 1e-9} {
        error "model: roots did not settle in $steps sweeps"
    }
    return [lmap root $found {
        lassign $root re im
        if {abs($im) < 1e-9 * hypot($re, $im)} {set im 0.0}
        list [expr {$re * $scale}] [expr {$im * $scale}]
    }]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
proc dashpair::model::in_hz {roots} {
    set two_pi [expr {2 * acos(-1)}]
    return [lsort -real -index 2 [lmap root $roots {
        lassign $root re im
        list [expr {$re / $two_pi}] [expr {$im / $two_pi}] [expr {hypot($re, $im) / $two_pi}]
    }]]
}

# Phase in degrees at omega, 0 at DC, from the roots, each factor unwrapped
# on its own.
proc dashpair::model::phase {zeros poles omega} {
    set degrees [expr {180 / acos(-1)}]
    set total 0.0
    foreach {group sign} [list $zeros 1 $poles -1] {
        foreach root $group {
            lassign $root re im
            set at [expr {atan2($omega - $im, 0.0 - $re) - atan2(0.0 - $im, 0.0 - $re)}]
            set total [expr {$total + $sign * $at * $degrees}]
        }
    }
    return $total
}

# Unity-gain frequency by bisection on log omega, after a bounded search for
# an upper bracket.
proc dashpair::model::crossing {terms} {
    variable steps
    set low 1.0
    if {[magnitude [ad $terms $low]] <= 1} {
        error "model: the gain is 1 or less at 1 rad/s, so there is no unity-gain crossing"
    }
    set high 10.0
    for {set decade 0} {$decade < 20 && [magnitude [ad $terms $high]] >= 1} {incr decade} {
        set high [expr {$high * 10}]
    }
    if {[magnitude [ad $terms $high]] >= 1} {
        error "model: the gain stays above 1 up to $high rad/s"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[magnitude [ad $terms $middle]] >= 1} {
            set low $middle
        } else {
            set high $middle
        }
        if {$high / $low < 1 + 1e-12} break
    }
    return [expr {sqrt($low * $high)}]
}

# DC gain, zeros, poles, unity-gain frequency and phase margin.
proc dashpair::model::figures {values} {
    set terms [terms $values]
    dict with terms {}
    set gain [expr {$gm1B * $gm3B / $D}]
    set zeros [roots [list $A2 $A1 [expr {-$gm3B}]]]
    if {$Cdg1B > 0} {
        lappend zeros [list [expr {$gm1B / $Cdg1B}] 0.0]
    }
    set poles [roots [list $B3 $B2 $B1 $D]]
    set omega [crossing $terms]
    set margin [expr {180 + [phase $zeros $poles $omega]}]
    return [dict create gain $gain gain_db [expr {20 * log10($gain)}] \
        zeros [in_hz $zeros] poles [in_hz $poles] ugf_hz [expr {$omega / (2 * acos(-1))}] pm_deg $margin terms $terms]
}

# ------------------------------------------------------------------------------
# Inputs from an ngspice operating point
# ------------------------------------------------------------------------------
# PSP's intrinsic charges are not reciprocal, so each reciprocal capacitance
# of the model is taken as the node that needs it sees it. The gate of M1B
# is driven, so only its drain side counts: Cdg1B is the feed-forward cdg
# plus the overlap cgdol, and Cdb1B the rest of the drain node's cdd plus the
# junction cjd, less cdg, which can be negative. For the other devices Cdg is
# cgd plus cgdol as the gate sees it, Cdb is cdd plus cjd less cgd, and Cgs3B
# is cgg plus the overlap cgsol less cgd. The passives are the r3_cmc
# resistance and the MIM capacitance, summed over unit instances in series
# (resistors) or in parallel (capacitors). M2B may stand on a source
# resistor RS2B, printed as 0 where the netlist has none; with one, the
# model takes M2B's output conductance as gds / (1 + (gm + gmb + gds) RS2B),
# gmb being its body transconductance.
namespace eval dashpair::model {
    variable devices   {xm1b pmos xm2b nmos xm6a pmos xm3b nmos xm4b pmos}
    variable variables {gm gds cdd cgd cdg cgdol cjd cgg cgsol}
    variable passives  {RCB {n xrcb.nr1 r_dc} RM {n xrmb.nr1 r_dc} CCB {c xccb.c1 capacitance} CM {c xcmb.c1 capacitance}}
    variable source    {RS2B xrs2b nr1 r_dc}
}

# Instances of each passive in a netlist's text: 0 for one instance named
# as in the table above, or the count of unit instances XRCB_1 ... XRCB_n.
proc dashpair::model::passive_counts {text} {
    variable passives
    variable source
    set counts [dict create]
    lassign $source name base
    set units [llength [regexp -all -inline -line -nocase "^${base}_\\d+\\s" $text]]
    if {[llength [regexp -all -inline -line -nocase "^${base}\\s" $text]]} {
        fail $name "must be unit instances ${base}_1 and on, or absent"
    }
    dict set counts $name $units
    dict for {name where} $passives {
        set base [lindex [split [lindex $where 1] .] 0]
        set units [llength [regexp -all -inline -line -nocase "^${base}_\\d+\\s" $text]]
        set single [llength [regexp -all -inline -line -nocase "^${base}\\s" $text]]
        if {$units && $single || !$units && $single != 1} {
            fail $name "must be one instance $base or unit instances ${base}_1 and on, found $single and $units"
        }
        dict set counts $name $units
    }
    return $counts
}

# ngspice lines that print every value the model reads, for the instance
# path given (such as xdut) and the passives' unit counts.
proc dashpair::model::op_lines {path {counts {}}} {
    variable devices
    variable variables
    variable passives
    set lines {}
    foreach {device type} $devices {
        foreach variable $variables {
            lappend lines "let value = @n.$path.$device.nsg13_lv_$type\[$variable\]" "echo op $device $variable = \$&value"
        }
    }
    dict for {name where} $passives {
        lassign $where kind element variable
        set count [expr {[dict exists $counts $name] ? [dict get $counts $name] : 0}]
        if {$count == 0} {
            lappend lines "let value = @$kind.$path.$element\[$variable\]"
        } else {
            lassign [split $element .] base inner
            set terms {}
            for {set n 1} {$n <= $count} {incr n} {
                lappend terms "@$kind.$path.${base}_$n.$inner\[$variable\]"
            }
            lappend lines "let value = [join $terms { + }]"
        }
        lappend lines "echo op $name = \$&value"
    }
    variable source
    lassign $source name base inner variable
    set count [expr {[dict exists $counts $name] ? [dict get $counts $name] : 0}]
    if {$count == 0} {
        lappend lines "let value = 0"
    } else {
        set terms {}
        for {set n 1} {$n <= $count} {incr n} {
            lappend terms "@n.$path.${base}_$n.$inner\[$variable\]"
        }
        lappend lines "let value = [join $terms { + }]"
    }
    lappend lines "echo op $name = \$&value"
    lappend lines "let value = @n.$path.xm2b.nsg13_lv_nmos\[gmb\]" "echo op xm2b gmb = \$&value"
    return $lines
}

# The model's inputs from the printed operating point, with the load given.
proc dashpair::model::from_op {output load} {
    variable devices
    variable variables
    variable passives
    set read [dict create]
    set names [dict keys $passives]
    foreach {device type} $devices {
        foreach variable $variables {
            lappend names "$device $variable"
        }
    }
    foreach name $names {
        if {[catch {dashpair::sim::figure $output "op $name"} value]} {
            fail [string map {" " .} $name] "is not in the operating point: $value"
        }
        dict set read $name $value
    }
    variable source
    set rs2b [lindex $source 0]
    foreach name [list $rs2b "xm2b gmb"] {
        if {[catch {dashpair::sim::figure $output "op $name"} value]} {
            fail [string map {" " .} $name] "is not in the operating point: $value"
        }
        dict set read $name $value
    }
    if {[dict get $read $rs2b] < 0} {
        fail $rs2b "must not be below 0, got [dict get $read $rs2b]"
    }
    set at [list apply {{read name variable} {dict get $read "$name $variable"}} $read]
    set gds2 [expr {[{*}$at xm2b gds] / (1.0 + ([{*}$at xm2b gm] + [{*}$at xm2b gmb] + [{*}$at xm2b gds]) * [dict get $read $rs2b])}]
    set gate_drain [list apply {{at name} {expr {[{*}$at $name cgd] + [{*}$at $name cgdol]}}} $at]
    set drain_ground [list apply {{at name} {expr {[{*}$at $name cdd] + [{*}$at $name cjd] - [{*}$at $name cgd]}}} $at]
    return [dict create CL $load GL 0.0 \
        RCB [dict get $read RCB] RM [dict get $read RM] CCB [dict get $read CCB] CM [dict get $read CM] \
        gm1B [{*}$at xm1b gm] gds1B [{*}$at xm1b gds] \
        Cdg1B [expr {[{*}$at xm1b cdg] + [{*}$at xm1b cgdol]}] \
        Cdb1B [expr {[{*}$at xm1b cdd] + [{*}$at xm1b cjd] - [{*}$at xm1b cdg]}] \
        gds2B $gds2 Cdg2B [{*}$gate_drain xm2b] Cdb2B [{*}$drain_ground xm2b] \
        gds6A [{*}$at xm6a gds] Cdg6A [{*}$gate_drain xm6a] Cdb6A [{*}$drain_ground xm6a] \
        gm3B [{*}$at xm3b gm] gds3B [{*}$at xm3b gds] \
        Cgs3B [expr {[{*}$at xm3b cgg] + [{*}$at xm3b cgsol] - [{*}$at xm3b cgd]}] \
        Cdg3B [{*}$gate_drain xm3b] Cdb3B [{*}$drain_ground xm3b] \
        gds4B [{*}$at xm4b gds] Cdg4B [{*}$gate_drain xm4b] Cdb4B [{*}$drain_ground xm4b]]
}

