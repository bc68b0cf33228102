# ==============================================================================
# plan.test : fixed-point sizing of the amplifier
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set dashpair::device::folder build/lut
dashpair::device::forget
set folder build/tests/plan
file mkdir $folder
set params [dashpair::plan::read_params fdamp/params.tcl]

proc write_params {name changes {drop {}}} {
    set handle [open fdamp/params.tcl]
    set lines [split [read $handle] \n]
    close $handle
    set kept {}
    foreach line $lines {
        if {[regexp {^param\s+(\S+)} $line -> key]} {
            if {$key in $drop} continue
            if {[dict exists $changes $key]} {
                set line "param $key [dict get $changes $key]"
            }
        }
        lappend kept $line
    }
    set path $::folder/$name.tcl
    set handle [open $path w]
    puts $handle [join $kept \n]
    close $handle
    return $path
}

proc plan_error {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [lindex [dict get $options -errorcode] 2] $message]
}

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
test plan-params-1 {a missing, garbled, out-of-table or misnamed parameter stops naming it} -body {
    lmap {name changes drop} {
        missing    {}                      {veg1}
        garbled    {i2 {1.0.0e-4 A}}       {}
        table      {l1 {0.7 um}}           {}
        finger     {fw3 {3 um}}            {}
        range      {k {0.96 1}}            {}
        unit       {rc {3 kOhm}}           {}
    } {
        lindex [plan_error [list dashpair::plan::read_params [write_params $name $changes $drop]]] 0
    }
} -result {veg1 i2 l1 fw3 k rc}

test plan-params-2 {a missing file, an unknown parameter and a parameter given twice stop} -body {
    set path [write_params extra {}]
    set handle [open $path a]
    puts $handle "param colour 3 um"
    close $handle
    set twice [write_params twice {}]
    set handle [open $twice a]
    puts $handle "param k 0.4 1"
    close $handle
    list [lindex [plan_error {dashpair::plan::read_params $folder/none.tcl}] 0] \
        [lindex [plan_error [list dashpair::plan::read_params $path]] 0] \
        [lindex [plan_error [list dashpair::plan::read_params $twice]] 0]
} -result {parameters colour k}

# A copy of the parameter file with the line of one key replaced by text,
# which may span lines or name another key.
proc replace_param {name key text} {
    set path [write_params $name {}]
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set index [lsearch -regexp $lines "^param\\s+$key\\s"]
    if {$index < 0} {
        error "no line of $key in $path"
    }
    set handle [open $path w]
    puts -nonewline $handle [join [lreplace $lines $index $index $text] \n]
    close $handle
    return $path
}

# The error of reading a parameter file, with its path shown as FILE and
# the line number of a line matching pattern as LINE; which picks among
# several matching lines.
proc params_error {path pattern {which 0}} {
    set lines {}
    if {[file isfile $path]} {
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle
    }
    set numbers {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp $pattern $line]} {
            lappend numbers $number
        }
    }
    lassign [plan_error [list dashpair::plan::read_params $path]] code message
    return [list $code [string map [list "$path line [lindex $numbers $which]" "FILE line LINE" $path FILE] $message]]
}

test plan-params-3 {a misspelt key is refused by its own name at its line, never as the key it stands for} -body {
    params_error [replace_param misspelt veg6 "param veg66 0.08 V"] {^param\s+veg66\s}
} -result {veg66 {plan: veg66 is not a parameter of the plan (FILE line LINE)}}

test plan-params-4 {a key given twice is refused at its second line} -body {
    set path [write_params twice_line {}]
    set handle [open $path a]
    puts $handle "param k 0.4 1"
    close $handle
    params_error $path {^param\s+k\s} end
} -result {k {plan: k is given twice (FILE line LINE)}}

