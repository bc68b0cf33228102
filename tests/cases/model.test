# ==============================================================================
# model.test : transfer-function model, nodal check and rational fit
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

# One operating point of the B half-circuit, of the size of the trial design
set values {
    gm1B  3.0e-4   gds1B 2.0e-7   Cdg1B 3.0e-15  Cdb1B 2.0e-14
    gds2B 1.0e-7   Cdb2B 1.5e-14  Cdg2B 2.0e-15
    gds6A 5.0e-8   Cdb6A 5.0e-15  Cdg6A 1.0e-15
    gm3B  8.0e-4   gds3B 1.0e-6   Cgs3B 1.2e-13  Cdg3B 2.0e-14  Cdb3B 5.0e-14
    gds4B 8.0e-7   Cdb4B 4.0e-14  Cdg4B 1.0e-14
    RCB   2000     CCB   8.0e-13  RM    2.0e5    CM    1.0e-13  CL    2.0e-12  GL 0
}

proc complex_sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc relative {a b} {
    expr {[dashpair::model::magnitude [complex_sub $a $b]] / [dashpair::model::magnitude $b]}
}

# ------------------------------------------------------------------------------
# Nodal matrix of the half-circuit
# ------------------------------------------------------------------------------
# Elements between nodes 1 (first-stage output), x (between RC and CC), o
# (output), in (the driven gate) and 0, stamped into the matrix of nodes 1, x
# and o with the gate at 1 V. A source "gm NODE CONTROL value" draws value
# times v(CONTROL) out of NODE.
proc half_circuit {v} {
    dict with v {}
    return [list \
        g 1 0 $gds1B  c 1 0 $Cdb1B  c 1 in $Cdg1B  gm 1 in $gm1B \
        g 1 0 $gds2B  c 1 0 $Cdb2B  c 1 0 $Cdg2B \
        g 1 0 $gds6A  c 1 0 $Cdb6A  c 1 0 $Cdg6A \
        c 1 0 $Cgs3B  c 1 o $Cdg3B  gm o 1 $gm3B \
        g o 0 $gds3B  c o 0 $Cdb3B \
        g o 0 $gds4B  c o 0 $Cdb4B  c o 0 $Cdg4B \
        g 1 x [expr {1.0 / $RCB}]  c x o $CCB \
        g o 0 [expr {1.0 / $RM}]  c o 0 $CM  c o 0 $CL  g o 0 $GL]
}

