# ==============================================================================
# corners.tcl : amplifier operating point, AC and common-mode loop per corner
# ==============================================================================
# This namespace has its own proc named list, so every call of Tcl's list
# command in it is written ::list.
namespace eval dashpair::corners {
    variable corners {
        tt          tt  27   typ  typ
        ss_hot      ss  85   wcs  wcs
        ff_cold     ff  -40  bcs  bcs
        sf          sf  27   typ  typ
        fs          fs  27   typ  typ
        ss_cold     ss  -40  wcs  wcs
        ff_hot      ff  85   bcs  bcs
        ss_hot_bcs  ss  85   bcs  bcs
        ff_cold_wcs ff  -40  wcs  wcs
    }
    variable supplies {1.08 1.2}

    variable devices {XM1A XM1B XM2A XM2B XM3A XM3B XM4A XM4B XM5 XM6A XM6B XM6C XM7 XM8}
    variable groups  {RCA RCB CCA CCB RMA RMB CMA CMB RDS RDR RDH}
    variable reads   {vgs vgs vds vds vdsat vdss id ids gm gm gds gds}

    variable load    2e-12
    variable sweep   {dec 50 10 10g}
    variable timeout 600
    variable runs    {ac cc_half rc0 cm}
}

proc dashpair::corners::fail {message} {
    return -code error -errorcode {DASHPAIR CORNERS} "corners: $message"
}

proc dashpair::corners::list {} {
    variable corners
    variable supplies
    set result {}
    foreach {name process temp res cap} $corners {
        foreach vdd $supplies {
            lappend result [dict create name $name process $process temp $temp res $res cap $cap vdd $vdd]
        }
    }
    return $result
}

proc dashpair::corners::key {corner} {
    return "[dict get $corner name]/[dict get $corner vdd]"
}

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
# Element letters with a fixed count of nodes; subcircuit calls take every
# field before the subcircuit name.
namespace eval dashpair::corners {
    variable node_counts {R 2 C 2 L 2 V 2 I 2}
}

proc dashpair::corners::nodes_of {fields} {
    variable node_counts
    set letter [string toupper [string index [lindex $fields 0] 0]]
    if {$letter eq "X"} {
        set last [expr {[llength $fields] - 1}]
        for {set n 1} {$n < [llength $fields]} {incr n} {
            if {[string first = [lindex $fields $n]] >= 0} {
                set last [expr {$n - 1}]
                break
            }
        }
        return [::list 1 [expr {$last - 1}]]
    }
    if {[dict exists $node_counts $letter]} {
        return [::list 1 [dict get $node_counts $letter]]
    }
    fail "cannot read the nodes of element [lindex $fields 0]"
}

# The netlist as a dict: lines before and after the fdamp body, the body's
# lines, the ports, the VBP diode and every element by upper-case name.
proc dashpair::corners::parse {text} {
    if {![regexp -line {^\*\s*vbp diode:\s*(.*?)\s*$} $text -> diode]} {
        fail "the netlist has no '* vbp diode: sg13_lv_pmos w=... l=... ng=...' line"
    }
    set fields [regexp -all -inline {\S+} $diode]
    if {[lindex $fields 0] ne "sg13_lv_pmos"} {
        fail "the vbp diode is not an sg13_lv_pmos: '$diode'"
    }
    set given {}
    foreach field [lrange $fields 1 end] {
        if {![regexp {^(w|l|ng|m)=([0-9.]+(e[-+]?[0-9]+)?)(u|n)?$} $field -> name value]
                || ![string is double -strict $value] || $value <= 0 || $name in $given} {
            fail "the vbp diode line is garbled at '$field': '$diode'"
        }
        lappend given $name
    }
    set diode [join $fields]
    foreach name {w l ng} {
        if {$name ni $given} {
            fail "the vbp diode line has no $name: '$diode'"
        }
    }

    # continuation lines joined
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines [string trimright $line]
        }
    }
    set first [lsearch -regexp -nocase $lines {^\.subckt\s+fdamp\s}]
    if {$first < 0} {
        fail "the netlist has no .subckt fdamp"
    }
    set last -1
    for {set n $first} {$n < [llength $lines]} {incr n} {
        if {[regexp -nocase {^\.ends\M} [lindex $lines $n]]} {
            set last $n
            break
        }
    }
    if {$last < 0} {
        fail "the fdamp subcircuit has no .ends"
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $first]] 2 end]
    set body [lrange $lines $first+1 $last-1]
    set elements [dict create]
    foreach line $body {
        if {[regexp {^\s*([*.]|$)} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $fields 0]]
        if {[dict exists $elements $name]} {
            fail "element $name appears twice in fdamp"
        }
        lassign [nodes_of $fields] from to
        dict set elements $name [dict create fields $fields nodes [lrange $fields $from $to]]
    }
    return [dict create text $text head [lrange $lines 0 $first] body $body tail [lrange $lines $last end] \
        ports $ports diode $diode elements $elements]
}

