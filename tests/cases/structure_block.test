# ==============================================================================
# structure_block.test : the structure check on the drawn amplifier
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set folder build/tests/structure_block
file delete -force $folder
file mkdir $folder

# The check's status and failure lines on a block GDS and its record.
proc block_check {gds record} {
    set failed [catch {exec klayout -zz -r checks/structure.py -rd block=$gds -rd record=$record 2>@1} output]
    set lines [lmap line [split $output \n] {
        expr {[regexp {^\S+: .* um: } $line] || [regexp {^\S+: (gds|cells|record): } $line] ? $line : [continue]}
    }]
    return [list $failed $lines]
}

# The rules of the given lines, a cell and a rule a line.
proc block_rules {lines} {
    return [lsort -unique [lmap line $lines {lindex [regexp -inline {^(\S+: [a-z ]+?)(?: at |: )} $line] 1}]]
}

# The lines a variant adds to those of the block as drawn, so that each
# fault is judged on its own.
proc block_added {result} {
    global clean
    lassign $result failed lines
    return [list $failed [lmap line $lines {expr {$line in $clean ? [continue] : $line}}]]
}

# A faulty copy of the drawn block, as made below.
proc block_variant {name} {
    global folder
    return $folder/$name/fdamp.gds
}

# The drawing record as a dict, a key and its value a line.
proc block_record_read {} {
    set handle [open build/layout/fdamp.tcl]
    set text [read $handle]
    close $handle
    set record [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(#|$)} $line]} {
            dict set record {*}$line
        }
    }
    return $record
}

proc block_record_text {record} {
    set lines [list "# fdamp : drawing record changed by structure_block.test"]
    dict for {key value} $record {
        lappend lines [list $key $value]
    }
    return [string cat [join $lines \n] \n]
}

# A changed record, written and converted as make check-structure does.
proc block_record {name record} {
    global folder
    file mkdir $folder/$name
    write_text $folder/$name/fdamp.tcl [block_record_text $record]
    exec tclsh checks/cells_json.tcl -block $folder/$name/fdamp.tcl $folder/$name/fdamp.json
    return $folder/$name/fdamp.json
}

proc shift_instance {record name dx} {
    dict set record instances [lmap instance [dict get $record instances] {
        if {[dict get $instance name] eq $name} {
            dict incr instance x $dx
        }
        set instance
    }]
    return $record
}

proc shift_lane {record net dx} {
    dict set record lanes [lmap lane [dict get $record lanes] {
        if {[lindex $lane 0] eq $net} {
            lset lane 1 [expr {[lindex $lane 1] + $dx}]
        }
        set lane
    }]
    return $record
}

proc um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

exec tclsh checks/cells_json.tcl -block build/layout/fdamp.tcl $folder/fdamp.json
set record $folder/fdamp.json
set clean [lindex [block_check build/gds/fdamp.gds $record] 1]
set drawn [block_record_read]
set axis [dict get $drawn axis]
lassign [lsearch -inline -index 0 [dict get $drawn lanes] s2b] - s2b_x s2b_y1 s2b_y2
lassign [lsearch -inline -index 0 [dict get $drawn lanes] d7] - d7_x d7_y1 d7_y2

# Faulty copies of the drawn block, made in one KLayout run
set variants [list \
    drop        drop   cell=fdamp_m6 \
    twice       twice  cell=fdamp_rc \
    mirror      mirror cell=fdamp_m3 \
    moved       move   {cell=fdamp_m1 dx=1000} \
    axis5       move   {cell=fdamp_m3 dx=5} \
    axis-5      move   {cell=fdamp_m3 dx=-5} \
    axis6       move   {cell=fdamp_m3 dx=6} \
    axis-6      move   {cell=fdamp_m3 dx=-6} \
    side_rd     move   {cell=fdamp_rd dx=1000} \
    side_m5m8   move   {cell=fdamp_m5m8 dx=1000} \
    lane        lane   "x=$s2b_x y1=$s2b_y1 y2=$s2b_y2 dx=600" \
    ring        ring   cell=fdamp_m3 \
    ring_parent ring   {cell=fdamp_m3 parent=1} \
]
exec klayout -zz -r $here/block_gds.py -rd gds=build/gds/fdamp.gds -rd out=$folder \
    -rd variants=[join [lmap {name mode options} $variants {concat $name $mode $options}] {; }]

