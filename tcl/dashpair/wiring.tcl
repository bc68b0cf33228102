# ==============================================================================
# wiring.tcl : the block's wiring study, copies and shifts
# ==============================================================================
namespace eval dashpair::wiring {
}

proc dashpair::wiring::fail {message} {
    return -code error -errorcode [list DASHPAIR WIRING] "wiring: $message"
}

# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------
# The specification is TOML, read by Python's tomllib as in dashpair::yield.
# Returns the named corner's process, temp, vdd, res, cap and bench params.
proc dashpair::wiring::corner {path name} {
    if {![file readable $path]} {
        fail "the limits file $path is missing"
    }
    set script {
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    corners = tomllib.load(handle).get("corner", [])
rows = [row for row in corners if row.get("name") == sys.argv[2]]
if len(rows) != 1:
    sys.exit(f"{len(rows)} corners are named {sys.argv[2]}")
row = rows[0]
print("process", row["process"], "temp", repr(float(row["temp"])), "vdd", repr(float(row["vdd"])),
      "res", row.get("res", "typ"), "cap", row.get("cap", "typ"))
print(*[f"{key} {float(value)!r}" for key, value in row.get("params", {}).items()])
}
    if {[catch {exec python3 -c $script $path $name 2>@1} output]} {
        set said [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
        fail "corner $name of $path could not be read: [lindex $said end]"
    }
    lassign [split $output \n] head params
    set found [dict create {*}$head params [dict create {*}$params]]
    dict for {key value} $params {
        if {![string is double -strict $value]} {
            fail "corner $name has a parameter $key that is no number: '$value'"
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Shorted copies
# ------------------------------------------------------------------------------
# NETS is one group, such as {n1a n1b}, or {*} for every net. A net is NET
# itself and its extracted pieces NET__piece. Every wiring resistor (Rw) on
# the group is taken out and its pieces are joined into NET, so that the
# group's wiring is exactly zero. Returns the new lines and the number of
# resistors taken out. A group that holds no wiring resistor stops the study,
# since its copy would read as the netlist itself.
#
# Joining is used rather than the 1 mOhm of dashpair::sim::short_wiring,
# because 1000 S beside the first stage's high-impedance nodes left the ac
# bench's operating point unsolved (the n1a and n1b copy).
proc dashpair::wiring::shorted {lines nets source} {
    set every [expr {"*" in $nets}]
    set count 0
    set result {}
    foreach line $lines {
        if {[regexp {^(Rw\S+) (\S+) (\S+) \S+$} $line -> name a b]} {
            regsub {__.*$} $a {} net_a
            regsub {__.*$} $b {} net_b
            if {$every || $net_a in $nets || $net_b in $nets} {
                if {$net_a ne $net_b} {
                    fail "$name of $source joins two nets, $net_a and $net_b"
                }
                incr count
                continue
            }
        }
        if {[string match *__* $line] && ![string match {[*.]*} $line]} {
            set line [join [lmap token [split $line " "] {
                if {[regexp {^(.+?)__} $token -> net] && ($every || $net in $nets)} {
                    set token $net
                }
                set token
            }] " "]
        }
        lappend result $line
    }
    if {$count == 0} {
        fail "no wiring resistor on [join $nets ,] in $source"
    }
    return [list $result $count]
}

proc dashpair::wiring::label {nets} {
    if {$nets eq "*"} {
        return "every net"
    }
    if {[llength $nets] == 1} {
        return [lindex $nets 0]
    }
    return "[join [lrange $nets 0 end-1] {, }] and [lindex $nets end]"
}

# Wiring resistors, wiring capacitors and devices of a netlist
proc dashpair::wiring::elements {path} {
    set counts [dict create Rw 0 Cw 0 X 0]
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        foreach {kind pattern} {Rw {^Rw\d+ } Cw {^Cw\d+ } X {^X\S* }} {
            if {[regexp $pattern $line]} {
                dict incr counts $kind
            }
        }
    }
    close $handle
    return $counts
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# A bench deck as dashpair::sim::deck writes it, at the corner's temperature
proc dashpair::wiring::deck {bench netlist params temp} {
    set lines [split [dashpair::sim::deck $bench [list $netlist] $params] \n]
    return [join [linsert $lines 1 ".temp $temp"] \n]
}

# signoff sim of BENCHES at tt and VDD into FOLDER, JOBS runs at a time.
# Returns what it prints; a run that fails stops with its last line.
proc dashpair::wiring::second {config benches vdd folder jobs} {
    set command [list signoff sim -j $jobs --out $folder $config {*}$benches --corner tt --at vdd=$vdd --samples 0]
    set failed [catch {exec env PDK=ihp-sg13g2 {*}$command 2>@1} printed]
    file mkdir [file dirname $folder]
    set handle [open $folder.log w]
    puts $handle $printed
    close $handle
    if {$failed} {
        fail "signoff sim failed: [lindex [split [string trim $printed] \n] end]"
    }
    return $printed
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# OUTPUTS maps a bench to its ngspice output, and each of WANTED is
# BENCH.NAME. Every figure must be printed exactly once as a number.
proc dashpair::wiring::figures {outputs wanted} {
    set found [dict create]
    foreach figure $wanted {
        lassign [split $figure .] bench name
        if {![dict exists $outputs $bench]} {
            fail "no output of bench $bench for $figure"
        }
        if {[catch {dashpair::sim::figure [dict get $outputs $bench] $name} value]} {
            fail "bench $bench: $value"
        }
        dict set found $figure $value
    }
    return $found
}

# The figures of signoff sim's lines "BENCH CORNER vdd=V: name=value, ..."
# at one corner and supply
proc dashpair::wiring::printed {output corner vdd wanted} {
    set found [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) (\S+) vdd=(\S+): (.*)$} [string trim $line] -> bench where supply pairs]} {
            continue
        }
        if {$where ne $corner || ![string is double -strict $supply] || $supply != $vdd} {
            continue
        }
        foreach pair [split $pairs ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                fail "signoff sim printed an unreadable figure '[string trim $pair]' in '$line'"
            }
            if {[dict exists $found $bench.$name]} {
                fail "signoff sim printed $bench.$name twice at $corner vdd=$vdd"
            }
            dict set found $bench.$name $value
        }
    }
    set result [dict create]
    foreach figure $wanted {
        if {![dict exists $found $figure]} {
            fail "signoff sim printed no $figure at $corner vdd=$vdd"
        }
        set value [dict get $found $figure]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "signoff sim printed $figure as '$value', which is no number"
        }
        dict set result $figure $value
    }
    return $result
}