test plan-params-5 {a wrong unit, a non-number, a value past either end of a range or off the table, and a malformed line stop at their line} -body {
    lmap {name key text} {
        unit      rc   {param rc 3 kOhm}
        number    i2   {param i2 1.0.0e-4 A}
        nan       i1   {param i1 NaN A}
        low       k    {param k 0.0499 1}
        high      k    {param k 0.9501 1}
        negative  veg1 {param veg1 -0.1001 V}
        table     l1   {param l1 0.7 um}
        short     vdd  {param vdd 1.2}
        long      vicm {param vicm 0.3 V V}
        bare      vocm {param}
    } {
        params_error [replace_param $name $key $text] [expr {$name eq "bare" ? {^param\s*$} : "^param\\s+$key\\s"}]
    }
} -result {{rc {plan: rc must be given in Ohm, got 'kOhm' (FILE line LINE)}}\
    {i2 {plan: i2 must be a number, got '1.0.0e-4' (FILE line LINE)}}\
    {i1 {plan: i1 must be a number, got 'NaN' (FILE line LINE)}}\
    {k {plan: k must lie within 0.05 to 0.95 1, got 0.0499 (FILE line LINE)}}\
    {k {plan: k must lie within 0.05 to 0.95 1, got 0.9501 (FILE line LINE)}}\
    {veg1 {plan: veg1 must lie within -0.1 to 0.4 V, got -0.1001 (FILE line LINE)}}\
    {l1 {plan: l1 must be one of the tabulated values 0.13, 0.3, 0.5, 1, 2, 4 um, got 0.7 (FILE line LINE)}}\
    {vdd {plan: vdd must be given as 'param NAME VALUE UNIT' (FILE line LINE)}}\
    {vicm {plan: vicm must be given as 'param NAME VALUE UNIT' (FILE line LINE)}}\
    {parameters {plan: parameters must be given as 'param NAME VALUE UNIT' (FILE line LINE)}}}

test plan-params-6 {values at both ends of a range and on the table are taken} -body {
    lmap {name changes} {
        at_low   {k {0.05 1}  veg1 {-0.1 V}}
        at_high  {k {0.95 1}  veg1 {0.4 V}}
        on_table {l1 {0.13 um} fw1 {1 um}}
    } {
        set read [dashpair::plan::read_params [write_params $name $changes]]
        lmap key [dict keys $changes] {dict get $read $key}
    }
} -result {{0.05 -0.1} {0.95 0.4} {0.13 1}}

test plan-params-7 {a missing key is refused with the file and no line} -body {
    params_error [write_params missing_file {} {veg1}] {^$}
} -result {veg1 {plan: veg1 is missing from FILE}}

test plan-params-8 {of two faults the one earlier in the file is reported, in both orders} -body {
    set early [replace_param early_unknown vdd "param vdd2 1.2 V"]
    set handle [open $early a]
    puts $handle "param rc 3 kOhm"
    close $handle
    set late [replace_param late_unknown rc "param rc 3 kOhm"]
    set handle [open $late a]
    puts $handle "param vdd2 1.2 V"
    close $handle
    list [params_error $early {^param\s+vdd2\s}] [params_error $late {^param\s+rc\s}]
} -result {{vdd2 {plan: vdd2 is not a parameter of the plan (FILE line LINE)}} {rc {plan: rc must be given in Ohm, got 'kOhm' (FILE line LINE)}}}

test plan-params-9 {a command split by backslashes stops at its first line, and lines after it keep their numbers} -body {
    set split [replace_param split_unit rc "param rc \\\n    3e3 \\\n    kOhm"]
    set after [replace_param split_before vdd "# vdd is given over two lines \{\nparam vdd \\\n    1.2 V"]
    set handle [open $after]
    set text [read $handle]
    close $handle
    set handle [open $after w]
    puts -nonewline $handle [regsub -line {^param\s+k\s.*$} $text "param k 0.96 1"]
    close $handle
    list [params_error $split {^param\s+rc\s}] [params_error $after {^param\s+k\s}] \
        [dict get [dashpair::plan::read_params [replace_param split_good vdd "param vdd \\\n    1.2 V"]] vdd]
} -result {{rc {plan: rc must be given in Ohm, got 'kOhm' (FILE line LINE)}} {k {plan: k must lie within 0.05 to 0.95 1, got 0.96 (FILE line LINE)}} 1.2}

test plan-params-10 {a missing file, a folder, an unknown command and an unclosed brace stop as parameters} -body {
    list [params_error $folder/none.tcl {^$}] \
        [lindex [plan_error {dashpair::plan::read_params $folder}] 0] \
        [params_error [replace_param not_tcl vicm "parm vicm 0.3 V"] {^parm\s}] \
        [params_error [replace_param unclosed vicm "param vicm \{0.3 V"] {^param\s+vicm\s}]
} -result {{parameters {plan: parameters file FILE is missing}} parameters {parameters {plan: parameters file FILE cannot be read: invalid command name "parm" (FILE line LINE)}} {parameters {plan: parameters file FILE cannot be read: missing close-brace (FILE line LINE)}}}

# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------
test plan-loop-1 {the loop settles to one VGS1 from the typical start and from starts 0.2 V away} -body {
    set typical [dashpair::plan::loop $params]
    set vgs [lindex [dict get $typical history] end]
    set found {}
    foreach shift {-0.2 0.2} {
        set other [dashpair::plan::loop $params [expr {$vgs + $shift}]]
        lappend found [expr {abs([lindex [dict get $other history] end] - $vgs) < 2e-4}]
    }
    list [expr {[dict get $typical passes] <= 50}] {*}$found
} -result {1 1 1}

test plan-loop-2 {a loop that runs out of passes stops naming VGS(M1A) and its last two values} -body {
    set saved $dashpair::plan::passes
    set dashpair::plan::passes 1
    catch {dashpair::plan::loop $params 0.8} message options
    set dashpair::plan::passes $saved
    list [lindex [dict get $options -errorcode] 2] [regexp {last two values are 0\.8\d* V and 0\.\d+ V} $message]
} -result {vgs1 1}

# ------------------------------------------------------------------------------
# Budget lines
# ------------------------------------------------------------------------------
set figures {
    tt/1.2      {gain_db 60.0 idd_ua 250.0}
    ss_hot/1.08 {gain_db 58.0 idd_ua 249.0}
    ff_cold/1.2 {gain_db 61.0 idd_ua 252.0}
}

test plan-budget-1 {a line just inside its limit holds at its worst corner, one just past stops naming line, corner and figure} -body {
    set inside [dashpair::plan::hold {{dc_gain gain_db min 57.99 {}} {supply_current idd_ua max 252.01 {}}} $figures]
    list [lmap line $inside {lrange $line 4 5}] \
        [lindex [plan_error {dashpair::plan::hold {{dc_gain gain_db min 58.01 {}}} $figures}] 1] \
        [lindex [plan_error {dashpair::plan::hold {{supply_current idd_ua max 251.99 {}}} $figures}] 1]
} -result {{{ss_hot/1.08 58.0} {ff_cold/1.2 252.0}} {plan: budget line dc_gain fails at ss_hot/1.08: gain_db is 58, at least 58.01} {plan: budget line supply_current fails at ff_cold/1.2: idd_ua is 252, at most 251.99}}

test plan-budget-2 {the worst of two corners with unequal figures is found in both orders} -body {
    set forward {a/1.2 {x 1.0} b/1.2 {x 2.0}}
    set backward {b/1.2 {x 2.0} a/1.2 {x 1.0}}
    list [dashpair::plan::worst $forward x min {}] [dashpair::plan::worst $backward x min {}] \
        [dashpair::plan::worst $forward x max {}] [dashpair::plan::worst $backward x max {}]
} -result {{a/1.2 1.0} {a/1.2 1.0} {b/1.2 2.0} {b/1.2 2.0}}

test plan-budget-3 {a figure missing at a corner, a garbled one, or no corner named stops} -body {
    list [lindex [plan_error {dashpair::plan::worst {a/1.2 {y 1}} x min {}}] 0] \
        [lindex [plan_error {dashpair::plan::worst {a/1.2 {x abc}} x min {}}] 0] \
        [lindex [plan_error {dashpair::plan::worst {a/1.2 {x 1}} x min {z/1.2}}] 0]
} -result {x x x}

# The study of several sizings judges every line and goes on past a failing
# one; the margin line is a max line like the supply current's.
test plan-budget-4 {judging marks a line just past its limit, of either kind, and goes on; a line of no kind stops} -body {
    set lines {{dc_gain gain_db min 58.01 {}} {supply_current idd_ua max 252.01 {}} {ocm_margin idd_ua max 251.99 {}}}
    list [lmap line [dashpair::plan::judge $lines $figures] {list [lindex $line 0] [lindex $line 6]}] \
        [lindex [plan_error {dashpair::plan::judge {{odd gain_db most 1 {}}} $figures}] 1]
} -result {{{dc_gain 1} {supply_current 0} {ocm_margin 1}} {plan: odd must be a min or a max line, got 'most'}}