# ------------------------------------------------------------------------------
# Clean block
# ------------------------------------------------------------------------------
test structure-block-clean-1 {the block as drawn passes} -body {
    block_check build/gds/fdamp.gds $record
} -result {0 {}}

# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------
# The deleted instance leaves its cell as a second top cell.
test structure-block-instance-1 {an instance deleted from the top cell fails} -body {
    lassign [block_added [block_check [block_variant drop] $record]] failed lines
    list $failed [block_rules $lines] \
        [llength [lsearch -all $lines "fdamp_m6: instance at * um: 0 instances of fdamp_m6 in fdamp, not one"]]
} -result {1 {{fdamp: gds} {fdamp_m6: instance}} 1}

test structure-block-instance-2 {an instance placed twice fails} -body {
    lassign [block_added [block_check [block_variant twice] $record]] failed lines
    list $failed $lines
} -match glob -result {1 {{fdamp_rc: instance at * um: 2 instances of fdamp_rc in fdamp, not one}}}

test structure-block-instance-3 {an instance the record does not hold fails} -body {
    set changed $drawn
    dict set changed instances [lmap instance [dict get $drawn instances] {
        expr {[dict get $instance name] eq "fdamp_rc" ? [continue] : $instance}
    }]
    lassign [block_added [block_check build/gds/fdamp.gds [block_record unrecorded $changed]]] failed lines
    list $failed $lines
} -match glob -result {1 {{fdamp: instance at * um: fdamp_rc is placed but not in the record}}}

test structure-block-instance-4 {a mirrored instance fails} -body {
    lassign [block_added [block_check [block_variant mirror] $record]] failed lines
    list $failed $lines
} -match glob -result {1 {{fdamp_m3: placement at * um: placed mirrored (m90 *1), not unrotated and unmirrored}}}

# ------------------------------------------------------------------------------
# Axis
# ------------------------------------------------------------------------------
test structure-block-axis-1 {a group moved 1 um off the axis fails its place and the axis} -body {
    lassign [block_added [block_check [block_variant moved] $record]] failed lines
    list $failed [block_rules $lines] \
        [llength [lsearch -all $lines "fdamp_m1: placement at * um: placed at ([um [expr {$axis + 1000}]], *) um, recorded at ([um $axis], *) um"]] \
        [llength [lsearch -all $lines "fdamp_m1: axis at * um: bbox centre at x [um [expr {$axis + 1000}]] um lies 1.000 um off the axis at x [um $axis] um"]]
} -result {1 {{fdamp_m1: axis} {fdamp_m1: placement}} 1 1}

# Drawing and record moved together, so that only the axis is judged.
test structure-block-axis-2 {a group 5 nm off the axis passes, and 6 nm either way fails} -body {
    lmap dx {5 -5 6 -6} {
        set gds [block_variant axis$dx]
        block_rules [lindex [block_added [block_check $gds [block_record axis$dx [shift_instance $drawn fdamp_m3 $dx]]]] 1]
    }
} -result {{} {} {{fdamp_m3: axis}} {{fdamp_m3: axis}}}

test structure-block-axis-3 {fdamp_rd and fdamp_m5m8 are not held to the axis} -body {
    lmap name {rd m5m8} {
        set gds [block_variant side_$name]
        lindex [block_added [block_check $gds [block_record side_$name [shift_instance $drawn fdamp_$name 1000]]]] 1
    }
} -result {{} {}}