# Instances of a passive, drawn whole (XRCA) or in units (XRCA_1 ...).
proc dashpair::corners::group {netlist name} {
    set found {}
    foreach element [dict keys [dict get $netlist elements]] {
        if {[regexp "^X${name}(_\[0-9\]+)?\$" $element]} {
            lappend found $element
        }
    }
    return [lsort -dictionary $found]
}

proc dashpair::corners::check {netlist} {
    variable devices
    variable groups
    foreach name $devices {
        if {![dict exists $netlist elements $name]} {
            fail "fdamp has no $name"
        }
    }
    foreach name $groups {
        if {[llength [group $netlist $name]] == 0} {
            fail "fdamp has no X$name"
        }
    }
}

proc dashpair::corners::read_netlist {path} {
    if {![file exists $path]} {
        fail "no netlist at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set netlist [parse $text]
    check $netlist
    return $netlist
}

proc dashpair::corners::node {netlist element position} {
    return [lindex [dict get $netlist elements $element nodes] $position]
}

# ------------------------------------------------------------------------------
# Netlist copies
# ------------------------------------------------------------------------------
proc dashpair::corners::text {netlist} {
    return [join [concat [dict get $netlist head] [dict get $netlist body] [dict get $netlist tail]] \n]\n
}

# Every body line through a command prefix given the split fields; the
# command returns the lines that replace it.
proc dashpair::corners::edit {netlist command} {
    set body {}
    foreach line [dict get $netlist body] {
        if {[regexp {^\s*([*.]|$)} $line]} {
            lappend body $line
            continue
        }
        lappend body {*}[{*}$command [regexp -all -inline {\S+} $line]]
    }
    dict set netlist body $body
    return $netlist
}

# Each CC unit gets m=0.5 (m times 0.5 where it has one already). ngspice
# scales the unit's capacitance exactly by m, and its 55 mOhm plate
# resistance by 1/m.
proc dashpair::corners::halve_cc {netlist} {
    set units [concat [group $netlist CCA] [group $netlist CCB]]
    return [edit $netlist [::list apply {{units fields} {
        if {[string toupper [lindex $fields 0]] ni $units} {
            return [::list [join $fields]]
        }
        set index [lsearch -regexp -nocase $fields {^m=}]
        if {$index < 0} {
            return [::list "[join $fields] m=0.5"]
        }
        set m [string range [lindex $fields $index] 2 end]
        if {![string is double -strict $m]} {
            return -code error "corners: cannot halve [lindex $fields 0], its m is '$m'"
        }
        return [::list [join [lreplace $fields $index $index "m=[expr {$m * 0.5}]"]]]
    }} $units]]
}

# The RC units of both sides are removed and their nodes joined; the joined
# node keeps the port's name (OUTP, OUTN).
proc dashpair::corners::short_rc {netlist} {
    set ports [string toupper [dict get $netlist ports]]
    set removed {}
    set rename [dict create]
    foreach side {RCA RCB} {
        set nodes {}
        foreach unit [group $netlist $side] {
            lappend removed $unit
            foreach node [lrange [dict get $netlist elements $unit nodes] 0 1] {
                if {[string toupper $node] ni [string toupper $nodes]} {
                    lappend nodes $node
                }
            }
        }
        set kept [lmap node $nodes {expr {[string toupper $node] in $ports ? $node : [continue]}}]
        if {[llength $kept] > 1} {
            fail "X$side joins the ports [join $kept {, }], which RC = 0 would short"
        }
        set target [expr {[llength $kept] ? [lindex $kept 0] : [lindex $nodes 0]}]
        foreach node $nodes {
            dict set rename [string toupper $node] $target
        }
    }
    return [edit $netlist [::list apply {{removed rename fields} {
        if {[string toupper [lindex $fields 0]] in $removed} {
            return {}
        }
        lassign [dashpair::corners::nodes_of $fields] from to
        for {set n $from} {$n <= $to} {incr n} {
            set node [string toupper [lindex $fields $n]]
            if {[dict exists $rename $node]} {
                lset fields $n [dict get $rename $node]
            }
        }
        return [::list [join $fields]]
    }} $removed $rename]]
}

# Two breaks of the common-mode loop, each a 0 V source in series with a
# 0 A source beside it, so the operating point is the netlist's own: at the
# M6C drain (forward side d7, the M7 diode) and at the M6C gate (forward
# side the gate, return side the sense node cms).
proc dashpair::corners::probe {netlist} {
    set existing [string toupper [concat {*}[lmap {name element} [dict get $netlist elements] {dict get $element nodes}]]]
    foreach node {cmprobe_drain cmprobe_gate} {
        if {[string toupper $node] in $existing} {
            fail "fdamp already has a node $node"
        }
    }
    set drain [node $netlist XM6C 0]
    set gate [node $netlist XM6C 1]
    set netlist [edit $netlist [::list apply {{fields} {
        if {[string toupper [lindex $fields 0]] eq "XM6C"} {
            lset fields 1 cmprobe_drain
            lset fields 2 cmprobe_gate
        }
        return [::list [join $fields]]
    }}]]
    dict set netlist body [concat [dict get $netlist body] [::list \
        "* common-mode loop probes" \
        "Vcmdrain $drain cmprobe_drain 0 ac 0" \
        "Icmdrain 0 $drain 0 ac 0" \
        "Vcmgate cmprobe_gate $gate 0 ac 0" \
        "Icmgate 0 cmprobe_gate 0 ac 0"]]
    return [dict create netlist $netlist breaks [dict create \
        drain [dict create forward $drain return cmprobe_drain source vcmdrain current icmdrain] \
        gate [dict create forward cmprobe_gate return $gate source vcmgate current icmgate]]]
}

proc dashpair::corners::write {path content} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $content
    close $handle
    return $path
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
proc dashpair::corners::bench {corner netlist diode differential run} {
    variable load
    dict with corner {}
    set input [expr {$differential ? {ac 0.5} : {}}]
    set inverted [expr {$differential ? {ac -0.5} : {}}]
    return [::list "* fdamp at $name, $vdd V: $run" \
        ".lib cornerMOSlv.lib mos_$process" ".lib cornerRES.lib res_$res" ".lib cornerCAP.lib cap_$cap" ".temp $temp" \
        ".include [file normalize $netlist]" \
        "Vdd   vdd  0    $vdd" \
        "Iref  vbp  0    10u" \
        "XVBP  vbp  vbp  vdd  vdd  $diode" \
        "Vocm  vocm 0    [expr {$vdd / 2.0}]" \
        "Vinp  inp  0    dc 0.3 $input" \
        "Vinn  inn  0    dc 0.3 $inverted" \
        "Clp   outp 0    $load" \
        "Cln   outn 0    $load" \
        "xdut  vdd 0 inp inn outp outn vocm vbp fdamp"]
}

proc dashpair::corners::finish {lines control} {
    return [join [concat $lines [::list .control "set num_threads=1"] $control [::list .endc .end]] \n]
}

# Operating point of every device, the model's values, the supply current
# and the output common mode; then the differential sweep.
proc dashpair::corners::ac_deck {corner netlist parsed} {
    variable devices
    variable reads
    variable sweep
    set control {op}
    foreach device $devices {
        set fields [dict get $parsed elements $device fields]
        set model n[lindex $fields [expr {[llength [dict get $parsed elements $device nodes]] + 1}]]
        set path [string tolower "xdut.$device.$model"]
        foreach {label variable} $reads {
            set vector [string tolower "op_${device}_$label"]
            lappend control "let $vector = @n.$path\[$variable\]" "echo device $device $label = \$&$vector"
        }
    }
    set counts [dashpair::model::passive_counts [dict get $parsed text]]
    lappend control {*}[dashpair::model::op_lines xdut $counts]
    set first [string tolower [node $parsed XM1A 0]]
    set second [string tolower [node $parsed XM1B 0]]
    lappend control "let idd = -i(vdd)" "echo idd = \$&idd" \
        "let out_cm = (v(outp) + v(outn)) / 2" "echo out_cm = \$&out_cm" \
        "let vocm_dc = v(vocm)" "echo vocm = \$&vocm_dc" \
        "ac $sweep" "let h = v(outp) - v(outn)" "let first = v(xdut.$first) - v(xdut.$second)" \
        "wrdata differential.txt h" "wrdata first.txt first"
    return [finish [bench $corner $netlist [dict get $parsed diode] 1 ac] $control]
}

proc dashpair::corners::variant_deck {corner netlist diode run} {
    variable sweep
    return [finish [bench $corner $netlist $diode 1 $run] [::list \
        "ac $sweep" "let h = v(outp) - v(outn)" "wrdata differential.txt h"]]
}

# Four sweeps: at each break a voltage and then a current injection. After
# each, the forward and return node voltages and the currents into the
# forward and return sides, taken in double precision before writing.
proc dashpair::corners::cm_deck {corner netlist diode breaks} {
    variable sweep
    set control {op}
    dict for {break where} $breaks {
        dict with where {}
        set probe "v.xdut.$source"
        foreach {injection element} [::list voltage "@v.xdut.$source" current "@i.xdut.$current"] {
            lappend control "alter $element\[acmag\] = 1" "ac $sweep" "alter $element\[acmag\] = 0"
            lappend control "let vx = v(xdut.$forward)" "let vy = v(xdut.$return)"
            if {$injection eq "voltage"} {
                lappend control "let ix = -i($probe)"
            } else {
                lappend control "let ix = 1 - i($probe)"
            }
            lappend control "let iy = i($probe)"
            foreach vector {vx vy ix iy} {
                lappend control "wrdata ${break}_${injection}_$vector.txt $vector"
            }
        }
    }
    return [finish [bench $corner $netlist $diode 0 cm] $control]
}

# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------
# ngspice reports a failed let, a lost vector or a stalled operating point on
# a line of its own and still exits with 0, so its log is searched as well.
# A singular matrix on the first Newton step is not one of them: ngspice goes
# on to gmin stepping, and only a failed stepping stalls the point.
namespace eval dashpair::corners {
    variable troubles {(?i)^\s*error|error:|aborted|too small|checkvalid|not available|stepping failed|no such}
}

proc dashpair::corners::trouble {output} {
    variable troubles
    foreach line [split $output \n] {
        if {[regexp $troubles $line]} {
            return [string trim $line]
        }
    }
    return {}
}

proc dashpair::corners::start {job} {
    global env
    variable state
    dict with job {}
    file delete -force $folder
    file mkdir $folder
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists $init]} {
        fail "the kit's .spiceinit is missing ($init)"
    }
    file copy -force $init [file join $folder .spiceinit]
    set handle [open [file join $folder .spiceinit] a]
    puts $handle "set num_threads=1"
    close $handle
    write [file join $folder deck.spice] $deck\n

    # stderr is kept apart from the buffered stdout, as in dashpair::sim::run,
    # and follows it in the output
    set here [pwd]
    cd $folder
    set failed [catch {open |[::list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.spice 2> stderr.txt] r} channel]
    cd $here
    if {$failed} {
        fail "$label: ngspice did not start: $channel"
    }
    fconfigure $channel -blocking 0
    set state(output,$channel) {}
    dict set state(running) $channel [dict create job $job \
        timer [after [expr {$dashpair::corners::timeout * 1000}] [::list dashpair::corners::expire $channel]]]
    fileevent $channel readable [::list dashpair::corners::collect $channel]
}

