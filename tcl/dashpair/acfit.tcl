# ==============================================================================
# acfit.tcl : rational fit and crossing of an AC response
# ==============================================================================
# A response is a list of {f re im}, f in Hz and ascending. The fit takes the
# model's own form, a numerator and a denominator of three degrees each, by
# linearised least squares (Levy's equations) reweighted as Sanathanan and
# Koerner do, a fixed count of times.
namespace eval dashpair::acfit {
    variable passes 30
}

proc dashpair::acfit::fail {message} {
    return -code error -errorcode {DASHPAIR ACFIT} "acfit: $message"
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
# ngspice's wrdata of one complex vector: frequency and the vector's real and
# imaginary parts, a line per point.
proc dashpair::acfit::read {path} {
    if {![file exists $path]} {
        fail "no AC response at $path"
    }
    set handle [open $path]
    set lines [split [string trim [::read $handle]] \n]
    close $handle
    set points {}
    set number 0
    set last -1.0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            fail "$path line $number: [llength $fields] fields, 3 expected"
        }
        foreach field $fields {
            if {![string is double -strict $field] || $field != $field || abs($field) == Inf} {
                fail "$path line $number: '$field' is not a number"
            }
        }
        lassign $fields f re im
        if {$f <= $last} {
            fail "$path line $number: frequency $f does not rise"
        }
        set last $f
        lappend points [list $f $re $im]
    }
    if {[llength $points] < 10} {
        fail "$path holds [llength $points] points, fewer than 10"
    }
    return $points
}

# ------------------------------------------------------------------------------
# Crossing
# ------------------------------------------------------------------------------
# Unity-gain frequency, interpolated in log f and dB, and the phase margin
# there, from the phase unwrapped from the lowest frequency.
proc dashpair::acfit::crossing {points} {
    set degrees [expr {180 / acos(-1)}]
    set unwrapped {}
    set previous {}
    set offset 0.0
    foreach point $points {
        lassign $point f re im
        set angle [expr {atan2($im, $re) * $degrees}]
        if {$previous ne {}} {
            while {$angle + $offset - $previous > 180} {set offset [expr {$offset - 360}]}
            while {$angle + $offset - $previous < -180} {set offset [expr {$offset + 360}]}
        }
        set previous [expr {$angle + $offset}]
        lappend unwrapped [list $f [expr {20 * log10(hypot($re, $im))}] $previous]
    }
    if {[lindex $unwrapped 0 1] <= 0} {
        fail "the gain is 0 dB or less at the lowest frequency, so there is no unity-gain crossing"
    }
    # the phase at DC is 0 for a positive gain and 180 for a negative one
    set start [lindex $unwrapped 0 2]
    set reference [expr {abs($start) < 90 ? 0.0 : ($start > 0 ? 180.0 : -180.0)}]
    for {set n 1} {$n < [llength $unwrapped]} {incr n} {
        lassign [lindex $unwrapped $n-1] f0 g0 p0
        lassign [lindex $unwrapped $n] f1 g1 p1
        if {$g0 > 0 && $g1 <= 0} {
            set share [expr {$g0 / ($g0 - $g1)}]
            set f [expr {10 ** (log10($f0) + $share * (log10($f1) - log10($f0)))}]
            set phase [expr {$p0 + $share * ($p1 - $p0) - $reference}]
            return [dict create ugf_hz $f pm_deg [expr {180 + $phase}] gain_db [lindex $unwrapped 0 1]]
        }
    }
    fail "the gain never falls through 0 dB up to [lindex $points end 0] Hz"
}

# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------
# Solution of the overdetermined rows by Householder reflections.
proc dashpair::acfit::solve {rows targets} {
    set columns [llength [lindex $rows 0]]
    set count [llength $rows]
    if {$count < $columns} {
        fail "$count equations for $columns unknowns"
    }
    set matrix $rows
    set vector $targets
    for {set k 0} {$k < $columns} {incr k} {
        set norm 0.0
        for {set i $k} {$i < $count} {incr i} {
            set norm [expr {$norm + [lindex $matrix $i $k] ** 2}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm == 0} {
            fail "the fit's equations are singular in unknown $k"
        }
        set pivot [lindex $matrix $k $k]
        set alpha [expr {$pivot > 0 ? -$norm : $norm}]
        set reflector [lrepeat $count 0.0]
        lset reflector $k [expr {$pivot - $alpha}]
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            lset reflector $i [lindex $matrix $i $k]
        }
        set length 0.0
        for {set i $k} {$i < $count} {incr i} {
            set length [expr {$length + [lindex $reflector $i] ** 2}]
        }
        for {set j $k} {$j < $columns} {incr j} {
            set dot 0.0
            for {set i $k} {$i < $count} {incr i} {
                set dot [expr {$dot + [lindex $reflector $i] * [lindex $matrix $i $j]}]
            }
            set factor [expr {2 * $dot / $length}]
            for {set i $k} {$i < $count} {incr i} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $reflector $i]}]
            }
        }
        set dot 0.0
        for {set i $k} {$i < $count} {incr i} {
            set dot [expr {$dot + [lindex $reflector $i] * [lindex $vector $i]}]
        }
        set factor [expr {2 * $dot / $length}]
        for {set i $k} {$i < $count} {incr i} {
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $reflector $i]}]
        }
    }
    set solution [lrepeat $columns 0.0]
    for {set k [expr {$columns - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $vector $k]
        for {set j [expr {$k + 1}]} {$j < $columns} {incr j} {
            set sum [expr {$sum - [lindex $matrix $k $j] * [lindex $solution $j]}]
        }
        lset solution $k [expr {$sum / [lindex $matrix $k $k]}]
    }
    return $solution
}