# ------------------------------------------------------------------------------
# Lanes
# ------------------------------------------------------------------------------
# Drawing and record moved together leave only the twin rule to fail.
test structure-block-lanes-1 {a B lane moved 0.6 um off the image of its A lane fails} -body {
    lassign [block_added [block_check [block_variant lane] [block_record lane [shift_lane $drawn s2b 600]]]] failed lines
    list $failed [block_rules $lines] \
        [llength [lsearch -all $lines "fdamp: twins at * um: the s2b lane at x [um [expr {$s2b_x + 600}]] um from y [um $s2b_y1] to [um $s2b_y2] um has no s2a lane at x [um [expr {2 * $axis - $s2b_x - 600}]] um *"]]
} -result {1 {{fdamp: twins}} 1}

test structure-block-lanes-2 {a recorded lane that is not drawn on Metal3 fails} -body {
    lassign [block_added [block_check [block_variant lane] $record]] failed lines
    list $failed [llength $lines] \
        [llength [lsearch -all $lines "fdamp: lanes at * um: the s2b lane at x [um $s2b_x] um is not drawn on Metal3 from y [um $s2b_y1] to [um $s2b_y2] um"]]
} -result {1 1 1}

test structure-block-lanes-3 {a lane recorded 10 nm past its drawn end fails} -body {
    set changed $drawn
    dict set changed lanes [lmap lane [dict get $drawn lanes] {
        expr {[lindex $lane 0] eq "d7" ? [lreplace $lane 3 3 [expr {[lindex $lane 3] + 10}]] : $lane}
    }]
    lassign [block_added [block_check build/gds/fdamp.gds [block_record lane_end $changed]]] failed lines
    list $failed [llength $lines] \
        [llength [lsearch -all $lines "fdamp: lanes at * um: the d7 lane at x [um $d7_x] um is not drawn on Metal3 from y [um $d7_y1] to [um [expr {$d7_y2 + 10}]] um"]]
} -result {1 1 1}

test structure-block-lanes-4 {a twin net without lanes fails} -body {
    set changed $drawn
    dict set changed twins {{d7 d8}}
    lassign [block_check build/gds/fdamp.gds [block_record twin_missing $changed]] failed lines
    list $failed [llength $lines] [llength [lsearch -all $lines "fdamp: twins at * um: d8, the twin of d7, has no lane"]] \
        [llength [lsearch -all $lines "fdamp: twins at * um: the d7 lane at x [um $d7_x] um from y [um $d7_y1] to [um $d7_y2] um has no d8 lane at x [um [expr {2 * $axis - $d7_x}]] um over the same heights"]]
} -result {1 2 1 1}

# ------------------------------------------------------------------------------
# Group cells
# ------------------------------------------------------------------------------
test structure-block-cell-1 {fdamp_m3 without its own ring fails while its neighbours keep theirs} -body {
    lassign [block_added [block_check [block_variant ring] $record]] failed lines
    list $failed $lines
} -match glob -result {1 {{fdamp_m3: guard ring at * um: no P+ ring encloses the devices}}}

# The same ring drawn in the top cell over fdamp_m3 does not count for it.
test structure-block-cell-2 {a ring drawn in the top cell instead of the group's own cell fails} -body {
    lassign [block_added [block_check [block_variant ring_parent] $record]] failed lines
    list $failed $lines
} -match glob -result {1 {{fdamp_m3: guard ring at * um: no P+ ring encloses the devices}}}

test structure-block-cell-3 {the planted fault draws fdamp_m3 without its ring, and the other groups pass} -body {
    set copy [file normalize $folder/planted]
    foreach part {tcl scripts} {
        file copy $part $copy/$part
    }
    file mkdir $copy/build/layout
    exec patch -p1 -s -d $copy -i [file normalize tests/faults/guard_ring_deleted_block.patch]
    # the copy's own package, not one on the caller's library path
    exec env -u TCLLIBPATH PDK=ihp-sg13g2 DASHPAIR_SIZES=build/sizes/fdamp.tcl DASHPAIR_BUILD=$copy/build \
        magic -dnull -noconsole -rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
        $copy/scripts/block.tcl
    exec klayout -zz -r scripts/extblock.py -rd gds=$copy/build/gds/fdamp.gds
    exec tclsh checks/cells_json.tcl -block $copy/build/layout/fdamp.tcl $copy/fdamp.json
    lassign [block_added [block_check $copy/build/gds/fdamp.gds $copy/fdamp.json]] failed lines
    list $failed $lines
} -setup {
    file mkdir $folder/planted
} -match glob -result {1 {{fdamp_m3: guard ring at * um: no P+ ring encloses the devices}}}

# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
test structure-block-input-1 {a missing block GDS, a missing record and a garbled record fail} -body {
    write_text $folder/garbled.json "\{\"name\": \"fdamp\", "
    list [block_check $folder/missing/fdamp.gds $record] [block_check build/gds/fdamp.gds $folder/missing.json] \
        [block_check build/gds/fdamp.gds $folder/garbled.json]
} -match glob -result {{1 {{fdamp: gds: no GDS at build/tests/structure_block/missing/fdamp.gds}}} {1 {{fdamp: record: build/tests/structure_block/missing.json cannot be read (FileNotFoundError: *)}}} {1 {{fdamp: record: build/tests/structure_block/garbled.json cannot be read (JSONDecodeError: *)}}}}

test structure-block-input-2 {a garbled GDS, a block of another name and a block given without its record fail} -body {
    file mkdir $folder/other
    write_text $folder/other/fdamp.gds "not a stream file"
    file copy -force build/gds/fdamp.gds $folder/other/amp.gds
    list [block_check $folder/other/fdamp.gds $record] [block_check $folder/other/amp.gds $record] \
        [catch {exec klayout -zz -r checks/structure.py -rd block=build/gds/fdamp.gds 2>@1}]
} -match glob -result {{1 {{fdamp: gds: * is not a readable GDS *}}} {1 {{amp: record: * records fdamp, not amp}}} 1}

test structure-block-input-3 {a record line that is not a key and its value, a missing record, key or whole number fails the conversion} -body {
    set bad $folder/bad
    file mkdir $bad
    set results {}
    set text [string map {"\naxis 44100\n" "\naxis 44100 extra\n"} [block_record_text $drawn]]
    lappend results [catch {exec tclsh checks/cells_json.tcl -block [write_text $bad/fdamp.tcl $text] $bad/fdamp.json} output]
    lappend results [string match "*line * is not a key and its value" $output]
    lappend results [catch {exec tclsh checks/cells_json.tcl -block $bad/none.tcl $bad/fdamp.json}]
    set changed $drawn
    dict unset changed lanes
    lappend results [catch {exec tclsh checks/cells_json.tcl -block [write_text $bad/fdamp.tcl [block_record_text $changed]] $bad/fdamp.json}]
    dict set changed lanes {{OUTP 2.8 0 179290}}
    lappend results [catch {exec tclsh checks/cells_json.tcl -block [write_text $bad/fdamp.tcl [block_record_text $changed]] $bad/fdamp.json}]
} -result {1 1 1 1 1}

test structure-block-input-4 {a record whose instance lacks its place, or whose lane is not in whole nm, fails} -body {
    write_text $folder/short.json {{"name": "fdamp", "axis": 44100, "instances": [{"name": "fdamp_m3", "cell": "fdamp_m3"}], "lanes": [], "twins": []}}
    write_text $folder/half.json {{"name": "fdamp", "axis": 44100, "instances": [], "lanes": [["OUTP", 2800.5, 0, 179290]], "twins": []}}
    list [block_check build/gds/fdamp.gds $folder/short.json] [block_check build/gds/fdamp.gds $folder/half.json]
} -match glob -result {{1 {{fdamp: record: * cannot be read (KeyError: 'x')}}} {1 {{fdamp: record: * cannot be read (ValueError: 2800.5 is not a whole number of nm)}}}}

cleanupTests