proc nodal {elements omega} {
    set index {1 0 x 1 o 2}
    set matrix [lrepeat 3 [lrepeat 3 {0.0 0.0}]]
    set rhs [lrepeat 3 {0.0 0.0}]
    set add [list apply {{matrix row column value} {
        if {$row eq "" || $column eq ""} {return $matrix}
        set old [lindex $matrix $row $column]
        lset matrix $row $column [list [expr {[lindex $old 0] + [lindex $value 0]}] [expr {[lindex $old 1] + [lindex $value 1]}]]
        return $matrix
    }}]
    foreach {kind a b value} $elements {
        set ia [expr {[dict exists $index $a] ? [dict get $index $a] : ""}]
        set ib [expr {[dict exists $index $b] ? [dict get $index $b] : ""}]
        if {$kind eq "gm"} {
            # current out of a, controlled by the voltage of b
            if {$b eq "in"} {
                set old [lindex $rhs $ia]
                lset rhs $ia [list [expr {[lindex $old 0] - $value}] [lindex $old 1]]
            } else {
                set matrix [{*}$add $matrix $ia $ib [list $value 0.0]]
            }
            continue
        }
        set y [expr {$kind eq "g" ? [list $value 0.0] : [list 0.0 [expr {$omega * $value}]]}]
        set minus [list [expr {-[lindex $y 0]}] [expr {-[lindex $y 1]}]]
        set matrix [{*}$add $matrix $ia $ia $y]
        set matrix [{*}$add $matrix $ib $ib $y]
        set matrix [{*}$add $matrix $ia $ib $minus]
        set matrix [{*}$add $matrix $ib $ia $minus]
        # the driven gate at 1 V moves its current to the right-hand side
        foreach {here other} [list $ia $b $ib $a] {
            if {$here ne "" && $other eq "in"} {
                set old [lindex $rhs $here]
                lset rhs $here [list [expr {[lindex $old 0] + [lindex $y 0]}] [expr {[lindex $old 1] + [lindex $y 1]}]]
            }
        }
    }
    # Gaussian elimination without pivoting, on a diagonally dominant matrix
    for {set k 0} {$k < 3} {incr k} {
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            set factor [dashpair::model::complex_divide [lindex $matrix $i $k] [lindex $matrix $k $k]]
            for {set j $k} {$j < 3} {incr j} {
                lset matrix $i $j [complex_sub [lindex $matrix $i $j] [dashpair::model::complex_multiply $factor [lindex $matrix $k $j]]]
            }
            lset rhs $i [complex_sub [lindex $rhs $i] [dashpair::model::complex_multiply $factor [lindex $rhs $k]]]
        }
    }
    set solution [lrepeat 3 {0.0 0.0}]
    for {set k 2} {$k >= 0} {incr k -1} {
        set sum [lindex $rhs $k]
        for {set j [expr {$k + 1}]} {$j < 3} {incr j} {
            set sum [complex_sub $sum [dashpair::model::complex_multiply [lindex $matrix $k $j] [lindex $solution $j]]]
        }
        lset solution $k [dashpair::model::complex_divide $sum [lindex $matrix $k $k]]
    }
    return [lindex $solution 2]
}

# ------------------------------------------------------------------------------
# Equations against the nodal matrix
# ------------------------------------------------------------------------------
set omegas [lmap f {1e3 1e7 1e9} {expr {2 * acos(-1) * $f}}]

test model-nodal-1 {Ad(j omega) matches the nodal solution within 0.1 % at three frequencies} -body {
    set terms [dashpair::model::terms $values]
    lmap omega $omegas {
        expr {[relative [dashpair::model::ad $terms $omega] [nodal [half_circuit $values] $omega]] < 1e-3}
    }
} -result {1 1 1}

# The French text's G03 holds Cdb4B where gds4B belongs, and the English
# text's A2 reads Cda3B, taken here as Cdb3B; each must miss the nodal matrix.
test model-nodal-2 {a model with one of the texts' doubtful terms misses the nodal solution} -body {
    set french [dashpair::model::terms [dict replace $values gds4B [dict get $values Cdb4B]]]
    set english [dashpair::model::terms $values]
    dict set english A2 [expr {[dict get $values RCB] * [dict get $values CCB] * [dict get $values Cdb3B]}]
    lmap terms [list $french $english] {
        set worst 0.0
        foreach omega $omegas {
            set worst [expr {max($worst, [relative [dashpair::model::ad $terms $omega] [nodal [half_circuit $values] $omega]])}]
        }
        expr {$worst > 1e-3}
    }
} -result {1 1}

test model-gain-1 {the DC gain is gm1B gm3B over G01 G03 from the node sums} -body {
    dict with values {}
    set g01 [expr {$gds1B + $gds2B + $gds6A}]
    set g03 [expr {$gds3B + $gds4B + $GL + 1.0 / $RM}]
    set hand [expr {$gm1B * $gm3B / ($g01 * $g03)}]
    set figures [dashpair::model::figures $values]
    list [expr {abs([dict get $figures gain] / $hand - 1) < 1e-12}] [format %.2f [dict get $figures gain_db]]
} -result {1 100.07}

