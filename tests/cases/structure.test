# ==============================================================================
# structure.test : the own check of rings, rows and dummies
# ==============================================================================
package require tcltest 2.5
package require dashpair
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set folder build/tests/structure
file mkdir $folder
set pairs {pair_ref pair_min pair_max pair_rows4 pair_rows6}

proc write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# The check's status and its failure lines, from the GDS files given.
proc check {cells paths} {
    set failed [catch {exec klayout -zz -r checks/structure.py -rd cells=$cells -rd gds=[join $paths] 2>@1} output]
    set lines [lmap line [split $output \n] {expr {[regexp {^\S+: .* um: } $line] || [regexp {^\S+: (gds|cells): } $line] ? $line : [continue]}}]
    return [list $failed $lines]
}

# The rules that failed, a cell and a rule a line.
proc rules {lines} {
    return [lsort -unique [lmap line $lines {lindex [regexp -inline {^(\S+: [a-z ]+?) (at|\S+:)} $line] 1}]]
}

# The pairs drawn by a copy of the drawing code with a deliberate-test-bug
# patch applied.
proc drawn_with {patch {names {}}} {
    global env folder pairs
    if {![llength $names]} {
        set names $pairs
    }
    set copy [file normalize $folder/[file rootname [file tail $patch]]]
    file delete -force $copy
    file mkdir $copy
    foreach part {tcl scripts cells} {
        file copy $part $copy/$part
    }
    exec patch -p1 -s -d $copy -i [file normalize $patch]
    # the copy's own package, not one on the caller's library path
    set magic [list env -u TCLLIBPATH PDK=ihp-sg13g2 DASHPAIR_CELLS=$copy/cells/prims.tcl \
        DASHPAIR_NAMES=$names DASHPAIR_BUILD=$copy/build \
        magic -dnull -noconsole -rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc]
    set failed [catch {exec {*}$magic $copy/scripts/layout.tcl} output]
    set paths [lmap cell $names {string cat $copy/build/gds/ $cell .gds}]
    foreach path $paths {
        if {$failed || ![file exists $path]} {
            error "the patched drawing code did not draw $path: [lrange [split $output \n] end-5 end]"
        }
    }
    return $paths
}

exec tclsh checks/cells_json.tcl cells/prims.tcl $folder/cells.json
set cells $folder/cells.json

# ------------------------------------------------------------------------------
# Clean cells
# ------------------------------------------------------------------------------
# build/gds also holds the amplifier, which structure_block.test judges.
test structure-clean-1 {every primitive as drawn passes} -body {
    set paths [lmap name [lsort [dict keys [dashpair::cells::load cells/prims.tcl]]] {string cat build/gds/ $name .gds}]
    list [llength $paths] [check $cells $paths]
} -result {23 {0 {}}}

# ------------------------------------------------------------------------------
# Planted layouts
# ------------------------------------------------------------------------------
test structure-fault-1 {a pair drawn without its ring fails} -body {
    rules [lindex [check $cells [drawn_with tests/faults/guard_ring_deleted.patch]] 1]
} -result {{pair_max: guard ring} {pair_min: guard ring} {pair_ref: guard ring} {pair_rows4: guard ring} {pair_rows6: guard ring}}

test structure-fault-2 {a 1 um gap in one side of the ring fails as an open ring} -body {
    set lines [lindex [check $cells [drawn_with $here/structure/ring_gap.patch]] 1]
    list [rules $lines] [llength [lsearch -all $lines "*ring round the devices is open"]]
} -result {{{pair_max: guard ring} {pair_min: guard ring} {pair_ref: guard ring} {pair_rows4: guard ring} {pair_rows6: guard ring}} 5}

test structure-fault-3 {one dummy finger left out at the left end of pair_ref fails there, and the others pass} -body {
    set lines [lindex [check $cells [drawn_with tests/faults/dummy_finger_deleted.patch]] 1]
    list [rules $lines] [llength [lsearch -all $lines "*row 1 left end holds 1 dummy fingers, 2 declared"]]
} -result {{{pair_ref: dummy fingers} {pair_ref: fingers}} 1}

# The last row of pair_rows6 ends in a spare unit, whose two tied fingers
# still end the row once its one dummy is gone, so that row fails on its
# finger count alone.
test structure-fault-4 {one dummy finger left out at the right end fails in every row that it leaves untied} -body {
    set lines [lindex [check $cells [drawn_with $here/structure/dummy_right.patch]] 1]
    list [rules $lines] [llength [lsearch -all $lines "*right end holds*"]] \
        [lmap name {pair_rows4 pair_rows6} {llength [lsearch -all $lines "$name: *right end holds*"]}] \
        [llength [lsearch -all $lines "pair_rows6: *row 6 right end*"]] \
        [llength [lsearch -all $lines "pair_rows6: *row 6 holds 7 gate fingers, 8 drawn"]]
} -result {{{pair_max: dummy fingers} {pair_max: fingers} {pair_min: dummy fingers} {pair_min: fingers} {pair_ref: dummy fingers} {pair_ref: fingers} {pair_rows4: dummy fingers} {pair_rows4: fingers} {pair_rows6: dummy fingers} {pair_rows6: fingers}} 13 {4 5} 0 1}

