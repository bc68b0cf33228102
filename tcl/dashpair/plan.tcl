# ==============================================================================
# plan.tcl : fixed-point sizing of the fdamp amplifier
# ==============================================================================
namespace eval dashpair::plan {
    variable passes    50
    variable tolerance 1e-4

    # name, unit and allowed values (a range, or a list of table values)
    variable schema {
        vdd     V    {range 1.0 1.3}      vdd_low V    {range 1.0 1.3}
        vicm    V    {range 0.0 0.6}      vocm    V    {range 0.3 0.9}
        cload   F    {range 1e-13 1e-11}  iref    A    {range 1e-6 1e-4}
        i1      A    {range 1e-6 1e-4}    i2      A    {range 1e-6 1e-3}
        veg1    V    {range -0.1 0.4}     l1      um   {list 0.13 0.3 0.5 1 2 4}
        fw1     um   {list 1 2 4}         veg3    V    {range -0.1 0.4}
        l3      um   {list 0.13 0.3 0.5 1 2 4}     fw3 um {list 1 2 4}
        veg5    V    {range -0.1 0.4}     l5      um   {list 0.13 0.3 0.5 1 2 4}
        fw5     um   {list 1 2 4}         l4      um   {list 0.13 0.3 0.5 1 2 4}
        fw4     um   {list 1 2 4}         l2      um   {list 0.13 0.3 0.5 1 2 4}
        fw2     um   {list 1 2 4}         l6      um   {list 0.13 0.3 0.5 1 2 4}
        fw6     um   {list 1 2 4}         veg6    V    {range -0.1 0.4}
        rc      Ohm  {range 0 1e5}        rc_w    um   {range 0.5 10}
        rc_l    um   {range 0.5 50}       cc      F    {range 1e-14 1e-11}
        cc_unit um   {range 2 75}         cc_ring 1    {list 0 1}
        rm      Ohm  {range 1e3 1e7}
        rm_w    um   {range 0.5 10}       rm_l    um   {range 0.5 50}
        cm      F    {range 1e-15 1e-11}  cm_unit um   {range 2 75}
        cm_ring 1    {list 0 1}
        k       1    {range 0.05 0.95}
        rs      Ohm  {range 0 1e5}        rs_w    um   {range 0.5 10}
        rs_l    um   {range 0.5 50}       rx      1    {list 0 1}
        core_w  um   {range 20 100}       cc_rows 1    {list 0 1 2 3 4 5 6 7 8}
        m4_rows 1    {list 0 1 2 4 6}     m4_gap  um   {range 0 1}
    }

    # row counts each primitive can be folded into, fewest first
    variable folds {
        pair    {1 2 4 6}
        mirror2 {1 2 3 4 5 6}
        mirror3 {1 2 3 4 5 6}
        cpair   {1 2 3 4 5 6 7 8}
        rpair   {}
    }
}