# ------------------------------------------------------------------------------
# Roots, crossing and margin
# ------------------------------------------------------------------------------
# Horner's sum at s, and the sum of the terms' sizes, which scales the test.
proc poly_at {coefficients s} {
    set value {0.0 0.0}
    set size 0.0
    set power [llength $coefficients]
    foreach coefficient $coefficients {
        set value [dashpair::model::complex_multiply $value $s]
        lset value 0 [expr {[lindex $value 0] + $coefficient}]
        incr power -1
        set size [expr {$size + abs($coefficient) * [dashpair::model::magnitude $s] ** $power}]
    }
    return [expr {[dashpair::model::magnitude $value] / $size}]
}

test model-roots-1 {the poles and zeros null the denominator and the numerator} -body {
    set figures [dashpair::model::figures $values]
    dict with figures terms {}
    set bad {}
    foreach {kind polynomials} [list poles [list [list $B3 $B2 $B1 $D]] \
            zeros [list [list $A2 $A1 [expr {-$gm3B}]] [list $Cdg1B [expr {-$gm1B}]]]] {
        foreach root [dict get $figures $kind] {
            set s [list [expr {2 * acos(-1) * [lindex $root 0]}] [expr {2 * acos(-1) * [lindex $root 1]}]]
            set least [tcl::mathfunc::min {*}[lmap polynomial $polynomials {poly_at $polynomial $s}]]
            if {$least > 1e-9} {
                lappend bad [list $kind $root $least]
            }
        }
    }
    list [llength [dict get $figures poles]] [llength [dict get $figures zeros]] $bad
} -result {3 3 {}}

test model-ugf-1 {the gain is 1 at the unity-gain frequency, and the margin is 180 plus its phase} -body {
    set figures [dashpair::model::figures $values]
    set ad [dashpair::model::ad [dict get $figures terms] [expr {2 * acos(-1) * [dict get $figures ugf_hz]}]]
    set phase [expr {atan2([lindex $ad 1], [lindex $ad 0]) * 180 / acos(-1)}]
    list [expr {abs([dashpair::model::magnitude $ad] - 1) < 1e-9}] \
        [expr {abs(fmod([dict get $figures pm_deg] - 180 - $phase + 720, 360)) < 1e-6}] \
        [expr {[dict get $figures pm_deg] > 0 && [dict get $figures pm_deg] < 90}]
} -result {1 1 1}