# ------------------------------------------------------------------------------
# Rational fit
# ------------------------------------------------------------------------------
# Powers of s = j x as {re im}.
proc dashpair::acfit::powers {x} {
    return [list {1.0 0.0} [list 0.0 $x] [list [expr {-$x * $x}] 0.0] [list 0.0 [expr {-$x ** 3}]]]
}

# Fits the points up to the highest frequency given, with s scaled by the
# angular frequency omega0. Returns the numerator and the denominator in
# s = j omega, lowest power first, and their roots in Hz as {re im}.
proc dashpair::acfit::fit {points highest omega0} {
    variable passes
    set two_pi [expr {2 * acos(-1)}]
    set used [lmap point $points {expr {[lindex $point 0] <= $highest ? $point : [continue]}}]
    if {[llength $used] < 10} {
        fail "[llength $used] points up to $highest Hz, fewer than 10"
    }
    set denominator {1.0 0.0 0.0 0.0}
    for {set pass 0} {$pass < $passes} {incr pass} {
        set rows {}
        set targets {}
        foreach point $used {
            lassign $point f re im
            set x [expr {$two_pi * $f / $omega0}]
            set s [powers $x]
            # weight: the previous denominator times the response, so that
            # the error is relative
            set d {0.0 0.0}
            foreach coefficient $denominator power $s {
                set d [list [expr {[lindex $d 0] + $coefficient * [lindex $power 0]}] [expr {[lindex $d 1] + $coefficient * [lindex $power 1]}]]
            }
            set weight [dashpair::model::complex_multiply $d [list $re $im]]
            set h [list $re $im]
            set row {}
            foreach power $s {
                lappend row [dashpair::model::complex_divide $power $weight]
            }
            foreach power [lrange $s 1 end] {
                set term [dashpair::model::complex_multiply $h $power]
                lappend row [dashpair::model::complex_divide [list [expr {-[lindex $term 0]}] [expr {-[lindex $term 1]}]] $weight]
            }
            set target [dashpair::model::complex_divide $h $weight]
            lappend rows [lmap value $row {lindex $value 0}] [lmap value $row {lindex $value 1}]
            lappend targets [lindex $target 0] [lindex $target 1]
        }
        set solution [solve $rows $targets]
        set numerator [lrange $solution 0 3]
        set denominator [concat 1.0 [lrange $solution 4 6]]
    }
    set zeros [dashpair::model::roots [lreverse $numerator]]
    set poles [dashpair::model::roots [lreverse $denominator]]
    set scale [expr {$omega0 / $two_pi}]
    set in_hz [list apply {{roots scale} {
        lmap root $roots {list [expr {[lindex $root 0] * $scale}] [expr {[lindex $root 1] * $scale}]}
    }}]
    return [dict create numerator $numerator denominator $denominator omega0 $omega0 \
        gain [lindex $numerator 0] zeros [{*}$in_hz $zeros $scale] poles [{*}$in_hz $poles $scale]]
}

# ------------------------------------------------------------------------------
# Comparison of roots
# ------------------------------------------------------------------------------
# Each model root, in Hz as {re im ...}, paired with the nearest fitted root
# not taken yet; the error is their distance over the model root's size.
proc dashpair::acfit::pair_roots {model fitted} {
    set free $fitted
    set pairs {}
    foreach root [lsort -real -index 2 [lmap root $model {list {*}[lrange $root 0 1] [expr {hypot([lindex $root 0], [lindex $root 1])}]}]] {
        lassign $root re im size
        set best -1
        set distance Inf
        for {set n 0} {$n < [llength $free]} {incr n} {
            lassign [lindex $free $n] fre fim
            set gap [expr {hypot($fre - $re, $fim - $im)}]
            if {$gap < $distance} {
                set distance $gap
                set best $n
            }
        }
        if {$best < 0} {
            lappend pairs [list $root {} Inf]
            continue
        }
        lappend pairs [list [list $re $im] [lindex $free $best] [expr {$distance / $size}]]
        set free [lreplace $free $best $best]
    }
    return $pairs
}