proc dashpair::plan::fail {name message} {
    return -code error -errorcode [list DASHPAIR PLAN $name] "plan: $name $message"
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# The file is Tcl with one "param NAME VALUE UNIT" a line. It is evaluated a
# whole command at a time, so that every key refused carries the line its
# command starts on.
proc dashpair::plan::read_params {path} {
    variable schema
    if {![file exists $path]} {
        fail parameters "file $path is missing"
    }
    if {[catch {
        set handle [open $path]
        set text [read $handle]
        close $handle
    } message]} {
        fail parameters "file $path cannot be read: $message"
    }

    # commands in file order
    variable collected [dict create]
    set interpreter [interp create -safe]
    set command {}
    set number 0
    set failed 0
    foreach line [split $text \n] {
        incr number
        if {$command eq {}} {
            set start $number
        }
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        interp alias $interpreter param {} dashpair::plan::collect $path $start
        set failed [evaluate $interpreter $command]
        set command {}
        if {$failed} {
            break
        }
    }

    # an unclosed brace or quote runs to the end of the file
    if {!$failed && $command ne {}} {
        set failed [evaluate $interpreter $command]
    }
    if {$failed} {
        lassign [$interpreter eval {list $message [dict get $options -errorcode] [dict get $options -errorline]}] \
            message code offset
        interp delete $interpreter
        if {[lindex $code 0] eq "DASHPAIR"} {
            return -code error -errorcode $code $message
        }
        fail parameters "file $path cannot be read: $message ($path line [expr {$start + $offset - 1}])"
    }
    interp delete $interpreter

    # keys the file left out
    foreach {name unit allowed} $schema {
        if {![dict exists $collected $name]} {
            fail $name "is missing from $path"
        }
    }
    return $collected
}

# The catch is made inside the safe interpreter, because only there does
# the error line count from the start of the command.
proc dashpair::plan::evaluate {interpreter command} {
    return [expr {[$interpreter eval [list catch $command message options]] == 1}]
}

# One param command, judged as it is read.
proc dashpair::plan::collect {path line args} {
    variable schema
    variable collected
    set place "($path line $line)"
    if {[llength $args] != 3} {
        set name [lindex $args 0]
        if {$name eq {}} {
            set name parameters
        }
        fail $name "must be given as 'param NAME VALUE UNIT' $place"
    }
    lassign $args name value given

    # known and given once
    set allowed {}
    foreach {key unit values} $schema {
        if {$key eq $name} {
            set allowed $values
            break
        }
    }
    if {$allowed eq {}} {
        fail $name "is not a parameter of the plan $place"
    }
    if {[dict exists $collected $name]} {
        fail $name "is given twice $place"
    }

    # unit, number and allowed values
    if {$given ne $unit} {
        fail $name "must be given in $unit, got '$given' $place"
    }
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        fail $name "must be a number, got '$value' $place"
    }
    lassign $allowed kind
    if {$kind eq "range"} {
        lassign $allowed kind low high
        if {$value < $low || $value > $high} {
            fail $name "must lie within $low to $high $unit, got $value $place"
        }
    } elseif {[lsearch -real [lrange $allowed 1 end] $value] < 0} {
        fail $name "must be one of the tabulated values [join [lrange $allowed 1 end] {, }] $unit, got $value $place"
    }
    dict set collected $name $value
}

# ------------------------------------------------------------------------------
# Fixed point on VGS of the input pair
# ------------------------------------------------------------------------------
# Devices are asked in magnitudes. Each pass sizes M5 and M8 with the source
# of M1 at VICM + VGS1, M4 at the VGS of M5, M3 at VEG3 and M1 at VEG1 with
# its drain at VGS3, and updates VGS1.
proc dashpair::plan::loop {params {start {}}} {
    variable passes
    variable tolerance
    dict with params {}
    set table [dashpair::device::table pmos $l1 $fw1]
    set vgs1 [expr {$start eq {} ? [dict get [dashpair::device::point $table 0.6 0.3] vth] + $veg1 : $start}]
    set history [list $vgs1]
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set source [expr {$vicm + $vgs1}]
        set tail [dashpair::sizing::mirror2 [list name fdamp_m5m8 type pmos l $l5 finger_w $fw5 \
            ids $i1 veg $veg5 vds [expr {$vdd - $source}] ratio {1 1}] m5]
        set load [dashpair::sizing::pair [list name fdamp_m4 type pmos l $l4 finger_w $fw4 \
            ids $i2 vgs [dict get $m5 vgs] vds [expr {$vdd - $vocm}] gates joined] m4]
        set second [dashpair::sizing::pair [list name fdamp_m3 type nmos l $l3 finger_w $fw3 \
            ids $i2 veg $veg3 vds $vocm] m3]
        set vds1 [expr {$source - [dict get $m3 vgs]}]
        set input [dashpair::sizing::pair [list name fdamp_m1 type pmos l $l1 finger_w $fw1 \
            ids [expr {$i1 / 2}] veg $veg1 vds $vds1] m1]
        set moved [expr {abs([dict get $m1 vgs] - $vgs1)}]
        set vgs1 [dict get $m1 vgs]
        lappend history $vgs1
        if {$moved < $tolerance} {
            return [dict create passes $pass history $history \
                groups [dict create m5m8 $tail m4 $load m3 $second m1 $input] \
                answers [dict create m5 $m5 m4 $m4 m3 $m3 m1 $m1]]
        }
    }
    fail vgs1 "did not settle in $passes passes; its last two values are [format %.5f [lindex $history end-1]] V and [format %.5f [lindex $history end]] V"
}