test plan-shares-1 {each cause's least and greatest share over unequal corners, in both orders, in mV} -body {
    set a {systematic {shares {mirror 0.001 group -0.002 tail 0.0}}}
    set b {systematic {shares {mirror -0.0005 group 0.001 tail 0.0003}}}
    list [dashpair::plan::shares [dict create a/1.2 $a b/1.2 $b]] [dashpair::plan::shares [dict create b/1.2 $b a/1.2 $a]]
} -result [lrepeat 2 {mirror {-0.5 1.0} group {-2.0 1.0} tail {0.0 0.3}}]

test plan-shares-2 {no corner, a missing term or a garbled one stops} -body {
    list [lindex [plan_error {dashpair::plan::shares {}}] 1] \
        [lindex [plan_error {dashpair::plan::shares {a/1.2 {systematic {shares {mirror 0 group 0}}}}}] 1] \
        [lindex [plan_error {dashpair::plan::shares {a/1.2 {systematic {shares {mirror x group 0 tail 0}}}}}] 1]
} -result {{plan: shares have no corner to range over} {plan: shares have no tail term at a/1.2} {plan: shares hold a mirror term that is not a number at a/1.2: 'x'}}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
set sized [dashpair::plan::size $params]
set text [dashpair::plan::netlist $sized fdamp/params.tcl]