proc dashpair::corners::collect {channel} {
    variable state
    append state(output,$channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message options]
    set entry [dict get $state(running) $channel]
    after cancel [dict get $entry timer]
    dict unset state(running) $channel
    set job [dict get $entry job]
    set output $state(output,$channel)
    unset state(output,$channel)
    set errors [file join [dict get $job folder] stderr.txt]
    if {[file exists $errors]} {
        set handle [open $errors]
        append output \n [read $handle]
        close $handle
    }
    write [file join [dict get $job folder] run.log] $output
    set problem [trouble $output]
    if {$problem eq {} && $failed && [lindex [dict get $options -errorcode] 0] ne "NONE"} {
        set problem "ngspice exited with an error: [lindex [split [string trim $output] \n] end]"
    }
    if {$problem ne {}} {
        lappend state(failures) "[dict get $job label] ([dict get $job folder]): $problem"
    } else {
        dict set state(outputs) [dict get $job label] $output
    }
    incr state(done)
}

proc dashpair::corners::expire {channel} {
    variable state
    variable timeout
    set entry [dict get $state(running) $channel]
    catch {exec kill {*}[pid $channel]}
    catch {close $channel}
    dict unset state(running) $channel
    set job [dict get $entry job]
    lappend state(failures) "[dict get $job label] ([dict get $job folder]): no result in $timeout s"
    incr state(done)
}