# ------------------------------------------------------------------------------
# Whole amplifier
# ------------------------------------------------------------------------------
# After the loop: the M6 group at 2:1:1 at its own overdrive, M7 and M2 at
# 2:3:3 for I1/2 at the M3 gate voltage, the passives, and the VBP diode.
# With rs above 0, M7, M2A and M2B stand on source resistors RS7, RS2A and
# RS2B of 3:2:2 units, rs being RS7, so that each drops the same VR; their
# drains then sit VR lower, at VGS3 - VR for M2. With rx, RX7, equal to
# RS7, lies between the M7 gate and its drain, so that M7's drain sits VR
# under its gate as M2's does, and M7 is drawn without its diode, since the
# drain and gate are then two nets. The unit segments are simulated in FOLDER.
proc dashpair::plan::size {params {start {}} {folder build/sizing}} {
    set result [loop $params $start]
    dict with params {}
    set answers [dict get $result answers]
    set groups [dict get $result groups]
    set m1 [dict get $answers m1]
    set m3 [dict get $answers m3]

    # The M6 group at its own overdrive, I1/4 a ratio unit; its gates sit
    # at k times the output common mode.
    set m6_probe [dashpair::sizing::mirror3 [list name fdamp_m6 type pmos l $l6 finger_w $fw6 \
        ids [expr {$i1 / 4}] veg $veg6 vds 0.3 ratio {2 1 1} gates separate] m6]
    set source6 [expr {$k * $vocm + [dict get $m6 vgs]}]
    dict set groups m6 [dashpair::sizing::mirror3 [list name fdamp_m6 type pmos l $l6 finger_w $fw6 \
        ids [expr {$i1 / 4}] veg $veg6 vds [expr {$source6 - [dict get $m3 vgs]}] \
        ratio {2 1 1} gates separate] m6]

    # degeneration, whose drop VR sets the drain voltage M7 and M2 are sized at
    set drop 0.0
    if {$rs > 0} {
        set ratio [expr {$rx ? {2/3 2/3 1} : {2/3 2/3}}]
        dict set groups rs [dashpair::sizing::rpair [list name fdamp_rs w $rs_w l $rs_l r $rs ratio $ratio] $folder/segment_rs]
        set unit [dashpair::sizing::segment $rs_w $rs_l $folder/segment_rs]
        set drop [expr {$i1 / 2 * [lindex [dict get $groups rs segments] 0] * $unit}]
    }
    dict set result drop $drop
    dict set groups m7m2 [dashpair::sizing::mirror3 [list name fdamp_m7m2 type nmos l $l2 finger_w $fw2 \
        ids [expr {$i1 / 4}] vgs [dict get $m3 vgs] vds [expr {[dict get $m3 vgs] - $drop}] ratio {2 3 3} diode [expr {$rs > 0 && $rx ? 0 : 1}] \
        sources [expr {$rs > 0 ? "separate" : "common"}]] m7]
    dict set answers m6 $m6
    dict set answers m7 $m7

    # passives; RDH is half of RM, drawn from its unit in one triple
    dict set groups rc [dashpair::sizing::rpair [list name fdamp_rc w $rc_w l $rc_l r $rc] $folder/segment_rc]
    dict set groups rm [dashpair::sizing::rpair [list name fdamp_rm w $rm_w l $rm_l r $rm ratio {1 1/2}] $folder/segment_rm]
    set rds [expr {$k / (1 - $k) * $rm / 2}]
    dict set groups rd [dashpair::sizing::rpair [list name fdamp_rd w $rm_w l $rm_l r $rds] $folder/segment_rm]
    dict set groups cc [dashpair::sizing::cpair [list name fdamp_cc unit $cc_unit c $cc dummies $cc_ring]]
    dict set groups cm [dashpair::sizing::cpair [list name fdamp_cm unit $cm_unit c $cm dummies $cm_ring]]

    # VBP diode: M5's length and finger width, scaled by iref / i1
    set tail_units [lindex [dict get $groups m5m8 units] 0]
    set diode_units [expr {max(1, round($tail_units * $iref / $i1))}]
    dict set result diode [list w [expr {2 * $diode_units * $fw5}] l $l5 ng [expr {2 * $diode_units}]]
    # M4's A and B drain tracks apart by m4_gap more than the track space, as
    # they carry OUTP and OUTN along every row (the layout's phase margin)
    dict set groups m4 drain_gap $m4_gap
    dict set result groups [fold $groups $core_w [dict create cc $cc_rows m4 $m4_rows]]
    dict set result answers $answers
    return $result
}