# ------------------------------------------------------------------------------
# Shifts
# ------------------------------------------------------------------------------
proc dashpair::wiring::shifts {values base} {
    set result [dict create]
    dict for {figure value} $values {
        if {![dict exists $base $figure]} {
            fail "the as-extracted line has no $figure"
        }
        dict set result $figure [expr {$value - [dict get $base $figure]}]
    }
    return $result
}

# COPIES maps a copy's label to its shifts. Returns {label shift} pairs of
# FIGURE, largest magnitude first. lsort is a merge sort, so a tie keeps the
# copies' order.
proc dashpair::wiring::ranked {copies figure} {
    set keyed {}
    dict for {label shifts} $copies {
        if {![dict exists $shifts $figure]} {
            fail "copy $label has no shift of $figure"
        }
        set shift [dict get $shifts $figure]
        lappend keyed [list [expr {abs($shift)}] $label $shift]
    }
    return [lmap entry [lsort -real -decreasing -index 0 $keyed] {lrange $entry 1 2}]
}

proc dashpair::wiring::largest {copies figure} {
    set ranked [ranked $copies $figure]
    if {![llength $ranked]} {
        fail "no copy to pick the largest shift of $figure from"
    }
    return [lindex $ranked 0]
}

# Copies that move FIGURE by more than LIMIT, largest first
proc dashpair::wiring::above {copies figure limit} {
    lmap entry [ranked $copies $figure] {
        expr {abs([lindex $entry 1]) > $limit ? $entry : [continue]}
    }
}

# One sentence naming the groups that move FIGURE by more than LIMIT, or
# the group with the largest shift when none does
proc dashpair::wiring::finding {copies figure limit words unit format} {
    set above [above $copies $figure $limit]
    if {![llength $above]} {
        lassign [largest $copies $figure] label shift
        return "No group moves the $words by more than $limit $unit, and the largest shift, [format $format $shift] $unit, is set by $label."
    }
    set named [lmap entry $above {
        lassign $entry label shift
        string cat $label " ([format $format $shift] $unit)"
    }]
    if {[llength $named] > 1} {
        set named "[join [lrange $named 0 end-1] {, of }] or of [lindex $named end]"
    } else {
        set named [lindex $named 0]
    }
    return "The $words moves by more than $limit $unit with the wiring of $named set to zero, and the largest shift is set by [lindex $above 0 0]."
}

# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------
proc dashpair::wiring::relative {ours theirs} {
    if {$theirs == 0} {
        return [expr {$ours == 0 ? 0.0 : "Inf"}]
    }
    return [expr {abs($ours / double($theirs) - 1)}]
}

# Rows of {figure ours theirs relative}, in the order of OURS
proc dashpair::wiring::compared {ours theirs} {
    set rows {}
    dict for {figure value} $ours {
        if {![dict exists $theirs $figure]} {
            fail "the second simulation has no $figure"
        }
        set other [dict get $theirs $figure]
        lappend rows [list $figure $value $other [relative $value $other]]
    }
    return $rows
}

proc dashpair::wiring::disagreeing {rows tolerance} {
    lmap row $rows {
        set difference [lindex $row 3]
        expr {$difference eq "Inf" || $difference > $tolerance ? [lindex $row 0] : [continue]}
    }
}
