# ==============================================================================
# antenna.test : the kit's antenna deck run by checks/antenna.py
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file join [file dirname [file normalize [info script]]] antenna]
set folder build/tests/antenna
file delete -force $folder
file mkdir $folder
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A cell of minimum gates, one a Metal1 run length in um, and the
# generator's Metal1 to gate area ratio of each.
proc layout {cell runs} {
    global python here folder
    set output [exec $python $here/gen_layout.py $folder/$cell.gds $cell {*}$runs 2>@1]
    return [regexp -all -inline {ratio [0-9.]+} $output]
}

# The check's exit status and its output lines, from the GDS files given
proc check {paths args} {
    global python folder
    set status 0
    if {[catch {exec $python checks/antenna.py --runs $folder/runs {*}$args {*}$paths 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [split [string trim $output] \n]]
}

proc fake {mode cell} {
    global env here folder
    set env(ANTENNA_FAKE) $mode
    try {
        return [check [list $folder/$cell.gds] --deck $here/fake_deck.py]
    } finally {
        unset env(ANTENNA_FAKE)
    }
}

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------
# A gate of 0.15 um x 0.13 um has 0.0195 um2, so the deck's Metal1 ratio of
# 200 (Ant.b, no diode) is reached by 3.9 um2 of Metal1, a 19.2 um run.
test antenna-layout-1 {a 300 um Metal1 run on a minimum gate fails Ant.b from Metal1 upwards} -body {
    set ratios [layout antenna_long 300]
    lassign [check $folder/antenna_long.gds] status lines
    list $ratios $status $lines
} -result {{{ratio 3080.4}} 1 {{antenna_long: 7 violations, Ant.b_Metal1 1 (worst ratio 3080.4 at (0.00, 0.00) um), Ant.b_Metal2 1 (worst ratio 3080.4 at (0.00, 0.00) um), Ant.b_Metal3 1 (worst ratio 3080.4 at (0.00, 0.00) um), Ant.b_Metal4 1 (worst ratio 3080.4 at (0.00, 0.00) um), Ant.b_Metal5 1 (worst ratio 3080.4 at (0.00, 0.00) um), Ant.b_TopMetal1 1 (worst ratio 3080.4 at (0.00, 0.00) um), Ant.b_TopMetal2 1 (worst ratio 3080.4 at (0.00, 0.00) um), fail} {antenna: 1 cells, 0 pass, 1 fail}}}

test antenna-layout-2 {a 2 um Metal1 run on a minimum gate passes} -body {
    set ratios [layout antenna_short 2]
    lassign [check $folder/antenna_short.gds] status lines
    list $ratios $status $lines
} -result {{{ratio 24.0}} 0 {{antenna_short: 0 violations, pass} {antenna: 1 cells, 1 pass, 0 fail}}}

test antenna-layout-3 {ratios of 208.6 and 193.2 fall either side of the limit of 200} -body {
    set ratios [concat [layout antenna_over 20] [layout antenna_under 18.5]]
    lassign [check [list $folder/antenna_over.gds $folder/antenna_under.gds]] status lines
    list $ratios $status [lindex $lines 0] [lrange $lines 1 end]
} -match glob -result {{{ratio 208.6} {ratio 193.2}} 1 {antenna_over: 7 violations, Ant.b_Metal1 1 (worst ratio 208.6 at (0.00, 0.00) um),*, fail} {{antenna_under: 0 violations, pass} {antenna: 2 cells, 1 pass, 1 fail}}}

# Gates are drawn 4 um apart upwards, in the order of their runs.
test antenna-layout-4 {the worst gate is named whether it is drawn first or last} -body {
    layout antenna_rising {100 300}
    layout antenna_falling {300 100}
    lassign [check [list $folder/antenna_rising.gds $folder/antenna_falling.gds]] status lines
    list $status [lmap line [lrange $lines 0 1] {regexp -inline {^\S+ \d+ violations, Ant.b_Metal1 \d+ \([^)]*\) um\)} $line}]
} -result {1 {{{antenna_rising: 14 violations, Ant.b_Metal1 2 (worst ratio 3080.4 at (0.00, 4.00) um)}} {{antenna_falling: 14 violations, Ant.b_Metal1 2 (worst ratio 3080.4 at (0.00, 0.00) um)}}}}

# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
test antenna-input-1 {a missing GDS fails by its name, and the cells given with it are still judged} -body {
    layout antenna_beside 2
    check [list $folder/antenna_missing.gds $folder/antenna_beside.gds]
} -result [list 1 [list "antenna_missing: not judged, no GDS at $folder/antenna_missing.gds, fail" \
    {antenna_beside: 0 violations, pass} {antenna: 2 cells, 1 pass, 1 fail}]]

test antenna-input-2 {an empty and a garbled GDS fail} -body {
    write_file $folder/antenna_empty.gds ""
    write_file $folder/antenna_garbled.gds "not a stream file\n"
    check [list $folder/antenna_empty.gds $folder/antenna_garbled.gds]
} -match glob -result [list 1 [list "antenna_empty: not judged, $folder/antenna_empty.gds is empty, fail" \
    "antenna_garbled: not judged, $folder/antenna_garbled.gds is not a readable GDS (*), fail" \
    {antenna: 2 cells, 0 pass, 2 fail}]]

test antenna-input-3 {a GDS not named after its top cell, the same cell twice, and no GDS at all fail} -body {
    layout antenna_short 2
    file copy -force $folder/antenna_short.gds $folder/antenna_renamed.gds
    list [check $folder/antenna_renamed.gds] \
        [lindex [check [list $folder/antenna_short.gds $folder/antenna_short.gds]] 1 1] [check {}]
} -result [list [list 1 [list "antenna_renamed: not judged, $folder/antenna_renamed.gds holds top cells \['antenna_short'\], not antenna_renamed, fail" \
    {antenna: 1 cells, 0 pass, 1 fail}]] \
    "antenna_short: not judged, $folder/antenna_short.gds names a cell already checked, fail" {1 {{antenna: no GDS given}}}]

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# The stand-in deck runs on a short-run layout of its own.
layout antenna_fake 2

test antenna-deck-1 {a missing deck fails} -body {
    check $folder/antenna_fake.gds --deck $folder/run_drc.py
} -result [list 1 [list "antenna_fake: not judged, no antenna deck at $folder/run_drc.py, fail" {antenna: 1 cells, 0 pass, 1 fail}]]

test antenna-deck-2 {a well-formed stand-in report is judged, clean or marked} -body {
    list [fake clean antenna_fake] [lindex [fake marked antenna_fake] 1 0]
} -result {{0 {{antenna_fake: 0 violations, pass} {antenna: 1 cells, 1 pass, 0 fail}}} {antenna_fake: 1 violations, Ant.b_Metal1 1 (worst ratio 250.5 at (1.50, 2.50) um), fail}}

test antenna-deck-3 {a crashed, silent or inconsistent deck and a broken report fail} -body {
    lmap mode {crash silent garbled short stranger quiet_one loud_one unflagged bare} {
        lassign [fake $mode antenna_fake] status lines
        list $mode $status [lindex $lines 0]
    }
} -match glob -result [list \
    {crash 1 {antenna_fake: not judged, the deck exited with 2 (*planted crash), fail}} \
    {silent 1 {antenna_fake: not judged, the deck wrote 0 reports in */antenna_fake, not 1, fail}} \
    {garbled 1 {antenna_fake: not judged, the report * cannot be parsed (*), fail}} \
    {short 1 {antenna_fake: not judged, the report * lacks the rules Ant.i, fail}} \
    {stranger 1 {antenna_fake: not judged, the report * is of cell 'other', not antenna_fake, fail}} \
    {quiet_one 1 {antenna_fake: not judged, the deck exited with 1 and printed nothing, fail}} \
    {loud_one 1 {antenna_fake: not judged, the deck exited with 1 on a report of 0 violations, fail}} \
    {unflagged 1 {antenna_fake: not judged, the deck exited with 0 on a report of 1 violations, fail}} \
    {bare 1 {antenna_fake: not judged, the report * holds a marker of Ant.b_Metal1 without its m1_ratio value, fail}}]

test antenna-deck-4 {a failed run leaves no report of an earlier pass in the cell's folder} -body {
    fake clean antenna_fake
    fake silent antenna_fake
    glob -nocomplain -directory $folder/runs/antenna_fake *.lyrdb
} -result {}

cleanupTests
