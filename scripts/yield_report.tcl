# ==============================================================================
# yield_report.tcl : parametric yield report from the signoff runs
# ==============================================================================
# Usage: tclsh scripts/yield_report.tcl LIMITS CELL SAMPLES OUTPUT RUN...
# Each RUN is the folder that one `signoff sim CONFIG yield --out RUN` left,
# at one corner and supply. Every sample's command.log is read against the
# binding rows of CELL in LIMITS, as scripts/yield.tcl takes them. Nothing is
# written unless every run holds exactly SAMPLES judged samples.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require dashpair

proc stop {message} {
    puts stderr "yield_report: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    return $text
}

# Decimal only, because Tcl also takes nan, inf and hex as doubles
proc number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------
# values.csv names the corner, the supply and signoff's own sample count,
# which the sample folders must match.
proc run_summary {run} {
    set path [file join $run spec values.csv]
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    if {[llength $lines] != 2} {
        error "$path: [expr {[llength $lines] - 1}] rows, where one run of the yield bench gives one"
    }
    set line [lindex $lines 1]
    if {![regexp {^[a-z0-9_]+,"(\S+) vdd=([0-9.]+), mean of ([0-9]+) samples",([^,]*),[^,]*,(schematic|layout)$} \
            $line -> corner vdd count share netlist] || ![number $share]} {
        error "$path: unparsed line '$line'"
    }
    return [dict create corner $corner vdd $vdd count $count share $share netlist $netlist]
}

# A sample's log holds one line a measured figure, one line a failing row and
# the pass line. Returns a dict of figures (BENCH.NAME), pass and failed.
proc sample_log {path rows} {
    set names {}
    foreach row $rows {
        dict set names [string map {. _} [dict get $row figure]] [dict get $row figure]
    }
    set row_names [lmap row $rows {dict get $row name}]

    set figures {}
    set failed {}
    set pass ""
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^yield: row (\S+) fails at (\S+)$} $line -> name value]} {
            if {$name ni $row_names || ![number $value]} {
                error "$path: unparsed line '$line'"
            }
            lappend failed $name
        } elseif {[regexp {^pass = ([01])$} $line -> value]} {
            if {$pass ne ""} {
                error "$path: a second pass line '$line'"
            }
            set pass $value
        } elseif {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value] && [number $value]} {
            if {![dict exists $names $name]} {
                error "$path: figure $name is no binding row's"
            }
            set figure [dict get $names $name]
            if {[dict exists $figures $figure]} {
                error "$path: figure $name is given twice"
            }
            dict set figures $figure $value
        } else {
            error "$path: unparsed line '$line'"
        }
    }

    if {$pass eq ""} {
        error "$path: no pass line"
    }
    dict for {name figure} $names {
        if {![dict exists $figures $figure]} {
            error "$path: no figure $name"
        }
    }
    if {$pass != ([llength $failed] == 0)} {
        error "$path: pass = $pass with [llength $failed] failing rows"
    }
    return [dict create figures $figures pass $pass failed $failed]
}

# The sample's seed and temperature, from the header signoff gave its decks
proc sample_header {path} {
    set text [read_text $path]
    set found {}
    foreach {key pattern} {seed {^\.option seed=([0-9]+)\s*$} temp {^\.temp (\S+)\s*$}} {
        set matches [regexp -all -inline -line $pattern $text]
        if {[llength $matches] != 2 || ![number [lindex $matches 1]]} {
            error "$path: no single $key line"
        }
        dict set found $key [lindex $matches 1]
    }
    return $found
}

# Every sample folder of the run, numbered 1 to the count, each read.
# Returns SUMMARY with the samples and their one temperature added.
proc run_samples {run summary rows} {
    set base [file join $run spec yield]
    if {![file isdirectory $base]} {
        error "$base is missing"
    }
    set prefix "[dict get $summary corner]_vdd_[dict get $summary vdd]_sample_"
    set samples {}
    foreach folder [glob -nocomplain -directory $base -tails *] {
        if {![regexp "^[string map {. \\.} $prefix](\[0-9\]+)\$" $folder -> number]} {
            error "$base/$folder is no sample of [dict get $summary corner] at vdd=[dict get $summary vdd]"
        }
        set sample [sample_log [file join $base $folder command.log] $rows]
        set sample [dict merge $sample [sample_header [file join $base $folder header.spice]]]
        if {[dict exists $summary temp] && [dict get $sample temp] != [dict get $summary temp]} {
            error "$base/$folder is at [dict get $sample temp] C, where other samples are at [dict get $summary temp] C"
        }
        dict set summary temp [dict get $sample temp]
        dict set samples $number $sample
    }
    set count [dict get $summary count]
    if {[dict size $samples] != $count} {
        error "$base holds [dict size $samples] samples, where values.csv counts $count"
    }
    for {set number 1} {$number <= $count} {incr number} {
        if {![dict exists $samples $number]} {
            error "$base has no sample $number"
        }
    }
    return [dict merge $summary [dict create samples $samples]]
}

# ------------------------------------------------------------------------------
# Worst figure of a row
# ------------------------------------------------------------------------------
# Least for a min row, greatest for a max row, largest magnitude with both.
# A tie keeps the lower sample number.
proc worse {row value than} {
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne "" && $high ne ""} {
        return [expr {abs($value) > abs($than)}]
    } elseif {$low ne ""} {
        return [expr {$value < $than}]
    }
    return [expr {$value > $than}]
}