test model-ugf-2 {halving CC lowers the margin, and RC at 1.5/gm3 raises it} -body {
    set nominal [dict get [dashpair::model::figures $values] pm_deg]
    set halved [dict get [dashpair::model::figures [dict replace $values CCB 4.0e-13]] pm_deg]
    set nulled [dict get [dashpair::model::figures [dict replace $values RCB 1875]] pm_deg]
    list [expr {$halved < $nominal}] [expr {$nulled > [dict get [dashpair::model::figures [dict replace $values RCB 0]] pm_deg]}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
test model-input-1 {a missing, garbled, undefined or negative input stops naming it} -body {
    lmap change {{remove gm1B} {gds2B 1.2.3} {Cdg3B nan} {CL -1e-12} {RM 0} {CCB abc}} {
        set trial $values
        if {[lindex $change 0] eq "remove"} {
            set trial [dict remove $trial [lindex $change 1]]
        } else {
            set trial [dict replace $trial {*}$change]
        }
        catch {dashpair::model::figures $trial} message options
        lindex [dict get $options -errorcode] 2
    }
} -result {gm1B gds2B Cdg3B CL RM CCB}

test model-input-2 {only the effective Cdb1B may be negative} -body {
    list [catch {dashpair::model::figures [dict replace $values Cdb1B -1e-15]}] \
        [catch {dashpair::model::figures [dict replace $values Cdb2B -1e-15]} message] $message
} -result {0 1 {model: Cdb2B must not be negative, got -1e-15}}

# ------------------------------------------------------------------------------
# Rational fit on synthetic responses
# ------------------------------------------------------------------------------
proc synthetic {values {points_per_decade 20}} {
    set terms [dashpair::model::terms $values]
    set points {}
    for {set k 0} {$k <= 10 * $points_per_decade} {incr k} {
        set f [expr {10 ** (double($k) / $points_per_decade)}]
        lassign [dashpair::model::ad $terms [expr {2 * acos(-1) * $f}]] re im
        lappend points [list $f $re $im]
    }
    return $points
}

# RC at 0, 1/gm3 and 1.5/gm3; every root below 100 times the unity-gain
# frequency within 1 %.
test model-fit-1 {the fit finds the model's gain, poles and zeros within 1 % for RC of 0, 1/gm3 and 1.5/gm3} -body {
    lmap rc {0 1250 1875} {
        set trial [dict replace $values RCB $rc]
        set figures [dashpair::model::figures $trial]
        set ugf [dict get $figures ugf_hz]
        set fit [dashpair::acfit::fit [synthetic $trial] [expr {100 * $ugf}] [expr {2 * acos(-1) * $ugf}]]
        set worst [expr {abs([dict get $fit gain] / [dict get $figures gain] - 1)}]
        foreach kind {poles zeros} {
            foreach pair [dashpair::acfit::pair_roots [dict get $figures $kind] [dict get $fit $kind]] {
                lassign $pair model fitted error
                if {hypot([lindex $model 0], [lindex $model 1]) < 100 * $ugf} {
                    set worst [expr {max($worst, $error)}]
                }
            }
        }
        expr {$worst < 0.01}
    }
} -result {1 1 1}

test model-fit-2 {the crossing of the sampled response gives the model's unity-gain frequency and margin} -body {
    set figures [dashpair::model::figures $values]
    set crossing [dashpair::acfit::crossing [synthetic $values]]
    list [expr {abs([dict get $crossing ugf_hz] / [dict get $figures ugf_hz] - 1) < 0.01}] \
        [expr {abs([dict get $crossing pm_deg] - [dict get $figures pm_deg]) < 0.5}]
} -result {1 1}

test model-fit-3 {roots pair by nearness whatever their order, and a root of the wrong sign is 200 % off} -body {
    set model {{-570.0 0.0} {-4.5e7 0.0} {1.5e8 0.0}}
    set forward [dashpair::acfit::pair_roots $model {{-571.0 0.0} {-4.4e7 0.0} {1.6e8 0.0}}]
    set backward [dashpair::acfit::pair_roots $model {{1.6e8 0.0} {-4.4e7 0.0} {-571.0 0.0}}]
    set flipped [dashpair::acfit::pair_roots {{-570.0 0.0}} {{570.0 0.0}}]
    list [expr {[lmap pair $forward {lindex $pair 1}] eq [lmap pair $backward {lindex $pair 1}]}] \
        [format %.3f [lindex $flipped 0 2]]
} -result {1 2.000}

# ------------------------------------------------------------------------------
# Bad responses
# ------------------------------------------------------------------------------
set folder build/tests/model
file mkdir $folder

proc response_file {name lines} {
    set path $::folder/$name
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

test model-ac-1 {a response that never falls through 0 dB, or starts below it, fails} -body {
    set flat [lmap k {0 1 2 3 4 5 6 7 8 9 10} {list [expr {10.0 ** $k}] 5.0 0.0}]
    set low [lmap k {0 1 2 3 4 5 6 7 8 9 10} {list [expr {10.0 ** $k}] 0.5 0.0}]
    list [catch {dashpair::acfit::crossing $flat} first] [string match "*never falls through 0 dB*" $first] \
        [catch {dashpair::acfit::crossing $low}]
} -result {1 1 1}

test model-ac-2 {a missing file, a garbled number, a short line and a falling frequency fail} -body {
    set good [lmap k {0 1 2 3 4 5 6 7 8 9 10 11} {format "%g %g 0" [expr {10.0 ** $k}] [expr {1000.0 / (1 + $k)}]}]
    list [llength [dashpair::acfit::read [response_file good.txt $good]]] \
        [catch {dashpair::acfit::read $folder/missing.txt}] \
        [catch {dashpair::acfit::read [response_file garbled.txt [lreplace $good 3 3 "1e3 1.2.3 0"]]}] \
        [catch {dashpair::acfit::read [response_file short.txt [lreplace $good 3 3 "1e3 12"]]}] \
        [catch {dashpair::acfit::read [response_file falling.txt [lreplace $good 3 3 "1 12 0"]]}]
} -result {12 1 1 1 1}

# ------------------------------------------------------------------------------
# Operating-point reader
# ------------------------------------------------------------------------------
proc op_text {skip change} {
    set lines {}
    set n 0
    foreach {device type} $dashpair::model::devices {
        foreach variable $dashpair::model::variables {
            if {$device eq $skip} continue
            lappend lines "op $device $variable = [format %g [expr {1e-15 * [incr n]}]]"
        }
    }
    lappend lines "op RCB = 3000" "op RM = 3e5" "op CCB = 1.1e-12" "op CM = 1.8e-13" "op RS2B = 0" "op xm2b gmb = 2e-5"
    foreach {from to} $change {
        set lines [lmap line $lines {expr {[string match "op $from = *" $line] ? "op $from = $to" : $line}}]
    }
    return [join $lines \n]
}

test model-op-1 {the reader builds each capacitance from PSP's charges as the nodes see them} -body {
    set values [dashpair::model::from_op [op_text {} {}] 2e-12]
    # xm1b holds values 1 to 9 fF in the order gm gds cdd cgd cdg cgdol cjd cgg cgsol
    list [format %.3g [dict get $values Cdg1B]] [format %.3g [dict get $values Cdb1B]] \
        [format %.3g [dict get $values Cgs3B]] [dict get $values RCB] [dict get $values CL]
} -result {1.1e-14 5e-15 4e-14 3000 2e-12}

# xm2b holds gm 10 fS and gds 11 fS; with gmb 20 uS and RS2B of 4 kOhm its
# output conductance falls by 1 + (gm + gmb + gds) RS2B = 1.08.
test model-op-4 {a source resistor under M2B divides its output conductance, and a missing or negative one fails} -body {
    set plain [dict get [dashpair::model::from_op [op_text {} {}] 2e-12] gds2B]
    set degenerated [dict get [dashpair::model::from_op [op_text {} {RS2B 4000}] 2e-12] gds2B]
    set gone [string map {"op RS2B = 0" ""} [op_text {} {}]]
    list [format %.4g $plain] [format %.6f [expr {$plain / $degenerated}]] \
        [catch {dashpair::model::from_op $gone 2e-12}] [lindex $::errorCode 2] \
        [catch {dashpair::model::from_op [op_text {} {RS2B -1}] 2e-12}] [lindex $::errorCode 2]
} -result {1.1e-14 1.080000 1 RS2B 1 RS2B}

test model-op-2 {a device missing from the operating point, or a garbled value, fails naming it} -body {
    list [catch {dashpair::model::from_op [op_text xm6a {}] 2e-12} message] [lindex $::errorCode 2] \
        [catch {dashpair::model::from_op [op_text {} {{xm3b gds} 1.2.3}] 2e-12} message] [lindex $::errorCode 2]
} -result {1 xm6a.gm 1 xm3b.gds}

test model-check-1 {make check-model's script fails on a netlist without M6A} -body {
    file mkdir $folder
    set handle [open tests/cases/fdamp_trial.spice]
    set text [read $handle]
    close $handle
    set handle [open $folder/no_m6a.spice w]
    puts $handle [regsub -line {^XM6A .*$} $text {}]
    close $handle
    set failed [catch {exec tclsh scripts/check_model.tcl $folder/no_m6a.spice $folder/no_m6a 2>@1} output]
    list $failed [string match "*check-model: FAIL, the comparison could not be made*" $output]
} -result {1 1}

cleanupTests