test plan-netlist-1 {every device of the amplifier is drawn from kit devices, with no ideal element} -body {
    set body [lrange [split $text \n] [lsearch -glob [split $text \n] .subckt*]+1 end-1]
    set names [lsort -unique [lmap line $body {
        expr {[regexp {^(X[A-Z0-9]+?)(_\d+)?\s} $line -> name] ? $name : [continue]}
    }]]
    set ideal [lsearch -all -inline -regexp $body {^[RCLEGFHVI]}]
    set models [lsort -unique [lmap line $body {expr {[regexp {\s(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\s} $line -> model] ? $model : [continue]}}]]
    list $names $ideal $models
} -result {{XCCA XCCB XCMA XCMB XM1A XM1B XM2A XM2B XM3A XM3B XM4A XM4B XM5 XM6A XM6B XM6C XM7 XM8 XRCA XRCB XRDH XRDR XRDS XRMA XRMB XRS2A XRS2B XRS7 XRX7} {} {cap_cmim rppd sg13_lv_nmos sg13_lv_pmos}}

# The converged VGS of M1A against a fresh operating point of the netlist.
test plan-netlist-2 {the converged VGS(M1A) lies within 5 mV of ngspice's on the written netlist} -body {
    set path $folder/fdamp.spice
    set handle [open $path w]
    puts $handle $text
    close $handle
    regexp -line {^\* vbp diode: (.*)$} $text -> diode
    set deck [join [list "* plan check" ".lib cornerMOSlv.lib mos_tt" ".lib cornerRES.lib res_typ" \
        ".lib cornerCAP.lib cap_typ" ".temp 27" ".include [file normalize $path]" \
        "Vdd vdd 0 1.2" "Iref vbp 0 10u" "XVBP vbp vbp vdd vdd $diode" "Vocm vocm 0 0.6" \
        "Vinp inp 0 0.3" "Vinn inn 0 0.3" "CLP outp 0 2p" "CLN outn 0 2p" \
        "xdut vdd 0 inp inn outp outn vocm vbp fdamp" \
        ".control" "set num_threads=1" "op" "let vgs = abs(@n.xdut.xm1a.nsg13_lv_pmos\[vgs\])" \
        "echo vgs1 = \$&vgs" ".endc" ".end"] \n]
    set simulated [dashpair::sim::figure [dashpair::sim::run $deck $folder/op] vgs1]
    set planned [lindex [dict get $sized history] end]
    expr {abs($simulated - $planned) < 0.005 ? "ok" : [list $planned $simulated]}
} -result ok

# ------------------------------------------------------------------------------
# Degeneration of M7 and M2
# ------------------------------------------------------------------------------
proc lines_of {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

# RS7 of 3 units at I1/2 = 10 uA: the drop the plan reports is 10 uA times
# three of the 1 x 7.5 um unit, and M7 and M2 are sized with their drains
# that much under VGS3, which sizing-mirror's device level turns into the
# same fingers here.
test plan-degeneration-1 {sources, drain resistor and drop of the degenerated mirror} -body {
    set unit [dashpair::sizing::segment 1 7.5 $folder/segment]
    list [lines_of $text {^XM(7|2A|2B)\s}] \
        [lmap name {RS7 RS2A RS2B RX7} {llength [lines_of $text "^X${name}_\\d+\\s"]}] \
        [lindex [lines_of $text {^XRS7_1\s}] 0 1] [lindex [lines_of $text {^XRX7_3\s}] 0 2] \
        [expr {abs([dict get $sized drop] - 10e-6 * 3 * $unit) < 1e-9}]
} -result {{{XM2A     n1a    d7     s2a    VSS    sg13_lv_nmos w=12u l=2u ng=6} {XM2B     n1b    d7     s2b    VSS    sg13_lv_nmos w=12u l=2u ng=6} {XM7      x7     d7     s7     VSS    sg13_lv_nmos w=8u l=2u ng=4}} {3 2 2 3} s7 x7 1}

test plan-degeneration-2 {without rx the M7 diode takes its drain on its gate, and without rs the mirror stands on VSS} -body {
    set triple [dashpair::plan::netlist [dashpair::plan::size [dict replace $params rx 0]] x]
    set plain [dashpair::plan::size [dict replace $params rs 0]]
    set bare [dashpair::plan::netlist $plain x]
    list [lindex [lines_of $triple {^XM7\s}] 0] [llength [lines_of $triple {^XRX7_}]] \
        [llength [lines_of $triple {^XRS7_}]] \
        [lmap line [lines_of $bare {^XM(7|2A|2B)\s}] {lrange $line 1 4}] [llength [lines_of $bare {^XR(S|X)}]] \
        [dict get $plain drop] [dict exists [dict get $plain groups] rs]
} -result {{XM7      d7     d7     s7     VSS    sg13_lv_nmos w=8u l=2u ng=4} 0 3 {{n1a d7 VSS VSS} {n1b d7 VSS VSS} {d7 d7 VSS VSS}} 0 0.0 0}

# With RX7 the M7 drain and gate are two nets, so the mirror's group is
# drawn without the diode that would short RX7.
test plan-degeneration-4 {the mirror is drawn with its diode only where M7's drain is its gate} -body {
    set triple [dashpair::plan::size [dict replace $params rx 0]]
    set plain [dashpair::plan::size [dict replace $params rs 0]]
    list [dict get $sized groups m7m2 diode] [dict get $triple groups m7m2 diode] [dict get $plain groups m7m2 diode]
} -result {0 1 1}

test plan-degeneration-3 {a source resistance, its unit or the drain switch out of range stops naming it} -body {
    lmap {name changes} {
        rs_high  {rs {1.01e5 Ohm}}  rs_neg {rs {-1 Ohm}}  rs_w_thin {rs_w {0.49 um}}
        rs_l_long {rs_l {50.01 um}} rx_two {rx {2 1}}     rs_unit {rs {6 kOhm}}
    } {
        lindex [plan_error [list dashpair::plan::read_params [write_params $name $changes]]] 0
    }
} -result {rs rs rs_w rs_l rx rs}

# The netlist's segments gathered into the resistors the Pelgrom sums take:
# RS7 of three 1 x 7.5 um segments, and RX7, which sets only a drain
# voltage, left out.
test plan-parts-1 {the source resistors come from their segments at their own unit, and a missing netlist stops} -body {
    set path $folder/parts.spice
    set handle [open $path w]
    puts $handle $text
    close $handle
    set parts [dashpair::plan::parts $path $params $folder/parts]
    set unit [dashpair::sizing::segment 1 7.5 $folder/segment]
    set rs7 [dict get $parts resistors RS7]
    list [dict get $rs7 segments] [dict get $rs7 l] [expr {abs([dict get $rs7 r] - 3 * $unit) < 1e-6}] \
        [lsort [dict keys [dict get $parts resistors]]] \
        [lindex [plan_error {dashpair::plan::parts $folder/none.spice $params $folder/parts}] 0]
} -result {3 22.5 1 {RDH RDR RDS RMA RMB RS2A RS2B RS7} netlist}

# ------------------------------------------------------------------------------
# Folding to the core width
# ------------------------------------------------------------------------------
proc folded {groups} {
    lmap name [dict keys $groups] {
        set group [dict get $groups $name]
        list $name [expr {[dict exists $group rows] ? [dict get $group rows] : "-"}]
    }
}

# Widths at 90 um: M4 112.12 um in two rows and 64.52 um in four, CC of
# 14.2 um units 71.0 um in two rows. A core of 115 um, past the parameter's
# range but not the fold's, takes M4 in two rows.
test plan-fold-1 {every group takes the fewest rows that fit the core width, and a wider core takes fewer} -body {
    set unfolded [dict get [dashpair::plan::size [dict replace $params core_w 115]] groups]
    list [folded [dict get $sized groups]] \
        [lmap name {m4 m7m2 cc} {dict get $unfolded $name rows}]
} -result {{{m5m8 1} {m4 4} {m3 1} {m1 1} {m6 1} {rs -} {m7m2 1} {rc -} {rm -} {rd -} {cc 2} {cm 1}} {2 1 2}}

test plan-fold-2 {a group is drawn within the core width at its rows, and no fewer rows would fit} -body {
    set found {}
    dict for {name group} [dict get $sized groups] {
        set primitive [dashpair::plan::primitive $group]
        set fits [expr {[dashpair::plan::width $primitive $group] <= 90}]
        set fewer 1
        if {[dict exists $group rows]} {
            foreach rows [dict get $dashpair::plan::folds $primitive] {
                if {$rows >= [dict get $group rows]} break
                if {![catch {dashpair::plan::width $primitive [dict replace $group rows $rows]} width] && $width <= 90} {
                    set fewer 0
                }
            }
        }
        lappend found [expr {$fits && $fewer}]
    }
    lsort -unique $found
} -result 1

# The triple is 86.42 um wide in its one row.
test plan-fold-3 {a core just wider than the widest one-row group passes, one just narrower stops naming group, width and core width} -body {
    set groups [dict get $sized groups]
    list [llength [dashpair::plan::fold $groups 86.43]] [plan_error {dashpair::plan::fold $groups 86.41}]
} -result {24 {core_w {plan: group fdamp_rm is 86.42 um wide at best (its one row), wider than the core width of 86.41 um}}}

# M4 is 50.24 um wide in six rows, its narrowest, and the counts are tried
# in both orders.
test plan-fold-4 {a pair that fits no row count stops with its narrowest width, whichever order the counts are tried in} -body {
    set groups [dict create m4 [dict get $sized groups m4]]
    set saved $dashpair::plan::folds
    set forward [plan_error {dashpair::plan::fold $groups 50}]
    dict set dashpair::plan::folds pair {6 4 2 1}
    set backward [plan_error {dashpair::plan::fold $groups 50}]
    set dashpair::plan::folds $saved
    list $forward $backward
} -result [lrepeat 2 {core_w {plan: group fdamp_m4 is 50.24 um wide at best (6 rows), wider than the core width of 50 um}}]

test plan-fold-6 {a core width missing, garbled or just past its range stops naming core_w} -body {
    lmap {name changes drop} {
        no_core     {}                   {core_w}
        bad_core    {core_w {90x um}}    {}
        wide_core   {core_w {100.01 um}} {}
        narrow_core {core_w {19.99 um}}  {}
    } {
        lindex [plan_error [list dashpair::plan::read_params [write_params $name $changes $drop]]] 0
    }
} -result {core_w core_w core_w core_w}

# M4's drain gap is the parameter file's m4_gap, and it reaches the drawing:
# M4's four rows grow by 1.8 um with 0.3 um (28.40 um to 30.20 um).
test plan-gap-1 {M4 takes m4_gap as its drain gap, M4 alone, and m4_gap just past its range stops naming it} -body {
    set groups [dict get $sized groups]
    set gaps [lmap name {m4 m3 m1} {expr {[dict exists $groups $name drain_gap] ? [dict get $groups $name drain_gap] : "-"}}]
    set heights [lmap gap {0 0.3} {
        lassign [dashpair::draw::bbox [dict get [dashpair::draw::pair [dict replace [dict get $groups m4] drain_gap $gap]] shapes]] -> y1 -> y2
        expr {($y2 - $y1) / 1000.0}
    }]
    list $gaps $heights [lmap {name changes} {gap_wide {m4_gap {1.01 um}} gap_negative {m4_gap {-0.01 um}} gap_unit {m4_gap {0.3 V}}} {
        lindex [plan_error [list dashpair::plan::read_params [write_params $name $changes]]] 0
    }]
} -result {{0.3 - -} {28.4 30.2} {m4_gap m4_gap m4_gap}}

# CC of 14.2 um units takes two rows when free and four when held there; M4
# in six rows is 50.24 um wide.
test plan-fold-7 {a group held to a row count takes it, a count its primitive cannot place or the core cannot hold stops} -body {
    set groups [dict get $sized groups]
    set held [dashpair::plan::fold $groups 90 {cc 4 m4 6 rm 0}]
    list [dict get $held cc rows] [dict get $held m4 rows] [dict get $held m1 rows] \
        [lindex [plan_error {dashpair::plan::fold $groups 90 {m4 3}}] 0] \
        [plan_error {dashpair::plan::fold $groups 50 {m4 6}}] \
        [lmap {name changes} {cc_odd {cc_rows {9 1}} m4_odd {m4_rows {3 1}} m4_unit {m4_rows {4 um}}} {
            lindex [plan_error [list dashpair::plan::read_params [write_params $name $changes]]] 0
        }]
} -result {4 6 1 m4_rows {core_w {plan: group fdamp_m4 is 50.24 um wide at best (6 rows), wider than the core width of 50 um}} {cc_rows m4_rows m4_rows}}

test plan-fold-5 {the sizes file holds the rows, the triple and the quad, and the netlist draws RDH and RX7 from them} -body {
    foreach path {build/sizes/fdamp.tcl build/netlist/fdamp.spice} {
        if {![file exists $path]} {
            error "$path is missing; run make size first"
        }
    }
    set written [dashpair::cells::load build/sizes/fdamp.tcl]
    set handle [open build/netlist/fdamp.spice]
    set netlist [read $handle]
    close $handle
    list [dict get $written fdamp_m4 params rows] [dict get $written fdamp_m7m2 params rows] \
        [dict get $written fdamp_rm params segments] \
        [llength [regexp -all -inline -line {^XRMA_\d+ } $netlist]] [llength [regexp -all -inline -line {^XRDH_\d+ } $netlist]] \
        [dict get $written fdamp_rs params segments] [llength [regexp -all -inline -line {^XRX7_\d+ } $netlist]]
} -result {4 1 {30 30 15} 30 15 {3 2 2 3} 3}

# ------------------------------------------------------------------------------
# Printed spread against a mismatch run
# ------------------------------------------------------------------------------
# The sigmas that make size printed in doc/fdamp_sizes.md for tt and 1.2 V,
# against 40 ngspice samples of the netlist it wrote (finding R3).
test plan-mismatch-1 {the printed sigmas of offset and output common mode lie within 30 % of 40 samples} -body {
    foreach path {doc/fdamp_sizes.md build/netlist/fdamp.spice} {
        if {![file exists $path]} {
            error "$path is missing; run make size first"
        }
    }
    set handle [open doc/fdamp_sizes.md]
    set report [read $handle]
    close $handle
    if {![regexp -line {^\| offset \| total \| ([0-9.]+) \|$} $report -> offset]
        || ![regexp -line {^\| output common mode \| total \| ([0-9.]+) \|$} $report -> ocm]} {
        error "doc/fdamp_sizes.md holds no total sigma of offset or of output common mode"
    }
    set seeds {}
    for {set seed 1} {$seed <= 40} {incr seed} {
        lappend seeds $seed
    }
    set run [dashpair::pelgrom::monte_carlo build/netlist/fdamp.spice $seeds $folder/mc]
    lmap {name printed} [list offset $offset ocm $ocm] {
        set ratio [expr {1e3 * [dict get $run $name sigma] / $printed}]
        expr {abs($ratio - 1) <= 0.3 ? "ok" : "$name ratio $ratio"}
    }
} -result {ok ok}

cleanupTests