# Jobs are dicts of label, folder and deck. Every output comes back by label;
# after a failure no further job is started, and those running are awaited.
proc dashpair::corners::execute {jobs count} {
    variable state
    if {![string is integer -strict $count] || $count < 1} {
        fail "the number of runs side by side must be a whole number above 0, got '$count'"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on the PATH"
    }
    array unset state
    array set state {running {} failures {} outputs {} done 0}
    set waiting $jobs
    for {set round 0} {$round <= 2 * [llength $jobs]} {incr round} {
        while {[llength $waiting] && [dict size $state(running)] < $count && ![llength $state(failures)]} {
            if {[catch {start [lindex $waiting 0]} message]} {
                lappend state(failures) $message
            }
            set waiting [lrange $waiting 1 end]
        }
        if {[dict size $state(running)] == 0} break
        vwait ::dashpair::corners::state(done)
    }
    if {[dict size $state(running)]} {
        fail "runs still going after [llength $jobs] results"
    }
    if {[llength $state(failures)]} {
        fail [join $state(failures) "\n"]
    }
    return $state(outputs)
}

# ------------------------------------------------------------------------------
# Complex arithmetic on responses
# ------------------------------------------------------------------------------
proc dashpair::corners::response {folder name label} {
    if {[catch {dashpair::acfit::read [file join $folder $name]} points]} {
        fail "$label: $points"
    }
    return $points
}