proc worst {row samples} {
    set found ""
    foreach number [lsort -integer [dict keys $samples]] {
        set value [dict get $samples $number figures [dict get $row figure]]
        if {$found eq "" || [worse $row $value [lindex $found 0]]} {
            set found [list $value $number]
        }
    }
    return $found
}

proc holds {row value} {
    set low [dict get $row min]
    set high [dict get $row max]
    expr {($low eq "" || $value >= $low) && ($high eq "" || $value <= $high)}
}

proc limit {row} {
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne "" && $high ne ""} {
        return "[format %g $low] to [format %g $high]"
    } elseif {$low ne ""} {
        return "at least [format %g $low]"
    }
    return "at most [format %g $high]"
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
if {[llength $argv] < 5} {
    stop "usage: tclsh scripts/yield_report.tcl LIMITS CELL SAMPLES OUTPUT RUN..."
}
set runs [lassign $argv limits cell expected output]
if {![string is integer -strict $expected] || $expected < 1} {
    stop "the sample count '$expected' is no positive integer"
}

if {[catch {
    set rows [dashpair::yield::rows $limits $cell]

    # The largest magnitude is the worst only where the bounds are mirrored.
    foreach row $rows {
        set low [dict get $row min]
        set high [dict get $row max]
        if {$low ne "" && $high ne "" && $low != -$high} {
            error "row [dict get $row name] has bounds $low and $high, not mirrored about zero"
        }
    }

    set results {}
    foreach run $runs {
        set summary [run_summary $run]
        if {[dict get $summary count] != $expected} {
            error "$run holds [dict get $summary count] samples, where $expected were asked for"
        }
        set summary [run_samples $run $summary $rows]
        set samples [dict get $summary samples]
        set passed 0
        dict for {number sample} $samples {
            incr passed [dict get $sample pass]
        }
        if {abs([dict get $summary share] - double($passed) / $expected) > 1e-6} {
            error "$run: [dict get $summary share] in values.csv, where $passed of $expected samples pass"
        }
        lappend results [dict merge $summary [dict create run $run passed $passed]]
    }
} message]} {
    stop $message
}

set commit [dashpair::report::commit]

set lines [list "# $cell parametric yield" "" \
    "This file is generated by `make yield` (`scripts/yield_report.tcl`) from the `signoff sim` runs\
     of the yield bench, at commit $commit; do not edit it." ""]

set views [lsort -unique [lmap result $results {dict get $result netlist}]]
if {[llength $views] != 1} {
    stop "the runs mix the netlists [join $views { and }]"
}
set netlist [dict get {schematic "The sized schematic" layout "The extracted netlist of the layout"} $views]

lappend lines "## 1 Yield" "" \
    "$netlist of $cell was run at $expected mismatch samples a supply, each sample at its own\
     fixed seed. Every sample runs `scripts/yield.tcl`, which measures the offset, ac and dc testbenches\
     and holds the sample to every binding row of $cell in the specification, so a sample passes when it\
     meets every row. A row's limit is applied to each sample alone, as the yield bench applies it, also\
     where the specification judges the row by a statistic over the samples. The counts are given in the\
     table below." "" \
    "| corner | temperature (°C) | VDD (V) | samples | pass | yield |" "| --- | --- | --- | --- | --- | --- |"
foreach result $results {
    lappend lines [format "| %s | %s | %s | %d | %d | %.1f %% |" [dict get $result corner] \
        [dict get $result temp] [dict get $result vdd] $expected [dict get $result passed] \
        [expr {100.0 * [dict get $result passed] / $expected}]]
}
lappend lines "" \
    "The worst figure of a row over the samples is the least for a row with a minimum, the greatest for\
     a row with a maximum and the one of largest magnitude for a row with both. A tie goes to the lower\
     sample number, and the seed is the one in that sample's header." ""

set section 2
foreach result $results {
    set vdd [dict get $result vdd]
    lappend lines "## $section Worst figures at $vdd V" "" \
        "The table below gives the worst figure of each binding row over the $expected samples at\
         [dict get $result corner], [dict get $result temp] °C and $vdd V, with the sample it came from." "" \
        "| row | figure | unit | limit | worst | worst of | sample | seed | holds |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach row $rows {
        lassign [worst $row [dict get $result samples]] value number
        set kind [expr {[dict get $row min] eq "" ? "greatest" : [dict get $row max] eq "" ? "least" : "largest magnitude"}]
        lappend lines [format "| %s | `%s` | %s | %s | %s | %s | %d | %d | %s |" [dict get $row name] \
            [dict get $row figure] [dict get $row unit] [limit $row] [format %.5g $value] $kind $number \
            [dict get $result samples $number seed] [expr {[holds $row $value] ? "yes" : "no"}]]
    }
    lappend lines ""
    incr section
}

# The report replaces the old one only once it is whole.
set partial $output.partial
set handle [open $partial w]
puts -nonewline $handle [join $lines \n]
close $handle
file rename -force $partial $output
puts "yield_report: wrote $output"
