# ==============================================================================
# fdamp_wiring_study.tcl : block figures with chosen nets' wiring at zero
# ==============================================================================
# Usage: tclsh scripts/fdamp_wiring_study.tcl GROUP...
# Each GROUP is a comma-separated list of nets, such as VSS or n1a,n1b, or *
# for every net. Writes doc/fdamp_wiring_study.md.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require dashpair
cd $root

proc stop {message} {
    puts stderr "fdamp_wiring_study: $message"
    exit 1
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

if {[llength $argv] < 1} {
    stop "usage: tclsh scripts/fdamp_wiring_study.tcl GROUP..."
}
set groups $argv

set extracted build/signoff/fdamp/netlists/fdamp.spice
set limits    signoff/fdamp.limits.toml
set study     build/study/fdamp
set document  doc/fdamp_wiring_study.md
set benches   {offset dc ac}
set vdd       1.2
set tolerance 1e-3
set jobs      2

# figure, then words, unit, decimals and the limit on a group's shift
set figures {
    offset.vos_mv   {offset                  mV   4  0.1}
    dc.vocm_err_mv  {{common-mode error}     mV   3  0.2}
    ac.gain_db      {gain                    dB   3  {}}
    ac.ugf_mhz      {{unity-gain frequency}  MHz  3  {}}
    ac.pm_deg       {{phase margin}          deg  3  0.5}
}
set wanted [dict keys $figures]

foreach path [concat [list $extracted $limits] [lmap bench $benches {string cat build/benches/$bench.spice}]] {
    if {![file exists $path]} {
        stop "$path is missing; run make and signoff run signoff/fdamp.toml --only pex first"
    }
}

# The benches carry the tt models and the typical resistors and capacitors
# in their own .lib lines, so the corner must be exactly that.
if {[catch {dashpair::wiring::corner $limits tt} corner]} {
    stop $corner
}
foreach {key value} {process tt res typ cap typ} {
    if {[dict get $corner $key] ne $value} {
        stop "corner tt of $limits has $key [dict get $corner $key], where the benches' .lib lines hold $value"
    }
}
set params [dict merge [dict get $corner params] [dict create vdd $vdd]]
set temp [format %g [dict get $corner temp]]
set commit [dashpair::report::commit]

# ------------------------------------------------------------------------------
# Copies
# ------------------------------------------------------------------------------
file delete -force $study
file mkdir $study
set lines [split [read_text $extracted] \n]
set copies [list [dict create label "as extracted" nets {} path $extracted count 0]]
foreach group $groups {
    set nets [split $group ,]
    if {[catch {dashpair::wiring::shorted $lines $nets $extracted} result]} {
        stop $result
    }
    lassign $result shorted count
    set path $study/wiring_[string map {, _ * all} $group].spice
    set handle [open $path w]
    puts $handle [join $shorted \n]
    close $handle
    lappend copies [dict create label [dashpair::wiring::label $nets] nets $nets path $path count $count]
}

# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------
# signoff sim extracts the layout again into its own run folder, and runs
# two benches at a time, as the study does.
puts "fdamp_wiring_study: signoff sim of [join $benches {, }] into $study/signoff"
if {[catch {dashpair::wiring::second signoff/fdamp.toml $benches $vdd $study/signoff $jobs} printed]} {
    stop $printed
}
if {[catch {dashpair::wiring::printed $printed tt $vdd $wanted} theirs]} {
    stop $theirs
}
set cells [glob -nocomplain $study/signoff/spec/ac/*/cells.spice]
if {[llength $cells] != 1} {
    stop "signoff sim left [llength $cells] netlists in $study/signoff/spec/ac, where one was expected"
}
set counts [dict create ours [dashpair::wiring::elements $extracted] theirs [dashpair::wiring::elements [lindex $cells 0]]]

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
set texts [dict create]
foreach bench $benches {
    dict set texts $bench [read_text build/benches/$bench.spice]
}
set runs {}
set index 0
foreach copy $copies {
    foreach bench $benches {
        lappend runs [dict create label $index/$bench folder $study/runs/copy$index/$bench \
            deck [dashpair::wiring::deck [dict get $texts $bench] [dict get $copy path] $params $temp]]
    }
    incr index
}
puts "fdamp_wiring_study: [llength $runs] runs, $jobs at a time"
if {[catch {dashpair::corners::execute $runs $jobs} outputs]} {
    stop $outputs
}

set index 0
foreach copy $copies {
    set output [dict create]
    foreach bench $benches {
        dict set output $bench [dict get $outputs $index/$bench]
    }
    if {[catch {dashpair::wiring::figures $output $wanted} values]} {
        stop "[dict get $copy label]: $values"
    }
    lset copies $index [dict set copy values $values]
    incr index
}
set base [dict get [lindex $copies 0] values]
set index 0
set judged [dict create]
foreach copy $copies {
    set shifts [dashpair::wiring::shifts [dict get $copy values] $base]
    lset copies $index [dict set copy shifts $shifts]
    if {$index > 0 && [dict get $copy nets] ne "*"} {
        dict set judged [dict get $copy label] $shifts
    }
    incr index
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
proc value {figure number} {
    format %.[lindex [dict get $::figures $figure] 2]f $number
}
proc shift {figure number} {
    format %+.[lindex [dict get $::figures $figure] 2]f $number
}

set head [format "%-22s %9s" copy resistors]
foreach figure $wanted {
    append head [format " %14s %10s" $figure shift]
}
puts $head
foreach copy $copies {
    set line [format "%-22s %9s" [dict get $copy label] [dict get $copy count]]
    foreach figure $wanted {
        append line [format " %14s %10s" [value $figure [dict get $copy values $figure]] \
            [shift $figure [dict get $copy shifts $figure]]]
    }
    puts $line
}

set findings {}
dict for {figure entry} $figures {
    lassign $entry words unit decimals limit
    if {$limit eq ""} continue
    lappend findings [dashpair::wiring::finding $judged $figure $limit $words $unit %+.${decimals}f]
}
set moving [dashpair::wiring::above $judged offset.vos_mv 0.1]
if {[llength $moving]} {
    set budget "Under the layout budget for the offset, the wiring of [join [lmap entry $moving {lindex $entry 0}] {, }] must therefore be redrawn."
} else {
    set budget "No net therefore has to be redrawn under the layout budget for the offset."
}
foreach sentence [concat $findings [list $budget]] {
    puts $sentence
}

set compared [dashpair::wiring::compared $base $theirs]
puts [format "%-16s %14s %14s %12s" figure study "signoff sim" relative]
foreach row $compared {
    lassign $row figure ours other difference
    puts [format "%-16s %14.7g %14s %12.2e" $figure $ours $other $difference]
}
set disagreeing [dashpair::wiring::disagreeing $compared $tolerance]
if {[llength $disagreeing]} {
    stop "the as-extracted figures differ from signoff sim's by more than $tolerance relative: [join $disagreeing {, }]"
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
proc row {cells} {
    dashpair::report::row $cells
}
proc counted {counts} {
    return "[dict get $counts Rw] wiring resistors, [dict get $counts Cw] wiring capacitors and [dict get $counts X] devices"
}

set quoted [lmap group $groups {expr {$group eq "*" ? "'*'" : $group}}]
set bench_params [join [lmap {key value} [dict get $corner params] {string cat "$key = $value"}] {, }]
set lines [list "# fdamp wiring study" "" \
    "This file is generated by \`make study-wiring\` (\`tclsh scripts/fdamp_wiring_study.tcl [join $quoted]\`) at commit $commit; do not edit it." "" \
    "The extracted \`fdamp\` differs from its schematic in its systematic offset, its output common-mode error and its loop figures, and part of each difference comes from the wiring that the layout adds. The study sets the wiring of one group of nets at a time to zero in the extracted netlist and runs the benches again, so that each shift of a figure can be laid to the nets that carry it. The layout budget asks that a net whose wiring moves the offset by more than 0.1 mV be redrawn." "" \
    "## 1 Method" "" \
    "The netlist is \`$extracted\`, written by \`signoff run signoff/fdamp.toml --only pex\`, with [counted [dict get $counts ours]]. A net's wiring is every resistor \`Rw\` with an end on the net or on one of its pieces, which the extraction names NET__piece, so that \`t1\` does not take the pieces of a net \`t10\`. In each copy the wiring resistors of one group are taken out and each of its nets is joined into one node, which sets that wiring to exactly zero. The last copy does so for every net. A group that holds no wiring resistor stops the study." "" \
    "The study of the reference cells sets the wiring to 1 mΩ instead. On the block that value left the ac bench's operating point unsolved on the n1a and n1b copy, where gmin stepping and source stepping failed and the run was stopped after 600 s without a result (a run of this study on 13d10af before it was committed), while the same copy with its nets joined solved. The likely cause is the 1000 S of each such resistor beside the microsiemens of the first stage's output nodes. Where both solved in that run, the two ways gave the same figures within 0.03 µV of offset, 0.3 µV of common-mode error and 0.0001 dB, MHz or degree." "" \
    "The offset, dc and ac benches (\`build/benches\`, netlisted from \`xschem/\`) run on the netlist as extracted and on every copy at tt, $temp °C and $vdd V, with the tt corner's bench parameters from \`$limits\` ($bench_params). Each bench and copy is one ngspice run, and two run at a time. A run that fails or prints no figure stops the study." "" \
    "## 2 Results" "" \
    "The table below gives, for each copy, the number of wiring resistors taken out, the systematic offset (\`offset.vos_mv\`), the output common-mode error (\`dc.vocm_err_mv\`), the differential gain (\`ac.gain_db\`), the unity-gain frequency (\`ac.ugf_mhz\`) and the phase margin (\`ac.pm_deg\`), each with its shift from the as-extracted line." "" \
    [row {copy resistors "offset (mV)" shift "CM error (mV)" shift "gain (dB)" shift "UGF (MHz)" shift "PM (°)" shift}] \
    [row [lrepeat 12 ---]]]
foreach copy $copies {
    set extracted_line [expr {[dict get $copy nets] eq ""}]
    set cells [list [dict get $copy label] [if {$extracted_line} {list} {dict get $copy count}]]
    foreach figure $wanted {
        lappend cells [value $figure [dict get $copy values $figure]]
        lappend cells [if {$extracted_line} {list} {shift $figure [dict get $copy shifts $figure]}]
    }
    lappend lines [row $cells]
}
lappend lines "" \
    "A group is named where it moves the offset by more than 0.1 mV, the common-mode error by more than 0.2 mV or the phase margin by more than 0.5°. The copy with every net joined is left out of this, since it moves every net at once." "" \
    [string map {" deg" °} [join [concat $findings [list $budget]]]] "" \
    "## 3 Comparison with signoff sim" "" \
    "The as-extracted line is checked against a second simulation, \`signoff sim signoff/fdamp.toml [join $benches] --corner tt --at vdd=$vdd --samples 0\`, which the study runs into \`$study/signoff\`. Its decks are the same benches with the same models, temperature and parameters. That command extracts the layout again in its own run folder, and Magic's extraction is not repeated line for line, so its netlist is a second extraction of the same GDS, with [counted [dict get $counts theirs]]. The table below gives each figure from the study and as signoff prints it, with their difference relative to signoff's, which must stay within $tolerance." "" \
    [row {figure study "signoff sim" "relative difference"}] [row [lrepeat 4 ---]]
foreach row $compared {
    lassign $row figure ours other difference
    lappend lines [row [list "`$figure`" [format %.7g $ours] $other [format %.1e $difference]]]
}
lappend lines "" "Every figure agrees within $tolerance."

dashpair::study::write $document $lines
puts "fdamp_wiring_study: wrote $document"
