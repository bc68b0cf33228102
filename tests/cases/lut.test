# ==============================================================================
# lut.test : device operating-point tables and their reader
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set folder build/tests/lut
file mkdir $folder
set slice tests/cases/lut_slice/nmos_l1_w2.tsv

proc slice_text {} {
    set handle [open $::slice]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A garbled copy of the slice, edited line by line: a command takes the list
# of lines and returns the new list.
proc garbled {name command} {
    set lines [split [slice_text] \n]
    return [write_file $::folder/$name.tsv [join [{*}$command $lines] \n]]
}

proc reason {path} {
    catch {dashpair::lut::read $path} message
    return $message
}

proc row_of {lines vgs vds} {
    return [lsearch -regexp $lines "^$vgs\t$vds\t"]
}

proc without {pattern lines} {
    return [lsearch -all -inline -not -regexp $lines $pattern]
}

proc replaced {from to lines} {
    return [lmap line $lines {regsub $from $line $to}]
}

proc spot {table column vgs vds} {
    set column_index [lsearch -real [dict get $table vgs] $vgs]
    set row_index [lsearch -real [dict get $table vds] $vds]
    return [lindex [dict get $table data $column] $row_index $column_index]
}

# ------------------------------------------------------------------------------
# Names and the committed slice
# ------------------------------------------------------------------------------
test lut-path-1 {table names carry L and the finger width as %g} -body {
    list [dashpair::lut::path build/lut nmos 0.13 1] [dashpair::lut::path build/lut pmos 4.0 2] \
        [catch {dashpair::lut::path build/lut jfet 1 1}]
} -result {build/lut/nmos_l0.13_w1.tsv build/lut/pmos_l4_w2.tsv 1}

test lut-read-1 {the slice reads with its header, axes and columns} -body {
    set table [dashpair::lut::read $slice]
    set vgs [dict get $table vgs]
    set vds [dict get $table vds]
    list [dict get $table kit] [dict get $table corner] [dict get $table temp] [dict get $table device] \
        [dict get $table type] [dict get $table l] [dict get $table finger_w] [dict get $table ng] \
        [dict get $table w] [llength $vgs] [lindex $vgs 0] [lindex $vgs end] [llength $vds] \
        [lindex $vds 0] [lindex $vds end] [lsort [dict keys [dict get $table data]]] \
        [llength [dict get $table data gm]] [llength [lindex [dict get $table data gm] 0]]
} -result {ihp-sg13g2 tt 27 sg13_lv_nmos nmos 1 2 2 4 61 0.2 0.8 13 0.3 0.9 {cdb cgd cgg cgs csb gds gm id vth} 13 61}

test lut-read-2 {a spot value sits at its vds row and vgs column} -body {
    set table [dashpair::lut::read $slice]
    list [spot $table id 0.5 0.6] [spot $table gm 0.5 0.6] [spot $table vth 0.5 0.6] \
        [dict get $table generator]
} -result {1.067145e-05 7.944862e-05 0.2516711 sweeps/op_sweep.tcl}

test lut-read-3 {two points an axis, the smallest grid, reads} -body {
    set table [dashpair::lut::read [garbled smallest {apply {lines {
        set kept [lsearch -all -inline -regexp $lines {^#}]
        foreach vds {0.3 0.35} {
            foreach vgs {0.2 0.21} {
                lappend kept [lindex $lines [row_of $lines $vgs $vds]]
            }
        }
        return $kept
    }}}]]
    list [dict get $table vgs] [dict get $table vds] [dict get $table data id]
} -result {{0.2 0.21} {0.3 0.35} {{8.728083e-08 1.15709e-07} {9.203321e-08 1.218988e-07}}}

# ------------------------------------------------------------------------------
# Garbled tables
# ------------------------------------------------------------------------------
test lut-fail-1 {a missing table fails} -body {
    reason $folder/nmos_l9_w9.tsv
} -result {lut: build/tests/lut/nmos_l9_w9.tsv: no such table}

test lut-fail-2 {a missing header key fails} -body {
    reason [garbled no_corner {without {^# corner }}]
} -result {lut: build/tests/lut/no_corner.tsv: header key corner is missing}

test lut-fail-3 {a header key given twice fails} -body {
    reason [garbled twice {apply {lines {linsert $lines 3 "# temp 85"}}}]
} -result {lut: build/tests/lut/twice.tsv line 4: header key temp is given twice}

test lut-fail-4 {a table of another kit fails} -body {
    reason [garbled nokit {replaced {^# kit ihp-sg13g2$} {# kit nokit}}]
} -result {lut: build/tests/lut/nokit.tsv: kit is nokit, not ihp-sg13g2}

test lut-fail-5 {columns other than the expected ones fail} -body {
    reason [garbled columns {replaced {gm gds} {gds gm}}]
} -result {lut: build/tests/lut/columns.tsv: columns are 'vgs vds id vth gds gm cgg cgs cgd cdb csb', not 'vgs vds id vth gm gds cgg cgs cgd cdb csb'}

test lut-fail-6 {a short line and a long line fail with their line numbers} -body {
    list [reason [garbled short {replaced {\t[^\t]+$} {}}]] \
        [reason [garbled long {apply {lines {lreplace $lines 20 20 "[lindex $lines 20]\t1e-15"}}}]]
} -result {{lut: build/tests/lut/short.tsv line 14: 10 fields, not 11} {lut: build/tests/lut/long.tsv line 21: 12 fields, not 11}}

test lut-fail-7 {a nan field fails} -body {
    reason [garbled nan {apply {lines {
        set index [row_of $lines 0.5 0.6]
        lreplace $lines $index $index [regsub {\t[^\t]+$} [lindex $lines $index] "\tnan"]
    }}}]
} -result {lut: build/tests/lut/nan.tsv line 410: field 'nan' is not a number}

test lut-fail-8 {inf, hex, a word, a number with two points and a brace fail} -body {
    lmap {name field} {inf -inf hex 0x10 word high point 1.2.3 brace \{1} {
        set path [garbled $name [list apply {{field lines} {
            lreplace $lines 30 30 [regsub {^[^\t]+} [lindex $lines 30] $field]
        }} $field]]
        string match "lut: $path line 31: *" [reason $path]
    }
} -result {1 1 1 1 1}

test lut-fail-9 {a missing grid point fails at its line} -body {
    reason [garbled missing {apply {lines {
        set index [row_of $lines 0.5 0.6]
        lreplace $lines $index $index
    }}}]
} -result {lut: build/tests/lut/missing.tsv line 410: point (vds 0.6, vgs 0.51) where (vds 0.6, vgs 0.5) belongs; the grid is not complete and regular}

test lut-fail-10 {an irregular vgs step and an irregular vds step fail} -body {
    list [reason [garbled vgs_step {without "^0.5\t"}]] [reason [garbled vds_step {without "^\[0-9.\]+\t0.6\t"}]]
} -result {{lut: build/tests/lut/vgs_step.tsv: vgs step of 0.02 V at 0.51 V differs from 0.01 V; the grid is not regular} {lut: build/tests/lut/vds_step.tsv: vds step of 0.1 V at 0.65 V differs from 0.05 V; the grid is not regular}}

test lut-fail-11 {a short last vds, a doubled point and a doubled vgs fail} -body {
    list [reason [garbled last {apply {lines {lrange $lines 0 end-2}}}]] \
        [reason [garbled doubled {apply {lines {
            set index [row_of $lines 0.5 0.6]
            linsert $lines $index [lindex $lines $index]
        }}}]] \
        [reason [garbled doubled_vgs {apply {lines {linsert $lines 40 [lindex $lines 40]}}}]]
} -result {{lut: build/tests/lut/last.tsv line 805: the last vds holds 60 of 61 vgs points; the grid is not complete} {lut: build/tests/lut/doubled.tsv line 411: point (vds 0.6, vgs 0.5) where (vds 0.6, vgs 0.51) belongs; the grid is not complete and regular} {lut: build/tests/lut/doubled_vgs.tsv: vgs step of 0 V at 0.47 V differs from 0.01 V; the grid is not regular}}

test lut-fail-12 {one point on an axis fails, and a table without data} -body {
    list [reason [garbled one_vds {apply {lines {lrange $lines 0 [expr {13 + 61 - 1}]}}}]] \
        [reason [garbled one_vgs {apply {lines {lsearch -all -inline -regexp $lines "^#|^0.2\t"}}}]] \
        [reason [garbled empty {apply {lines {lrange $lines 0 12}}}]]
} -result {{lut: build/tests/lut/one_vds.tsv: vds has 1 point, fewer than 2} {lut: build/tests/lut/one_vgs.tsv: vgs has 1 point, fewer than 2} {lut: build/tests/lut/empty.tsv: no data rows}}

test lut-fail-13 {a descending axis fails} -body {
    reason [garbled descending {apply {lines {
        set header [lsearch -all -inline -regexp $lines {^#}]
        set rows [lsearch -all -inline -regexp $lines "^\[0-9.\]+\t0.3\t"]
        concat $header [lrange $rows 1 1] [lrange $rows 0 0]
    }}}]
} -result {lut: build/tests/lut/descending.tsv: vgs does not ascend at 0.21 V}

test lut-fail-14 {a header line among the data and a header line without a value fail} -body {
    list [reason [garbled late {apply {lines {linsert $lines 20 "# note late"}}}]] \
        [reason [garbled bare {apply {lines {linsert $lines 2 "# bare"}}}]]
} -result {{lut: build/tests/lut/late.tsv line 21: header line after the data} {lut: build/tests/lut/bare.tsv line 3: header line is not '# key value'}}

test lut-fail-15 {a header number, a device type and a width that do not agree fail} -body {
    list [reason [garbled header_number {replaced {^# l 1$} {# l 1um}}]] \
        [reason [garbled type {replaced {^# type nmos$} {# type jfet}}]] \
        [reason [garbled width {replaced {^# w 4$} {# w 8}}]]
} -result {{lut: build/tests/lut/header_number.tsv: header l '1um' is not a number} {lut: build/tests/lut/type.tsv: device type 'jfet' is neither nmos nor pmos} {lut: build/tests/lut/width.tsv: w 8 is not ng times finger_w (4)}}

# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------
proc sweep {table {template {}}} {
    set command [list tclsh sweeps/op_sweep.tcl $table]
    if {$template ne ""} {
        lappend command $template
    }
    set failed [catch {exec {*}$command 2>@1} output]
    return [list $failed [file exists $table] [lindex [split $output \n] 0]]
}

proc broken_template {name from to} {
    set handle [open sweeps/op_sweep.spice]
    set text [read $handle]
    close $handle
    return [write_file $::folder/$name.spice [string map [list $from $to] $text]]
}

test lut-sweep-1 {a table name the reader would not give fails} -body {
    list [sweep $folder/nmos_l1.0_w2.tsv] [sweep $folder/jfet_l1_w2.tsv]
} -result {{1 0 {op_sweep: build/tests/lut/nmos_l1.0_w2.tsv is not written as dashpair::lut::path writes it}} {1 0 {op_sweep: build/tests/lut/jfet_l1_w2.tsv is not named TYPE_lL_wW.tsv}}}

# The last template garbles ngspice's own output before the generator reads it.
test lut-sweep-2 {an ngspice error, an unknown vector, no output, a short or shifted sweep and a garbled output leave no table} -body {
    set table $folder/nmos_l1_w2.tsv
    set results {}
    foreach {name from to} {
        corner      mos_@CORNER@               mos_none
        vector      {wrdata sweep.txt v(g)}    {wrdata sweep.txt v(nowhere) v(g)}
        parameter   {wrdata sweep.txt v(g)}    {wrdata sweep.txt @n.x1.nsg13_lv_nmos[nothing] v(g)}
        elsewhere   {wrdata sweep.txt}         {wrdata elsewhere.txt}
        order       {wrdata sweep.txt v(g) v(d)}  {wrdata sweep.txt v(d) v(g)}
        short       {dc Vg @VGS@}              {dc Vg 0 0.6 0.01}
        shifted     {dc Vg @VGS@}              {dc Vg 0.01 1.21 0.01}
        garbled     {.endc}                    "shell sed -i 2s/5.0000000000e-02/nan/ sweep.txt\n.endc"
    } {
        lassign [sweep $table [broken_template $name $from $to]] failed exists message
        lappend results [list $failed $exists [regsub { for nmos_l1_w2, see .*$} $message {}]]
    }
    join $results \n
} -result {1 0 {op_sweep: ngspice failed}
1 0 {op_sweep: ngspice reported 'Error: no such vector nowhere'}
1 0 {op_sweep: ngspice reported 'Error: no such parameter nothing.'}
1 0 {op_sweep: ngspice wrote no sweep.txt for nmos_l1_w2}
1 0 {op_sweep: sweep.txt of nmos_l1_w2 does not hold the vectors v-sweep v(g) v(d) @n.x1.nsg13_lv_nmos[ids] @n.x1.nsg13_lv_nmos[vth] @n.x1.nsg13_lv_nmos[gm] @n.x1.nsg13_lv_nmos[gds] @n.x1.nsg13_lv_nmos[cgg] @n.x1.nsg13_lv_nmos[cgs] @n.x1.nsg13_lv_nmos[cgd] @n.x1.nsg13_lv_nmos[cdb] @n.x1.nsg13_lv_nmos[csb]}
1 0 {op_sweep: sweep.txt of nmos_l1_w2 holds 1464 points, not 2904}
1 0 {op_sweep: sweep.txt of nmos_l1_w2 line 2: vgs is 0.01 V where 0 V belongs}
1 0 {op_sweep: sweep.txt of nmos_l1_w2 line 2: v(d) is 'nan'}}

test lut-sweep-3 {the generator writes again, exactly, a table make lut wrote} -body {
    lassign [sweep $folder/pmos_l0.5_w1.tsv] failed exists
    set fresh [dashpair::lut::read $folder/pmos_l0.5_w1.tsv]
    set built [dashpair::lut::read build/lut/pmos_l0.5_w1.tsv]
    list $failed $exists [expr {[dict get $fresh data] eq [dict get $built data]}]
} -result {0 1 1}

# ------------------------------------------------------------------------------
# Built tables
# ------------------------------------------------------------------------------
test lut-tables-1 {all 36 tables read on the full grid} -body {
    set count 0
    foreach type {nmos pmos} {
        foreach l {0.13 0.3 0.5 1 2 4} {
            foreach finger_w {1 2 4} {
                set table [dashpair::lut::read [dashpair::lut::path build/lut $type $l $finger_w]]
                if {[llength [dict get $table vgs]] == 121 && [llength [dict get $table vds]] == 24 &&
                        [dict get $table l] == $l && [dict get $table finger_w] == $finger_w &&
                        [dict get $table type] eq $type && [dict get $table w] == 2 * $finger_w} {
                    incr count
                }
            }
        }
    }
    set count
} -result 36

test lut-tables-2 {id/W rises with vgs at every vds of every table} -body {
    set falls 0
    foreach path [glob build/lut/*.tsv] {
        foreach row [dict get [dashpair::lut::read $path] data id] {
            foreach low [lrange $row 0 end-1] high [lrange $row 1 end] {
                if {$high <= $low} {
                    incr falls
                }
            }
        }
    }
    set falls
} -result 0

# The kit's current per width depends on the finger width, so 4 um fingers
# carry more than 1 um ones at the same bias.
test lut-tables-3 {id/W rises with finger width, nmos L = 1 um, VGS 0.32 V} -body {
    lmap finger_w {1 2 4} {
        set table [dashpair::lut::read [dashpair::lut::path build/lut nmos 1 $finger_w]]
        format %.2f [expr {[spot $table id 0.32 0.6] * 1e6}]
    }
} -result {1.44 1.55 1.81}

test lut-tables-4 {table points match the drain current and gm of a fresh ngspice operating point within 0.5 %} -body {
    set results {}
    foreach {type l finger_w vgs vds} {nmos 1 2 0.5 0.6 pmos 0.13 4 0.8 0.9} {
        set table [dashpair::lut::read [dashpair::lut::path build/lut $type $l $finger_w]]
        set sign [expr {$type eq "pmos" ? -1 : 1}]
        set w [expr {2 * $finger_w}]
        set instance @n.x1.nsg13_lv_$type
        set deck [join [list "* fresh operating point of sg13_lv_$type" \
            ".lib cornerMOSlv.lib mos_tt" ".temp 27" \
            "X1 d g 0 0 sg13_lv_$type w=${w}u l=${l}u ng=2" \
            "Vg g 0 [expr {$sign * $vgs}]" "Vd d 0 [expr {$sign * $vds}]" \
            ".control" "set num_threads=1" "op" "let fresh_id = abs(i(Vd))" "let fresh_gm = abs($instance\[gm\])" \
            "print fresh_id fresh_gm" ".endc" ".end"] \n]
        set output [dashpair::sim::run $deck $folder/op_$type]
        foreach column {id gm} {
            set fresh [expr {[dashpair::sim::figure $output fresh_$column] / $w}]
            lappend results [expr {abs([spot $table $column $vgs $vds] / $fresh - 1) < 0.005}]
        }
    }
    set results
} -result {1 1 1 1}

cleanupTests
