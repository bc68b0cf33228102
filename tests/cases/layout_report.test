# ==============================================================================
# layout_report.test : drawing record, band stack and layout budgets
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set folder [file normalize build/tests/layout_report]
file delete -force $folder
file mkdir $folder

proc write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Two groups of one band and one group below, in an outline of
# 100 um x 200 um; sizes in nm as the drawing writes them.
proc record {args} {
    set record [dict create \
        outline {0 0 100000 200000} axis 50000 \
        bands {{groups {g1 g2} top 190000 bottom 170000} {groups g3 top 160000 bottom 150000}} \
        instances [list \
            {name g1 cell g1 x 0 y 0 primitive pair params {rows 2} box {10000 175000 40000 190000}} \
            {name g2 cell g2 x 0 y 0 primitive rpair params {} box {50000 170000 70000 190000}} \
            {name g3 cell g3 x 0 y 0 primitive cpair params {rows 1} box {0 150000 100000 160000}}] \
        lanes {{a 1000 0 10000} {b 99000 0 10000}} twins {{a b}} ports {A B}]
    return [dict merge $record $args]
}

proc write_record {path record} {
    set lines [list "# test record"]
    dict for {key value} $record {
        lappend lines [list $key $value]
    }
    write_file $path [join $lines \n]
}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
test layout-read-1 {a record is read back key by key} -body {
    write_record $folder/good.tcl [record]
    set read [dashpair::layout::read $folder/good.tcl]
    list [dict get $read axis] [llength [dict get $read instances]]
} -result {50000 3}

test layout-read-2 {a missing record fails} -body {
    dashpair::layout::read $folder/none.tcl
} -returnCodes error -match glob -result {layout: no drawing record at *none.tcl}

test layout-read-3 {a line that is no key and value fails with its number} -body {
    write_file $folder/garbled.tcl "# test record\noutline {0 0 1 1}\naxis 1 2 3"
    dashpair::layout::read $folder/garbled.tcl
} -returnCodes error -match glob -result {*garbled.tcl line 3 is not a key and a value}

test layout-read-4 {an unknown key and a missing key fail} -body {
    write_record $folder/unknown.tcl [dict merge [record] {colour red}]
    set first [catch {dashpair::layout::read $folder/unknown.tcl} one]
    write_record $folder/short.tcl [dict remove [record] lanes]
    set second [catch {dashpair::layout::read $folder/short.tcl} two]
    list $first [string match {*unknown key 'colour'} $one] $second [string match {*holds no lanes} $two]
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Worked out from the boxes: footprints 30 x 15 = 450, 20 x 20 = 400 and 100 x 10 = 1000 um2,
# 1850 um2 in all, over 100 x 200 = 20000 um2, 9.25 %.
test layout-summary-1 {footprints, their sum, the outline and the utilisation agree with the figures worked out from the boxes} -body {
    set summary [dashpair::layout::summary [record]]
    list [dict get $summary groups g1 footprint] [dict get $summary groups g1 rows] [dict get $summary groups g2 rows] \
        [dict get $summary footprint_um2] [dict get $summary area_um2] [dict get $summary width_um] \
        [format %.2f [dict get $summary utilisation]]
} -result {450.0 2 1 1850.0 20000.0 100.0 9.25}

test layout-summary-2 {a band's height is its tallest group's, whichever comes first} -body {
    set forward [lindex [dict get [dashpair::layout::summary [record]] bands] 0]
    set bands {{groups {g2 g1} top 190000 bottom 170000} {groups g3 top 160000 bottom 150000}}
    set backward [lindex [dict get [dashpair::layout::summary [record bands $bands]] bands] 0]
    list [dict get $forward height] [dict get $backward height]
} -result {20.0 20.0}

test layout-summary-3 {a band naming no instance and an empty outline fail} -body {
    set bands {{groups {g1 g9} top 190000 bottom 170000}}
    set first [catch {dashpair::layout::summary [record bands $bands]} one]
    set second [catch {dashpair::layout::summary [record outline {0 0 0 200000}]} two]
    list $first $one $second $two
} -result {1 {layout: band group g9 is no instance of the record} 1 {layout: the outline is empty}}

# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------
proc state {summary name} {
    foreach line [dashpair::layout::judge $summary] {
        if {[lindex $line 0] eq $name} {
            return [lindex $line 3]
        }
    }
    error "no line $name"
}

test layout-judge-1 {the outline holds at 20,000 um2 and is unmet just past it} -body {
    set at [dashpair::layout::summary [record]]
    set past [dashpair::layout::summary [record outline {0 0 100000 200010}]]
    list [state $at area_um2] [state $past area_um2]
} -result {holds unmet}

test layout-judge-2 {the width holds at 100 um and is unmet just past it} -body {
    set at [dashpair::layout::summary [record]]
    set past [dashpair::layout::summary [record outline {0 0 100010 100000}]]
    list [state $at width_um] [state $past width_um]
} -result {holds unmet}

test layout-judge-3 {utilisation holds at 55 % and is unmet just under it} -body {
    # 11,000 um2 of footprints: g3 grown to 100 x 101.5 um
    set instances [dict get [record] instances]
    lset instances 2 [dict replace [lindex $instances 2] box {0 0 100000 101500}]
    set at [dashpair::layout::summary [record instances $instances]]
    lset instances 2 [dict replace [lindex $instances 2] box {0 0 100000 101490}]
    set under [dashpair::layout::summary [record instances $instances]]
    list [format %.3f [dict get $at utilisation]] [state $at utilisation] [state $under utilisation]
} -result {55.000 holds unmet}

test layout-judge-4 {the footprint line holds at 12,000 um2 and is unmet just past it} -body {
    set instances [dict get [record] instances]
    lset instances 2 [dict replace [lindex $instances 2] box {0 0 100000 111500}]
    set at [dashpair::layout::summary [record instances $instances]]
    lset instances 2 [dict replace [lindex $instances 2] box {0 0 100000 111510}]
    set past [dashpair::layout::summary [record instances $instances]]
    list [state $at footprint_um2] [state $past footprint_um2]
} -result {holds unmet}

# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------
test layout-script-1 {the report script writes its tables, and fails on a missing record leaving no report} -body {
    write_record $folder/good.tcl [record]
    exec tclsh scripts/layout_report.tcl $folder/good.tcl $folder/report.md
    set handle [open $folder/report.md]
    set text [read $handle]
    close $handle
    set failed [catch {exec tclsh scripts/layout_report.tcl $folder/none.tcl $folder/missing.md} message]
    list [regexp {\| outline \(µm²\) \| ≤ 20000 \| 20000.0 \| holds \|} $text] \
        [regexp {\| total \|  \|  \|  \|  \| 1850 \|} $text] $failed [file exists $folder/missing.md]
} -result {1 1 1 0}

cleanupTests