test structure-fault-5 {an nmos pair drawn with an N+ ring fails, and the pmos pairs keep passing} -body {
    set lines [lindex [check $cells [drawn_with $here/structure/n_ring.patch]] 1]
    list [rules $lines] [llength [lsearch -all $lines "*the ring is N+, the devices need P+"]]
} -result {{{pair_max: guard ring} {pair_min: guard ring} {pair_rows6: guard ring}} 3}

test structure-fault-6 {the third row of pair_rows4 without its left end dummy fails there, and the other pairs pass} -body {
    lassign [check $cells [drawn_with $here/structure/rows4_dummy.patch]] failed lines
    list $failed [rules $lines] [llength $lines] \
        [llength [lsearch -all $lines "pair_rows4: dummy fingers at * um: row 3 left end holds 1 dummy fingers, 2 declared"]] \
        [llength [lsearch -all $lines "pair_rows4: fingers at * um: row 3 holds 7 gate fingers, 8 drawn"]]
} -result {1 {{pair_rows4: dummy fingers} {pair_rows4: fingers}} 2 1 1}

# rquad_ref's counts 3:2:2:3 hold two odd ones, which leave the centre to a
# dummy segment; rquad_min's 2:2:4:2 need none.
test structure-fault-7 {a quad without its centre dummy fails its count, and a quad that needs none passes} -body {
    lassign [check $cells [drawn_with $here/structure/quad_centre.patch {rquad_ref rquad_min}]] failed lines
    list $failed $lines [lindex [check $cells {build/gds/rquad_ref.gds build/gds/rquad_min.gds}] 0]
} -match glob -result {1 {{rquad_ref: units at * um: 12 rppd segments, 13 drawn}} 0}

# mirror3_deg's units stand on islands of their own, which the check takes
# as one row by their band of y. Without the left dummies the end bar ties
# the first unit's two fingers instead, which leaves 14 of its 16 fingers
# active; mirror3_ref, on one source, is drawn as before.
test structure-fault-8 {a mirror on separate sources without its left end dummies fails, and a common-source mirror passes} -body {
    lassign [check $cells [drawn_with $here/structure/island_dummy.patch {mirror3_deg mirror3_ref}]] failed lines
    list $failed $lines
} -match glob -result {1 {{mirror3_deg: fingers at * um: 14 active gate fingers, 16 drawn}}}

# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
test structure-input-1 {a missing GDS, a garbled GDS and a cell the cell file does not hold fail} -body {
    file copy -force build/gds/pair_ref.gds $folder/nocell.gds
    write_file $folder/pair_min.gds "not a stream file"
    lassign [check $cells [list $folder/pair_max.gds $folder/pair_min.gds $folder/nocell.gds]] failed lines
    list $failed [llength $lines] [llength [lsearch -all $lines "pair_max: gds: no GDS at *"]] \
        [llength [lsearch -all $lines "pair_min: gds: * is not a readable GDS *"]] \
        [llength [lsearch -all $lines "nocell: cells: no parameters for nocell in the cell file"]]
} -result {1 3 1 1 1}

test structure-input-2 {a shape on a layer the library does not draw fails} -body {
    exec klayout -zz -r $here/gds_probe.py -rd mode=stray -rd gds=build/gds/pair_ref.gds -rd out=$folder/pair_ref.gds
    lindex [check $cells [list $folder/pair_ref.gds]] 1
} -match glob -result {{pair_ref: unclassified at (*) um: shapes on layer 99/0}}

test structure-input-3 {a missing or garbled cell file, and no GDS at all, fail} -body {
    write_file $folder/garbled.json [string cat "\x7b" {"pair_ref": }]
    list [lindex [check $folder/missing.json build/gds/pair_ref.gds] 0] \
        [lindex [check $folder/garbled.json build/gds/pair_ref.gds] 0] [lindex [check $cells {}] 0]
} -result {1 1 1}

test structure-input-4 {parameters the check cannot read fail} -body {
    write_file $folder/short.json {{"pair_ref": {"primitive": "pair", "params": {"type": "pmos", "rows": "1"}}}}
    lindex [check $folder/short.json build/gds/pair_ref.gds] 1
} -result {{pair_ref: cells: the cell cannot be judged (KeyError: 'fingers')}}

cleanupTests