proc dashpair::corners::add {a b} {
    return [::list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc dashpair::corners::subtract {a b} {
    return [::list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc dashpair::corners::multiply {a b} {
    return [dashpair::model::complex_multiply $a $b]
}

proc dashpair::corners::divide {a b} {
    return [dashpair::model::complex_divide $a $b]
}

# ------------------------------------------------------------------------------
# Return ratio
# ------------------------------------------------------------------------------
# Middlebrook's double injection, both injections made at one probe as Tian
# does. With vx, vy the forward and return node voltages and ix, iy the
# currents into the forward and return sides:
#   Tv = -vy/vx under the voltage injection
#   Ti =  iy/ix under the current injection
#   T  = (Tv Ti - 1) / (Tv + Ti + 2)
# The two runs also give the admittance matrix of the two sides, I = Y V.
# Y11 + Y22 is the break node's admittance with the loop's own transfer Y21
# left out; its pole is where its phase reaches 45 degrees.
proc dashpair::corners::return_ratio {voltage current} {
    foreach name {vx vy ix iy} {
        set v1 [dict get $voltage $name]
        set v2 [dict get $current $name]
        if {[llength $v1] != [llength $v2]} {
            fail "the two injections hold [llength $v1] and [llength $v2] points"
        }
    }
    set ratio {}
    set node {}
    foreach x1 [dict get $voltage vx] y1 [dict get $voltage vy] i1 [dict get $voltage ix] j1 [dict get $voltage iy] \
            x2 [dict get $current vx] y2 [dict get $current vy] i2 [dict get $current ix] j2 [dict get $current iy] {
        set f [lindex $x1 0]
        foreach other [::list $y1 $i1 $j1 $x2 $y2 $i2 $j2] {
            if {abs([lindex $other 0] / $f - 1) > 1e-6} {
                fail "the injections' frequencies differ at $f Hz"
            }
        }
        lassign [lmap point [::list $x1 $y1 $i1 $j1 $x2 $y2 $i2 $j2] {lrange $point 1 2}] vx1 vy1 ix1 iy1 vx2 vy2 ix2 iy2
        set tv [divide [::list [expr {-[lindex $vy1 0]}] [expr {-[lindex $vy1 1]}]] $vx1]
        set ti [divide $iy2 $ix2]
        set t [divide [subtract [multiply $tv $ti] {1.0 0.0}] [add [add $tv $ti] {2.0 0.0}]]
        lappend ratio [concat $f $t]

        # Y = I V^-1, V and I with a column per injection
        set determinant [subtract [multiply $vx1 $vy2] [multiply $vx2 $vy1]]
        set y11 [divide [subtract [multiply $ix1 $vy2] [multiply $ix2 $vy1]] $determinant]
        set y22 [divide [subtract [multiply $iy2 $vx1] [multiply $iy1 $vx2]] $determinant]
        lappend node [concat $f [add $y11 $y22]]
    }
    return [dict create ratio $ratio node $node]
}

proc dashpair::corners::node_pole {points} {
    set previous {}
    foreach point $points {
        lassign $point f re im
        if {$re <= 0} {
            fail "the break node's conductance is [format %.3g $re] S at [format %.4g $f] Hz"
        }
        set angle [expr {atan2($im, $re) * 180 / acos(-1)}]
        if {$previous ne {} && [lindex $previous 1] < 45 && $angle >= 45} {
            lassign $previous f0 a0
            set share [expr {(45 - $a0) / ($angle - $a0)}]
            return [expr {10 ** (log10($f0) + $share * (log10($f) - log10($f0)))}]
        }
        set previous [::list $f $angle]
    }
    fail "the break node's admittance reaches no 45 degrees up to [lindex $points end 0] Hz"
}

# ------------------------------------------------------------------------------
# Figures of one corner
# ------------------------------------------------------------------------------
proc dashpair::corners::number {output name label} {
    if {[catch {dashpair::sim::figure $output $name} value]} {
        fail "$label: $value"
    }
    return $value
}

proc dashpair::corners::decibels {value} {
    return [expr {20 * log10($value)}]
}

proc dashpair::corners::figures {corner folders outputs parsed} {
    variable devices
    variable reads
    variable load
    set key [key $corner]
    set figures $corner

    # differential response
    set label "$key run ac"
    set output [dict get $outputs $label]
    set points [response [dict get $folders ac] differential.txt $label]
    if {[catch {dashpair::acfit::crossing $points} crossing]} {
        fail "$label: $crossing"
    }
    if {abs([lindex $points 0 0] - 10) > 1e-6} {
        fail "$label: the sweep starts at [lindex $points 0 0] Hz, not 10 Hz"
    }
    dict set figures gain_db [dict get $crossing gain_db]
    dict set figures ugf_mhz [expr {[dict get $crossing ugf_hz] / 1e6}]
    dict set figures pm_deg [dict get $crossing pm_deg]
    set first [lrange [lindex [response [dict get $folders ac] first.txt $label] 0] 1 2]
    set whole [lrange [lindex $points 0] 1 2]
    set first_gain [dashpair::model::magnitude $first]
    dict set figures first_stage_db [decibels $first_gain]
    dict set figures second_stage_db [decibels [expr {[dashpair::model::magnitude $whole] / $first_gain}]]

    # supply and common mode
    set idd [number $output idd $label]
    if {$idd <= 0} {
        fail "$label: the supply current is [format %.3g $idd] A"
    }
    dict set figures idd_ua [expr {$idd * 1e6}]
    dict set figures vocm_err_mv [expr {1e3 * ([number $output out_cm $label] - [number $output vocm $label])}]

    # devices
    set table [dict create]
    foreach device $devices {
        foreach {name variable} $reads {
            dict set table $device $name [expr {abs([number $output "device $device $name" $label])}]
        }
    }
    dict set figures devices $table
    foreach device {XM5 XM8} {
        dict set figures [string tolower [string range $device 1 end]]_headroom_mv \
            [expr {1e3 * ([dict get $table $device vds] - [dict get $table $device vdsat])}]
    }
    dict set figures gm1_id [expr {[dict get $table XM1B gm] / [dict get $table XM1B id]}]

    # variants
    foreach {run name} {cc_half pm_cc_half_deg rc0 pm_rc0_deg} {
        set label "$key run $run"
        if {[catch {dashpair::acfit::crossing [response [dict get $folders $run] differential.txt $label]} crossing]} {
            fail "$label: $crossing"
        }
        dict set figures $name [dict get $crossing pm_deg]
    }

    # common-mode loop
    set label "$key run cm"
    foreach break {drain gate} {
        set sides {}
        foreach injection {voltage current} {
            foreach vector {vx vy ix iy} {
                dict set sides $injection $vector [response [dict get $folders cm] ${break}_${injection}_$vector.txt $label]
            }
        }
        if {[catch {return_ratio [dict get $sides voltage] [dict get $sides current]} loop]} {
            fail "$label, break at the M6C $break: $loop"
        }
        set ratio [dict get $loop ratio]
        if {[lindex $ratio 0 1] <= 0} {
            fail "$label, break at the M6C $break: the return ratio is [format %.3g [lindex $ratio 0 1]] at [lindex $ratio 0 0] Hz, so the loop is not negative feedback"
        }
        if {[catch {dashpair::acfit::crossing $ratio} crossing]} {
            fail "$label, break at the M6C $break: $crossing"
        }
        set prefix [expr {$break eq "drain" ? "cm" : "cm_gate"}]
        dict set figures ${prefix}_pm_deg [dict get $crossing pm_deg]
        dict set figures ${prefix}_crossover_mhz [expr {[dict get $crossing ugf_hz] / 1e6}]
        dict set figures ${prefix}_gain_db [dict get $crossing gain_db]
        if {$break eq "drain"} {
            if {[catch {node_pole [dict get $loop node]} pole]} {
                fail "$label: $pole"
            }
            dict set figures m7_pole_mhz [expr {$pole / 1e6}]
        }
    }

    # model, fed from the same operating point
    set label "$key model"
    if {[catch {
        set values [dashpair::model::from_op [dict get $outputs "$key run ac"] $load]
        set model [dashpair::model::figures $values]
        set halved [dashpair::model::figures [dict replace $values CCB [expr {[dict get $values CCB] / 2.0}]]]
        set shorted [dashpair::model::figures [dict replace $values RCB 0.0]]
    } message]} {
        fail "$label: $message"
    }
    dict with values {}
    dict set figures model [dict create \
        gain_db [dict get $model gain_db] \
        ugf_mhz [expr {[dict get $model ugf_hz] / 1e6}] \
        pm_deg [dict get $model pm_deg] \
        pm_cc_half_deg [dict get $halved pm_deg] \
        pm_rc0_deg [dict get $shorted pm_deg] \
        first_stage_db [decibels [expr {$gm1B / ($gds1B + $gds2B + $gds6A)}]] \
        second_stage_db [decibels [expr {$gm3B / ($gds3B + $gds4B + 1.0 / $RM)}]] \
        poles [dict get $model poles] zeros [dict get $model zeros]]
    return $figures
}

# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------
# The variants and the probed copy are written once into FOLDER/netlists and
# each corner's four runs go in FOLDER/<name>_<vdd>/<run>. ONLY, when given,
# names the corners to run as name/vdd.
proc dashpair::corners::run {netlist folder {jobs 4} {only {}}} {
    set parsed [read_netlist $netlist]
    set diode [dict get $parsed diode]
    set netlist [file normalize $netlist]
    set folder [file normalize $folder]

    set copies [file join $folder netlists]
    foreach name {cc_half rc0 cm_probe} {
        if {[file join $copies fdamp_$name.spice] eq $netlist} {
            fail "the netlist sits where its copy fdamp_$name.spice would be written"
        }
    }
    set cc_half [write [file join $copies fdamp_cc_half.spice] [text [halve_cc $parsed]]]
    set rc0 [write [file join $copies fdamp_rc0.spice] [text [short_rc $parsed]]]
    set probed [probe $parsed]
    set cm [write [file join $copies fdamp_cm_probe.spice] [text [dict get $probed netlist]]]

    set selected {}
    set known {}
    foreach corner [list] {
        lappend known [key $corner]
        if {![llength $only] || [key $corner] in $only} {
            lappend selected $corner
        }
    }
    foreach name $only {
        if {$name ni $known} {
            fail "no corner $name; the corners are [join $known {, }]"
        }
    }

    set work {}
    set all_folders {}
    foreach corner $selected {
        set key [key $corner]
        set base [file join $folder "[dict get $corner name]_[dict get $corner vdd]"]
        set folders [dict create]
        foreach run $dashpair::corners::runs {
            dict set folders $run [file join $base $run]
        }
        dict set all_folders $key $folders
        lappend work \
            [dict create label "$key run ac" folder [dict get $folders ac] deck [ac_deck $corner $netlist $parsed]] \
            [dict create label "$key run cc_half" folder [dict get $folders cc_half] deck [variant_deck $corner $cc_half $diode cc_half]] \
            [dict create label "$key run rc0" folder [dict get $folders rc0] deck [variant_deck $corner $rc0 $diode rc0]] \
            [dict create label "$key run cm" folder [dict get $folders cm] deck [cm_deck $corner $cm $diode [dict get $probed breaks]]]
    }
    set outputs [execute $work $jobs]

    set results [dict create]
    foreach corner $selected {
        set key [key $corner]
        dict set results $key [figures $corner [dict get $all_folders $key] $outputs $parsed]
    }
    return $results
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
# One line a corner and supply, the model's figure after the slash.
proc dashpair::corners::table {results} {
    set columns {
        corner        %-17s
        gain_dB       %-14s
        stage_dB      %-11s
        ugf_MHz       %-12s
        pm_deg        %-12s
        cc/2_deg      %-12s
        rc0_deg       %-12s
        cm_pm         %-7s
        cm_MHz        %-7s
        cm_gate       %-7s
        m7_MHz        %-7s
        idd_uA        %-7s
        ocm_mV        %-7s
        m5/m8_mV      %-10s
        gm1/ID        %s
    }
    set formats [dict values $columns]
    set lines [::list [format [join $formats { }] {*}[dict keys $columns]]]
    dict for {key figures} $results {
        set model [dict get $figures model]
        set pair [::list apply {{format a b} {format "$format/$format" $a $b}}]
        lappend lines [format [join $formats { }] $key \
            [{*}$pair %.2f [dict get $figures gain_db] [dict get $model gain_db]] \
            [format %.1f+%.1f [dict get $figures first_stage_db] [dict get $figures second_stage_db]] \
            [{*}$pair %.2f [dict get $figures ugf_mhz] [dict get $model ugf_mhz]] \
            [{*}$pair %.1f [dict get $figures pm_deg] [dict get $model pm_deg]] \
            [{*}$pair %.1f [dict get $figures pm_cc_half_deg] [dict get $model pm_cc_half_deg]] \
            [{*}$pair %.1f [dict get $figures pm_rc0_deg] [dict get $model pm_rc0_deg]] \
            [format %.1f [dict get $figures cm_pm_deg]] \
            [format %.2f [dict get $figures cm_crossover_mhz]] \
            [format %.1f [dict get $figures cm_gate_pm_deg]] \
            [format %.2f [dict get $figures m7_pole_mhz]] \
            [format %.1f [dict get $figures idd_ua]] \
            [format %.2f [dict get $figures vocm_err_mv]] \
            [format %.0f/%.0f [dict get $figures m5_headroom_mv] [dict get $figures m8_headroom_mv]] \
            [format %.1f [dict get $figures gm1_id]]]
    }
    return [join $lines \n]
}