# ------------------------------------------------------------------------------
# Folding to the core width
# ------------------------------------------------------------------------------
proc dashpair::plan::primitive {group} {
    if {[dict exists $group fingers]} {
        return pair
    }
    if {[dict exists $group segments]} {
        return rpair
    }
    if {[dict exists $group unit]} {
        return cpair
    }
    return [expr {[llength [dict get $group units]] == 2 ? "mirror2" : "mirror3"}]
}

# Drawn width in um, ring included.
proc dashpair::plan::width {primitive group} {
    lassign [dashpair::draw::bbox [dict get [dashpair::draw::$primitive $group] shapes]] x1 y1 x2 y2
    return [expr {($x2 - $x1) / 1000.0}]
}

# Each group takes the fewest rows whose drawing fits the core width, because
# twin groups stack in bands whose heights add up. Counts that a primitive
# cannot place in a given number of rows are passed over. FIXED maps a group
# to the one count it must take, 0 leaving it free.
proc dashpair::plan::fold {groups core_w {fixed {}}} {
    variable folds
    dict for {name group} $groups {
        set primitive [primitive $group]
        set counts [dict get $folds $primitive]
        if {[dict exists $fixed $name] && [dict get $fixed $name] != 0} {
            set rows [dict get $fixed $name]
            if {$rows ni $counts} {
                fail ${name}_rows "must be one of [join $counts {, }] for the $primitive of [dict get $group name], got $rows"
            }
            set counts [list $rows]
        }
        set narrowest {}
        if {![llength $counts]} {
            set narrowest [list [width $primitive $group] "its one row"]
        }
        foreach rows $counts {
            dict set group rows $rows
            if {[catch {width $primitive $group} found options]} {
                if {[lindex [dict get $options -errorcode] 0] ne "DASHPAIR"} {
                    return -options $options $found
                }
                continue
            }
            if {$narrowest eq {} || $found < [lindex $narrowest 0]} {
                set narrowest [list $found "$rows rows"]
            }
            if {$found <= $core_w} break
        }
        set label [dict get $group name]
        if {$narrowest eq {}} {
            return -code error -errorcode [list DASHPAIR PLAN core_w] \
                "plan: group $label has no placement in [join $counts {, }] rows"
        }
        lassign $narrowest found rows
        if {$found > $core_w} {
            return -code error -errorcode [list DASHPAIR PLAN core_w] \
                "plan: group $label is [format %.2f $found] um wide at best ($rows), wider than the core width of $core_w um"
        }
        dict set groups $name $group
    }
    return $groups
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
# A resistor of unit segments in series, named NAME_1 and on.
proc dashpair::plan::chain {name from to count w l} {
    set lines {}
    set node $from
    for {set n 1} {$n <= $count} {incr n} {
        set next [expr {$n == $count ? $to : "[string tolower $name]_$n"}]
        lappend lines [format "%-8s %-6s %-6s VSS  rppd w=%gu l=%gu" ${name}_$n $node $next $w $l]
        set node $next
    }
    return $lines
}

# A capacitor of unit capacitors in parallel, top plate first.
proc dashpair::plan::bank {name top bottom count unit} {
    set lines {}
    for {set n 1} {$n <= $count} {incr n} {
        lappend lines [format "%-8s %-6s %-6s cap_cmim w=%gu l=%gu" ${name}_$n $top $bottom $unit $unit]
    }
    return $lines
}

# The bulk is the source unless named; an NMOS off VSS keeps its bulk there.
proc dashpair::plan::mos {name drain gate source type fingers finger_w l {bulk {}}} {
    if {$bulk eq {}} {
        set bulk $source
    }
    return [format "%-8s %-6s %-6s %-6s %-6s sg13_lv_%s w=%gu l=%gu ng=%d" $name $drain $gate $source $bulk \
        $type [expr {$fingers * $finger_w}] $l $fingers]
}

# The schematic netlist of every device of the amplifier from the sizes.
proc dashpair::plan::netlist {result source} {
    set groups [dict get $result groups]
    set diode [dict get $result diode]
    set pair [list apply {{groups name} {
        set group [dict get $groups $name]
        list [dict get $group fingers] [dict get $group w] [dict get $group l]
    }} $groups]
    set mirror [list apply {{groups name index} {
        set group [dict get $groups $name]
        list [expr {2 * [lindex [dict get $group units] $index]}] [dict get $group w] [dict get $group l]
    }} $groups]

    set lines [list "* fdamp : written by make size (tcl/dashpair/plan.tcl) from $source" \
        "* vbp diode: sg13_lv_pmos w=[dict get $diode w]u l=[dict get $diode l]u ng=[dict get $diode ng]" \
        ".subckt fdamp VDD VSS INP INN OUTP OUTN VOCM VBP" "* first stage"]
    lappend lines [mos XM5 t1 VBP VDD pmos {*}[{*}$mirror m5m8 0]]
    lappend lines [mos XM1A n1a INP t1 pmos {*}[{*}$pair m1]] [mos XM1B n1b INN t1 pmos {*}[{*}$pair m1]]
    set degenerated [dict exists $groups rs]
    set sources [expr {$degenerated ? {s7 s2a s2b} : {VSS VSS VSS}}]
    lappend lines [mos XM2A n1a d7 [lindex $sources 1] nmos {*}[{*}$mirror m7m2 1] VSS] \
        [mos XM2B n1b d7 [lindex $sources 2] nmos {*}[{*}$mirror m7m2 2] VSS]
    lappend lines "* second stage"
    lappend lines [mos XM3A OUTP n1a VSS nmos {*}[{*}$pair m3]] [mos XM3B OUTN n1b VSS nmos {*}[{*}$pair m3]]
    lappend lines [mos XM4A OUTP VBP VDD pmos {*}[{*}$pair m4]] [mos XM4B OUTN VBP VDD pmos {*}[{*}$pair m4]]

    lappend lines "* compensation: output, RC, node c, CC, first-stage output"
    set rc [dict get $groups rc]
    set cc [dict get $groups cc]
    foreach side {A B} out {OUTP OUTN} middle {ca cb} first {n1a n1b} {
        lappend lines {*}[chain XRC$side $out $middle [lindex [dict get $rc segments] 0] [dict get $rc w] [dict get $rc l]]
        lappend lines {*}[bank XCC$side $first $middle [dict get $cc units] [dict get $cc unit]]
    }

    lappend lines "* common-mode sense, divider and reference"
    set rm [dict get $groups rm]
    set rd [dict get $groups rd]
    set cm [dict get $groups cm]
    set count [lindex [dict get $rm segments] 0]
    foreach side {A B} out {OUTP OUTN} {
        lappend lines {*}[chain XRM$side $out cms $count [dict get $rm w] [dict get $rm l]]
        lappend lines {*}[bank XCM$side cms $out [dict get $cm units] [dict get $cm unit]]
    }
    lappend lines {*}[chain XRDS cms VSS [lindex [dict get $rd segments] 0] [dict get $rd w] [dict get $rd l]]
    lappend lines {*}[chain XRDH VOCM cmr [lindex [dict get $rm segments] 2] [dict get $rm w] [dict get $rm l]]
    lappend lines {*}[chain XRDR cmr VSS [lindex [dict get $rd segments] 1] [dict get $rd w] [dict get $rd l]]

    lappend lines "* common-mode loop"
    lappend lines [mos XM8 t6 VBP VDD pmos {*}[{*}$mirror m5m8 1]]
    lappend lines [mos XM6C d7 cms t6 pmos {*}[{*}$mirror m6 0]]
    lappend lines [mos XM6A n1a cmr t6 pmos {*}[{*}$mirror m6 1]] [mos XM6B n1b cmr t6 pmos {*}[{*}$mirror m6 2]]
    set matched [expr {$degenerated && [llength [dict get $groups rs segments]] == 4}]
    lappend lines [mos XM7 [expr {$matched ? "x7" : "d7"}] d7 [lindex $sources 0] nmos {*}[{*}$mirror m7m2 0] VSS]
    if {$degenerated} {
        lappend lines "* degeneration of M7, M2A and M2B, and M7's drain resistor"
        set rs [dict get $groups rs]
        foreach name {XRS7 XRS2A XRS2B XRX7} from [list s7 s2a s2b d7] to {VSS VSS VSS x7} count [dict get $rs segments] {
            if {$count eq ""} break
            lappend lines {*}[chain $name $from $to $count [dict get $rs w] [dict get $rs l]]
        }
    }
    lappend lines ".ends fdamp"
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Figures derived from the corner runs
# ------------------------------------------------------------------------------
# Sizes of every MOS device and the sense, divider and source resistors of
# a written netlist, each resistor {w l segments r} over its segments, r
# from the unit segment of its group at tt and 27 C.
proc dashpair::plan::parts {netlist params folder} {
    if {![file exists $netlist]} {
        fail netlist "$netlist is missing"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set sizes [dict create]
    set resistors [dict create]
    foreach line [split $text \n] {
        if {[regexp {^X(M\S+)\s.*sg13_lv_(nmos|pmos) w=([0-9.]+)u l=([0-9.]+)u ng=(\d+)} $line -> name type w l ng]} {
            dict set sizes $name [dict create type $type w $w l $l ng $ng]
        }
        if {[regexp {^X(RDS|RDR|RDH|RMA|RMB|RS7|RS2A|RS2B)_\d+\s.*rppd w=([0-9.]+)u l=([0-9.]+)u} $line -> name w l]} {
            if {![dict exists $resistors $name]} {
                dict set resistors $name [dict create w $w l 0.0 segments 0]
            }
            dict set resistors $name l [expr {[dict get $resistors $name l] + $l}]
            dict set resistors $name segments [expr {[dict get $resistors $name segments] + 1}]
        }
    }
    set segment [dashpair::sizing::segment [dict get $params rm_w] [dict get $params rm_l] [file join $folder segment]]
    dict for {name resistor} $resistors {
        set unit $segment
        if {[string match RS* $name]} {
            set unit [dashpair::sizing::segment [dict get $params rs_w] [dict get $params rs_l] [file join $folder segment_rs]]
        }
        dict set resistors $name r [expr {[dict get $resistor segments] * $unit}]
    }
    return [dict create sizes $sizes resistors $resistors segment $segment]
}

# Offset and output common-mode spread and the systematic split, from the
# sizes and one corner's device table.
proc dashpair::plan::spread {parts bias vocm} {
    set devices [dict create]
    set resistors [dict get $parts resistors]
    dict for {name size} [dict get $parts sizes] {
        dict set devices $name [dict merge $size [dict filter [dict get $bias X$name] key id gm gds vds]]
    }
    return [list [dashpair::pelgrom::offset $devices $resistors] [dashpair::pelgrom::ocm $devices $resistors $vocm] \
        [dashpair::pelgrom::ocm_systematic $devices $resistors $vocm]]
}

# Each corner's figures gain the Pelgrom sigmas, the margin line's figure
# abs(OCM error) + 3.5 sigma of OCM, the systematic split, the M7-node pole
# over the crossover and the least VDS - VDSsat of any device.
proc dashpair::plan::derive {parts figures} {
    dict for {corner values} $figures {
        lassign [spread $parts [dict get $values devices] [expr {[dict get $values vdd] / 2}]] offset ocm systematic
        dict set figures $corner offset_sigma_mv [expr {1000 * [dict get $offset sigma]}]
        dict set figures $corner ocm_sigma_mv [expr {1000 * [dict get $ocm sigma]}]
        dict set figures $corner ocm_margin_mv [expr {abs([dict get $values vocm_err_mv]) + 3.5 * 1000 * [dict get $ocm sigma]}]
        dict set figures $corner systematic $systematic
        dict set figures $corner m7_ratio [expr {[dict get $values m7_pole_mhz] / [dict get $values cm_crossover_mhz]}]
        set least Inf
        dict for {device bias} [dict get $values devices] {
            set least [expr {min($least, 1000 * ([dict get $bias vds] - [dict get $bias vdsat]))}]
        }
        dict set figures $corner saturation_mv $least
    }
    return $figures
}

# The figures of the sizes themselves, each group's drawn footprint as
# {name primitive rows width height}, and the footprint sum in um2.
proc dashpair::plan::static_figures {sized params parts} {
    set sizes [dict get $parts sizes]
    set resistors [dict get $parts resistors]
    set area 0.0
    set footprints {}
    dict for {group dictionary} [dict get $sized groups] {
        set primitive [primitive $dictionary]
        lassign [dashpair::draw::bbox [dict get [dashpair::draw::$primitive $dictionary] shapes]] x1 y1 x2 y2
        set area [expr {$area + ($x2 - $x1) * ($y2 - $y1) / 1e6}]
        lappend footprints [list [dict get $dictionary name] $primitive \
            [expr {[dict exists $dictionary rows] ? [dict get $dictionary rows] : 1}] \
            [expr {($x2 - $x1) / 1000.0}] [expr {($y2 - $y1) / 1000.0}]]
    }
    set rm_total [dict get $resistors RMA r]
    set rds [dict get $resistors RDS r]
    set k [expr {$rds / ($rds + $rm_total / 2)}]
    set leg [expr {[dict get $params vocm] / ([dict get $resistors RDH r] + [dict get $resistors RDR r]) * 1e6}]
    set static [dict create static/- [dict create \
        i2_ua [expr {[dict get $params i2] * 1e6}] rm_kohm [expr {$rm_total / 1e3}] k $k divider_leg_ua $leg \
        l2_um [dict get $params l2] m2_area_um2 [expr {[dict get $sizes M2A w] * [dict get $sizes M2A l]}] \
        m7_area_um2 [expr {[dict get $sizes M7 w] * [dict get $sizes M7 l]}] \
        m1_area_um2 [expr {[dict get $sizes M1A w] * [dict get $sizes M1A l]}] footprints_um2 $area]]
    return [list $static $footprints $area]
}

# The least and greatest share of each cause of the systematic error over
# the corners, in mV, as {mirror {least greatest} group ... tail ...}.
proc dashpair::plan::shares {figures} {
    if {![dict size $figures]} {
        fail shares "have no corner to range over"
    }
    set result {}
    foreach group {mirror group tail} {
        set values {}
        dict for {corner values_at} $figures {
            if {![dict exists $values_at systematic shares $group]} {
                fail shares "have no $group term at $corner"
            }
            set value [dict get $values_at systematic shares $group]
            if {![string is double -strict $value] || $value != $value} {
                fail shares "hold a $group term that is not a number at $corner: '$value'"
            }
            lappend values [expr {1000 * $value}]
        }
        dict set result $group [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------
# Lines held at their worst corner, then lines of the sizes themselves, each
# {name key min|max limit corners}.
namespace eval dashpair::plan {
    variable corner_lines {
        {dc_gain              gain_db         min 57   {}}
        {phase_margin         pm_deg          min 60   {}}
        {unity_gain_ss_hot    ugf_mhz         min 18   {ss_hot/1.08}}
        {supply_current       idd_ua          max 280  {}}
        {gm1_id               gm1_id          min 18   {}}
        {cm_phase_margin      cm_pm_deg       min 55   {}}
        {cm_phase_margin_gate cm_gate_pm_deg  min 55   {}}
        {m7_pole              m7_ratio        min 3    {}}
        {m5_headroom          m5_headroom_mv  min 50   {ss_cold/1.08}}
        {m8_headroom          m8_headroom_mv  min 50   {ss_cold/1.08}}
        {offset_sigma         offset_sigma_mv max 2.3  {}}
        {ocm_sigma            ocm_sigma_mv    max 5    {}}
        {ocm_margin           ocm_margin_mv   max 12   {}}
        {saturation           saturation_mv   min 0    {}}
    }
    variable static_lines {
        {i2_low               i2_ua           min 45     {}}
        {i2_high              i2_ua           max 110    {}}
        {rm                   rm_kohm         min 200    {}}
        {divider_ratio        k               max 0.6    {}}
        {divider_leg          divider_leg_ua  max 5      {}}
        {m2_length            l2_um           min 2      {}}
        {m2_area              m2_area_um2     min 16     {}}
        {m7_area              m7_area_um2     min 16     {}}
        {input_pair_area      m1_area_um2     min 20     {}}
        {footprints           footprints_um2  max 12000  {}}
    }
}

# A line holds a figure at its worst over the corners named (all when the
# list is empty): the least for a "min" line, the greatest for a "max" one.
# Figures are a dict from "corner/vdd" to a dict of figures.
proc dashpair::plan::worst {figures key kind corners} {
    set found {}
    dict for {corner values} $figures {
        if {[llength $corners] && $corner ni $corners} continue
        if {![dict exists $values $key]} {
            fail $key "is missing at $corner"
        }
        set value [dict get $values $key]
        if {![string is double -strict $value] || $value != $value} {
            fail $key "is not a number at $corner: '$value'"
        }
        if {$found eq {} || ($kind eq "min" ? $value < [lindex $found 1] : $value > [lindex $found 1])} {
            set found [list $corner $value]
        }
    }
    if {$found eq {}} {
        fail $key "has no corner among [join $corners {, }]"
    }
    return $found
}

# A budget figure as printed: four digits, or whole units from 10,000 up,
# where four digits would hide the units digit.
proc dashpair::plan::figure {value} {
    format [expr {abs($value) >= 1e4 ? "%.0f" : "%.4g"}] $value
}

# Each line is {name key min|max limit corners}; returns the lines with
# their worst corner and figure, and 1 where the figure is past the limit.
# A line past its limit stops unless LISTED names it. A listed line that
# holds stops too, because its pending row must then be dropped.
proc dashpair::plan::hold {lines figures {listed {}}} {
    set held {}
    foreach line [judge $lines $figures] {
        lassign $line name key kind limit corner value past
        set bound "[expr {$kind eq "min" ? "at least" : "at most"}] $limit"
        if {$past && $name ni $listed} {
            return -code error -errorcode [list DASHPAIR BUDGET $name] \
                "plan: budget line $name fails at $corner: $key is [figure $value], $bound"
        }
        if {!$past && $name in $listed} {
            return -code error -errorcode [list DASHPAIR BUDGET $name] \
                "plan: budget line $name holds at $corner ($key is [figure $value], $bound), so its row unbuilt:budget:$name must leave signoff/pending"
        }
        lappend held [concat [lrange $line 0 5] $past]
    }
    return $held
}

# The budget lines that the pending list holds as unmet, one row
# unbuilt:budget:NAME each. A row that names no line of the plan stops.
proc dashpair::plan::listed {path} {
    variable corner_lines
    variable static_lines
    set names [lmap line [concat $corner_lines $static_lines] {lindex $line 0}]
    set listed {}
    dict for {key reason} [dashpair::pending::read $path] {
        if {![regexp {^unbuilt:budget:(.*)$} $key -> name]} continue
        if {$name ni $names} {
            fail pending "row $key of $path names no budget line of the plan"
        }
        lappend listed $name
    }
    return $listed
}

# Every line with its worst corner and figure, and 1 where that figure is
# past the limit, without stopping: for a study of several sizings.
proc dashpair::plan::judge {lines figures} {
    set judged {}
    foreach line $lines {
        lassign $line name key kind limit corners
        if {$kind ni {min max}} {
            fail $name "must be a min or a max line, got '$kind'"
        }
        lassign [worst $figures $key $kind $corners] corner value
        set past [expr {$kind eq "min" ? $value < $limit : $value > $limit}]
        lappend judged [list $name $key $kind $limit $corner $value $past]
    }
    return $judged
}
