# ==============================================================================
# area_table.test : area per kOhm and per pF of the passive pairs
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set folder build/tests/area_table
file mkdir $folder

proc write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

proc area_table {cells report} {
    return [exec tclsh scripts/area_table.tcl $cells $report $::folder/table.md 2>@1]
}

set cells [write_file $folder/cells.tcl [join {
    "cell rpair_min rpair {w 0.5 l 0.5 segments {2 2} parallel {1 2}}"
    "cell cpair_min cpair {unit 2 units 2 rows 2}"
    "cell rtriple_min rpair {w 0.5 l 0.5 segments {2 2 2} parallel {1 1 2}}"} \n]]
set report [write_file $folder/report.json {{"figures": {"rpair_min.area_um2": 100.0, "cpair_min.area_um2": 500, "rtriple_min.area_um2": 200.0}}}]

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# A holds two segments in series and B two in parallel, so A reads four times
# B; each segment is 260 Ohm/sq over 0.506 um plus 70 Ohm at each end.
test area-table-1 {each side's value and the area over both, with A and B apart} -body {
    set rows [split [area_table $cells $report] \n]
    regexp {^\| `rpair_min` \| (\S+) kΩ \| (\S+) kΩ \|  \| 100.0 \| (\S+) } [lindex $rows 0] -> a b per
    set segment [expr {(260.0 * 0.5 / 0.506 + 2 * 70.0) / 1000}]
    list [expr {abs($a / (2 * $segment) - 1) < 0.05}] [expr {abs($b / ($segment / 2) - 1) < 0.05}] \
        [expr {abs($per - 100.0 / ($a + $b)) < 0.01}]
} -result {1 1 1}

# Two units of 2 um x 2 um a side at about 1.5 fF/um2 with a perimeter term.
test area-table-2 {the capacitor pair reads equal halves near the hand figure} -body {
    set rows [split [area_table $cells $report] \n]
    regexp {^\| `cpair_min` \| (\S+) pF \| (\S+) pF \|  \| 500.0 \| (\S+) } [lindex $rows 1] -> a b per
    set hand [expr {2 * (4 * 1.5e-3)}]
    list [expr {abs($a / $hand - 1) < 0.15}] [expr {$a == $b}] [expr {abs($per - 500.0 / ($a + $b)) < 1}]
} -result {1 1 1}

# A and B hold two segments in series and C two in parallel, a quarter of A.
test area-table-3 {a triple gives each of its three values and the area over all three} -body {
    set rows [split [area_table $cells $report] \n]
    regexp {^\| `rtriple_min` \| (\S+) kΩ \| (\S+) kΩ \| (\S+) kΩ \| 200.0 \| (\S+) } [lindex $rows 2] -> a b c per
    set segment [expr {(260.0 * 0.5 / 0.506 + 2 * 70.0) / 1000}]
    list [expr {abs($a / (2 * $segment) - 1) < 0.05}] [expr {abs($b / $a - 1) < 0.01}] \
        [expr {abs($c / ($a / 4) - 1) < 0.01}] [expr {abs($per - 200.0 / ($a + $b + $c)) < 0.01}]
} -result {1 1 1 1}

test area-table-4 {a missing report, a missing area figure and a file without pairs fail} -body {
    set partial [write_file $folder/partial.json {{"figures": {"rpair_min.area_um2": 100.0}}}]
    set none [write_file $folder/none.tcl "cell pair_x pair {type nmos w 1 l 1 fingers 4}"]
    list [catch {area_table $cells $folder/missing.json}] [catch {area_table $cells $partial}] \
        [catch {area_table $none $report}]
} -result {1 1 1}

cleanupTests
