# ==============================================================================
# yield.tcl : one mismatch sample held to every binding row
# ==============================================================================
namespace eval dashpair::yield {
}

# ------------------------------------------------------------------------------
# Binding rows
# ------------------------------------------------------------------------------
# The specification is TOML, which Tcl has no reader for, so Python's tomllib
# reads it. Every row of CELL that is not a stretch row comes back as a dict
# of name, figure, min, max and unit, with "" for a missing bound or unit.
proc dashpair::yield::rows {path cell} {
    if {![file readable $path]} {
        error "yield: the limits file $path is missing"
    }
    set script {
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    spec = tomllib.load(handle).get("spec", [])
for row in spec:
    if row.get("stretch") or row.get("cell") != sys.argv[2]:
        continue
    bounds = [repr(float(row[key])) if key in row else "-" for key in ("min", "max")]
    print(row["name"], row["figure"], *bounds, row.get("unit", ""))
}
    if {[catch {exec python3 -c $script $path $cell 2>@1} output]} {
        error "yield: $path could not be read: [lindex [split $output \n] end]"
    }
    set found {}
    foreach line [split $output \n] {
        # The unit is the rest of the line, so it may hold spaces.
        if {![regexp {^(\S+) (\S+) (\S+) (\S+) ?(.*)$} $line -> name figure low high unit]} {
            error "yield: unexpected line from the limits reader: '$line'"
        }
        if {![regexp {^[a-z0-9_]+\.[a-z0-9_]+$} $figure]} {
            error "yield: row $name has no BENCH.NAME figure: '$figure'"
        }
        if {$low eq "-" && $high eq "-"} {
            error "yield: row $name has neither min nor max"
        }
        lappend found [dict create name $name figure $figure \
            min [expr {$low eq "-" ? "" : $low}] max [expr {$high eq "-" ? "" : $high}] unit $unit]
    }
    if {[llength $found] == 0} {
        error "yield: $path holds no binding row for $cell"
    }
    return $found
}

# The benches that the rows' figures come from, in order
proc dashpair::yield::benches {rows} {
    set names {}
    foreach row $rows {
        set bench [lindex [split [dict get $row figure] .] 0]
        if {$bench ni $names} {
            lappend names $bench
        }
    }
    return $names
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# A bench's own models give way to the sample's header, which holds the
# corner's mismatch libraries, the seed, the temperature and the parameters.
# Every bench places the VBP diode ahead of the DUT, so each deck draws the
# same devices in the same order and sees the same sample. PARAMS replaces
# the value of each named .param line, which must be in the bench.
proc dashpair::yield::deck {bench header netlist {params {}}} {
    set lines [split [string trimright $bench] \n]
    set kept [list "[lindex $lines 0] at one mismatch sample" \
        ".include [file normalize $header]" ".include [file normalize $netlist]"]
    set placed {}
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [string trim $line] 0]]
        if {$word in {.lib .end}} continue
        if {$word eq ".param" && [regexp {^\.param\s+(\w+)\s*=} [string trim $line] -> name]
                && [dict exists $params $name]} {
            set line ".param $name=[dict get $params $name]"
            lappend placed $name
        }
        lappend kept $line
    }
    dict for {name value} $params {
        if {$name ni $placed} {
            error "yield: the bench has no .param $name to set"
        }
    }
    lappend kept .end
    return [join $kept \n]
}

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------
# FIGURES maps BENCH.NAME to a number. Returns the rows that fail, each as
# {name value}, in the order of ROWS; a figure that is missing is an error.
proc dashpair::yield::failures {rows figures} {
    set failed {}
    foreach row $rows {
        set figure [dict get $row figure]
        if {![dict exists $figures $figure]} {
            error "yield: figure $figure of row [dict get $row name] was not measured"
        }
        set value [dict get $figures $figure]
        set low [dict get $row min]
        set high [dict get $row max]
        if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
            lappend failed [list [dict get $row name] $value]
        }
    }
    return $failed
}

# ------------------------------------------------------------------------------
# One sample
# ------------------------------------------------------------------------------
# Runs every bench the rows need from BENCHES (a folder of netlisted decks)
# on the sample that HEADER and NETLIST describe, in FOLDER, and returns the
# figures as a dict of BENCH.NAME to value. TRIMS maps a bench to
# {FIGURE PARAM SCALE}: the bench runs after FIGURE's bench, with .param
# PARAM set to FIGURE times SCALE.
proc dashpair::yield::measure {rows benches header netlist folder {trims {}}} {
    set order {}
    dict for {bench trim} $trims {
        set source [lindex [split [lindex $trim 0] .] 0]
        if {$source ni $order} {
            lappend order $source
        }
    }
    foreach bench [benches $rows] {
        if {$bench ni $order} {
            lappend order $bench
        }
    }

    set figures {}
    foreach bench $order {
        set path [file join $benches $bench.spice]
        if {![file readable $path]} {
            error "yield: bench $path is missing"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle

        set params {}
        if {[dict exists $trims $bench]} {
            lassign [dict get $trims $bench] figure param scale
            if {![dict exists $figures $figure]} {
                error "yield: trim figure $figure of bench $bench was not measured"
            }
            dict set params $param [expr {[dict get $figures $figure] * $scale}]
        }
        set output [dashpair::sim::run [deck $text $header $netlist $params] [file join $folder $bench]]
        foreach row $rows {
            lassign [split [dict get $row figure] .] from name
            if {$from eq $bench} {
                dict set figures $from.$name [dashpair::sim::figure $output $name]
            }
        }
    }
    return $figures
}
