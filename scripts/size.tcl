# ==============================================================================
# size.tcl : size the amplifier, write its netlist and sizes report
# ==============================================================================
# Usage: tclsh scripts/size.tcl ?-out DIR? ?-pending FILE? PARAMS ?JOBS ?netlist??
# DIR defaults to the project's root. Every file is written into a run
# folder and moved into place only once every budget line is judged, so a
# failed run leaves the last good sizes, netlist and report as they were.
# The word netlist stops once the netlist is written, as the planted faults
# need.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require dashpair
cd $root

proc stop {message} {
    puts stderr "size: $message"
    exit 1
}

set out .
set pending signoff/pending
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    switch -- $option {
        -out     {set out $value}
        -pending {set pending $value}
        default  {set argv [list]; break}
    }
}
if {[llength $argv] < 1 || [llength $argv] > 3 || ([llength $argv] == 3 && [lindex $argv 2] ne "netlist")} {
    puts stderr "usage: size.tcl ?-out DIR? ?-pending FILE? PARAMS ?JOBS ?netlist??"
    exit 2
}
lassign $argv params_path jobs stop
if {$jobs eq ""} {
    set jobs 4
}

# One run folder for the whole run, and another for the netlist alone, so
# that both can run side by side
set run [file join $out build size [expr {$stop eq "netlist" ? "netlist_run" : "run"}]]
file delete -force $run
file mkdir $run
set commit [dashpair::report::commit]

if {[catch {
    set params [dashpair::plan::read_params $params_path]
    set listed [expr {$stop eq "netlist" ? {} : [dashpair::plan::listed $pending]}]
    set sized [dashpair::plan::size $params {} $run/sizing]
} message]} {
    stop $message
}
puts "size: VGS(M1A) settled at [format %.4f [lindex [dict get $sized history] end]] V in [dict get $sized passes] passes"

# ------------------------------------------------------------------------------
# Sizes and netlist
# ------------------------------------------------------------------------------
set handle [open $run/fdamp.tcl w]
puts $handle "# fdamp : matched groups written by make size (scripts/size.tcl) from $params_path"
dict for {group dictionary} [dict get $sized groups] {
    set name [dict get $dictionary name]
    set primitive [dashpair::plan::primitive $dictionary]
    puts $handle "\ncell $name $primitive {"
    dict for {key value} [dict remove $dictionary name] {
        puts $handle [format "    %-9s %s" $key [expr {[llength $value] > 1 ? "{$value}" : $value}]]
    }
    puts $handle "}"
}
close $handle
set handle [open $run/fdamp.spice w]
puts $handle [dashpair::plan::netlist $sized $params_path]
puts $handle ".end"
close $handle

# Files of the run and where each one lands
set installed [list $run/fdamp.tcl [file join $out build sizes fdamp.tcl] \
    $run/fdamp.spice [file join $out build netlist fdamp.spice]]
proc install {installed} {
    foreach {from to} $installed {
        file mkdir [file dirname $to]
        file rename -force $from $to
    }
}
if {$stop eq "netlist"} {
    install $installed
    puts "size: wrote build/sizes/fdamp.tcl and build/netlist/fdamp.spice"
    exit 0
}
set netlist $run/fdamp.spice

# ------------------------------------------------------------------------------
# Lines of the sizes, before any corner is run
# ------------------------------------------------------------------------------
if {[catch {
    set parts [dashpair::plan::parts $netlist $params $run]
    lassign [dashpair::plan::static_figures $sized $params $parts] static footprints area
    set static_held [dashpair::plan::hold $dashpair::plan::static_lines $static $listed]
} message]} {
    stop $message
}

# ------------------------------------------------------------------------------
# Corners, offset and common-mode spread
# ------------------------------------------------------------------------------
if {[catch {dashpair::corners::run $netlist $run/corners $jobs} figures]} {
    stop $figures
}

if {[catch {
    set figures [dashpair::plan::derive $parts $figures]
    set held [concat [dashpair::plan::hold $dashpair::plan::corner_lines $figures $listed] $static_held]
} message]} {
    stop $message
}
set sizes [dict get $parts sizes]
set resistors [dict get $parts resistors]
set segment [dict get $parts segment]
lassign [dashpair::plan::spread $parts [dict get $figures tt/1.2 devices] [expr {[dict get $params vdd] / 2}]] offset ocm
set groups [dict get $sized groups]
set unmet {}
foreach line $held {
    lassign $line name key kind limit corner value past
    if {$past} {
        lappend unmet $name
        puts "size: budget line $name is unmet at $corner: $key is [dashpair::plan::figure $value], [expr {$kind eq "min" ? "at least" : "at most"}] $limit; $pending lists unbuilt:budget:$name"
    }
}
if {[llength $unmet]} {
    puts "size: every other budget line holds"
} else {
    puts "size: every budget line holds"
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
proc row {cells} {
    dashpair::report::row $cells
}
set lines [list "# fdamp sizes" "" \
    "This file is generated by \`make size\` (\`tclsh scripts/size.tcl $params_path\`, with \`tcl/dashpair/plan.tcl\`) at commit $commit; do not edit it." "" \
    "Every figure is from that run: the sizes from the device tables at tt and 27 °C, and the rest from one ngspice operating point and AC analysis of \`build/netlist/fdamp.spice\` at each corner and supply (\`tcl/dashpair/corners.tcl\`), with the model's figures of equations (1) to (17) beside the AC ones. VGS(M1A) settled at [format %.4f [lindex [dict get $sized history] end]] V after [dict get $sized passes] passes." "" \
    "## 1 Devices" "" \
    "The table below is the reference's Table 1 for this kit, at tt, 27 °C and 1.2 V. Voltages are magnitudes." "" \
    [row {device type "W (µm)" "L (µm)" fingers "VGS (V)" "VDS (V)" "VDS − VDSsat (mV)" "ID (µA)"}] [row [lrepeat 9 ---]]]
foreach name [lsort -dictionary [dict keys $sizes]] {
    set size [dict get $sizes $name]
    set bias [dict get $figures tt/1.2 devices X$name]
    lappend lines [row [list $name [dict get $size type] [dict get $size w] [dict get $size l] [dict get $size ng] \
        [format %.3f [dict get $bias vgs]] [format %.3f [dict get $bias vds]] \
        [format %.0f [expr {1000 * ([dict get $bias vds] - [dict get $bias vdsat])}]] [format %.2f [expr {1e6 * [dict get $bias id]}]]]]
}
set diode [dict get $sized diode]
set passives {rc rm rd cc cm}
set order "RCA and RCB, RMA, RMB and RDH, RDS and RDR, CCA and CCB, CMA and CMB"
if {[dict exists $groups rs]} {
    lappend passives rs
    append order ", RS7, RS2A and RS2B[expr {[llength [dict get $groups rs segments]] == 4 ? ", then RX7" : ""}]"
    set drop_text "M7, M2A and M2B stand on the source resistors RS7, RS2A and RS2B, which drop VR = [format %.1f [expr {1000 * [dict get $sized drop]}]] mV each at the sized currents (tt, 27 °C), and M7 and M2 are sized with their drains at VGS(M3) − VR."
    if {[llength [dict get $groups rs segments]] == 4} {
        append drop_text " RX7, equal to RS7, lies between the M7 gate and its drain, so that M7's drain sits VR below its gate as the drains of M2A and M2B sit VR below VGS(M3)."
    }
} else {
    set drop_text "M7, M2A and M2B have their sources on VSS."
}
lappend lines "" "The VBP diode, drawn in every bench and fed by 10 µA, is an sg13_lv_pmos of [dict get $diode w] µm × [dict get $diode l] µm with [dict get $diode ng] fingers. $drop_text The passives are given in the table below, with the units and value of each device of a group in the group's order ($order)." "" \
    [row {group "unit (µm)" units value}] [row [lrepeat 4 ---]]
foreach group $passives {
    set dictionary [dict get $groups $group]
    if {[dict exists $dictionary segments]} {
        set unit [switch -- $group {
            rc {dashpair::sizing::segment [dict get $params rc_w] [dict get $params rc_l] $run/segment_rc}
            rs {dashpair::sizing::segment [dict get $params rs_w] [dict get $params rs_l] $run/segment_rs}
            default {set segment}
        }]
        lappend lines [row [list [dict get $dictionary name] "[dict get $dictionary w] × [dict get $dictionary l] rppd" \
            [join [dict get $dictionary segments] {, }] \
            [join [lmap count [dict get $dictionary segments] {format "%.1f kΩ" [expr {$count * $unit / 1e3}]}] {, }]]]
    } else {
        set side [dict get $dictionary unit]
        lappend lines [row [list [dict get $dictionary name] "$side × $side cap_cmim" [dict get $dictionary units] \
            [format "%.3f pF" [expr {[dict get $dictionary units] * (1.5e-3 * $side * $side + 4e-5 * 4 * $side)}]]]]
    }
}

lappend lines "" "Each group is folded into the fewest rows whose drawing, ring included, fits the core width of [dict get $params core_w] µm, so that the bands of the twin groups stack as low as they can. The drawn sizes are given in the table below." "" \
    [row {group primitive rows "width (µm)" "height (µm)" "footprint (µm²)"}] [row [lrepeat 6 ---]]
foreach footprint $footprints {
    lassign $footprint name primitive rows width height
    lappend lines [row [list $name $primitive $rows [format %.2f $width] [format %.2f $height] [format %.0f [expr {$width * $height}]]]]
}
lappend lines [row [list total "" "" "" "" [format %.0f $area]]]

lappend lines "" "## 2 Corners" "" \
    "The tables below give each corner and supply. Gains, unity-gain frequency and margins are from AC, with the model's figure after the slash. The margins with CC halved and with RC = 0 preview the cc_halved and rc_shorted faults. The common-mode loop's return ratio is taken at the M6C drain, as the budget line names it, and at the M6C gate, which holds the whole loop; the M7-node pole is given as a multiple of the drain break's crossover." "" \
    [row {corner "gain (dB)" "stages (dB)" "UGF (MHz)" "PM (°)" "PM, CC/2 (°)" "PM, RC = 0 (°)"}] [row [lrepeat 7 ---]]
dict for {corner values} $figures {
    set model [dict get $values model]
    lappend lines [row [list $corner \
        [format "%.2f / %.2f" [dict get $values gain_db] [dict get $model gain_db]] \
        [format "%.1f + %.1f" [dict get $values first_stage_db] [dict get $values second_stage_db]] \
        [format "%.2f / %.2f" [dict get $values ugf_mhz] [dict get $model ugf_mhz]] \
        [format "%.1f / %.1f" [dict get $values pm_deg] [dict get $model pm_deg]] \
        [format "%.1f / %.1f" [dict get $values pm_cc_half_deg] [dict get $model pm_cc_half_deg]] \
        [format "%.1f / %.1f" [dict get $values pm_rc0_deg] [dict get $model pm_rc0_deg]]]]
}
lappend lines "" [row {corner "CM PM, drain (°)" "CM PM, gate (°)" "CM crossover (MHz)" "M7 pole / crossover" "M5, M8 headroom (mV)" "gm1/ID" "IDD (µA)" "OCM error (mV)" "σ offset (mV)" "σ OCM (mV)" "OCM margin (mV)"}] [row [lrepeat 12 ---]]
dict for {corner values} $figures {
    lappend lines [row [list $corner [format %.1f [dict get $values cm_pm_deg]] [format %.1f [dict get $values cm_gate_pm_deg]] \
        [format %.2f [dict get $values cm_crossover_mhz]] [format %.2f [dict get $values m7_ratio]] \
        [format "%.0f, %.0f" [dict get $values m5_headroom_mv] [dict get $values m8_headroom_mv]] \
        [format %.1f [dict get $values gm1_id]] [format %.1f [dict get $values idd_ua]] [format %.2f [dict get $values vocm_err_mv]] \
        [format %.2f [dict get $values offset_sigma_mv]] [format %.2f [dict get $values ocm_sigma_mv]] \
        [format %.2f [dict get $values ocm_margin_mv]]]]
}

lappend lines "" "The OCM margin is abs(OCM error) + 3.5 σ OCM, the budget's margin line. The table below splits the systematic OCM error by its cause (\`dashpair::pelgrom::ocm_systematic\`): each matched device whose drain sits at another voltage than its reference's carries gds times the difference, divided by 1 + gm r on a source resistor, with the weight the Pelgrom sum gives its current. The mirror term holds M2A and M2B against M7, the group term M6A and M6B against M6C, and the tail term M8 against M5; the last columns give the drain voltages behind the mirror and group terms and the OCM error of the operating point." "" \
    [row {corner "mirror (mV)" "group (mV)" "tail (mV)" "model (mV)" "simulated (mV)" "VDS M2A, M7 (V)" "VDS M6A, M6C (V)" "VDS M8, M5 (V)"}] [row [lrepeat 9 ---]]
dict for {corner values} $figures {
    set shares [dict get $values systematic shares]
    set bias [dict get $values devices]
    lappend lines [row [list $corner {*}[lmap group {mirror group tail} {format %.2f [expr {1000 * [dict get $shares $group]}]}] \
        [format %.2f [expr {1000 * [dict get $values systematic total]}]] [format %.2f [dict get $values vocm_err_mv]] \
        {*}[lmap {a b} {XM2A XM7 XM6A XM6C XM8 XM5} {format "%.3f, %.3f" [dict get $bias $a vds] [dict get $bias $b vds]}]]]
}

lappend lines "" "## 3 Budget" "" \
    "Each line of the budget is held at its worst corner and supply, or on the sizes, as the table below gives. A line past its limit stops \`make size\`, unless \`$pending\` holds its row unbuilt:budget:LINE; such a line is judged, printed as unmet and left open until it is met, when its row must be dropped. The line cm_phase_margin_gate is the project's own addition: the break at the M6C drain leaves the path through M6A and M6B closed, so the whole loop is held at the M6C gate too." "" \
    [row {line figure limit "worst at" value state}] [row [lrepeat 6 ---]]
foreach line $held {
    lassign $line name key kind limit corner value past
    lappend lines [row [list $name $key "[expr {$kind eq "min" ? "≥" : "≤"}] $limit" $corner [dashpair::plan::figure $value] \
        [expr {$past ? "unmet, listed in \`$pending\`" : "holds"}]]]
}

lappend lines "" "## 4 Offset and common-mode spread" "" \
    "The Pelgrom sums at tt, 27 °C and 1.2 V (\`tcl/dashpair/pelgrom.tcl\`) are split by group in the table below, each the root of the sum of squares of its threshold, mobility, length and width terms." "" \
    [row {figure group "σ (mV)"}] [row [lrepeat 3 ---]]
dict for {group sigma} [dict get $offset groups] {
    lappend lines [row [list offset $group [format %.3f [expr {1000 * $sigma}]]]]
}
lappend lines [row [list offset total [format %.3f [expr {1000 * [dict get $offset sigma]}]]]]
dict for {group sigma} [dict get $ocm groups] {
    lappend lines [row [list "output common mode" $group [format %.3f [expr {1000 * $sigma}]]]]
}
lappend lines [row [list "output common mode" total [format %.3f [expr {1000 * [dict get $ocm sigma]}]]]]

# 40 mismatch samples of the offset at tt and 1.08 V, closed loop
set seeds {}
for {set seed 1} {$seed <= 40} {incr seed} {
    lappend seeds $seed
}
if {[catch {dashpair::pelgrom::monte_carlo $netlist $seeds $run/mismatch 1.08} samples]} {
    stop $samples
}
set mean [expr {1000 * [dict get $samples offset mean]}]
set sigma [expr {1000 * [dict get $samples offset sigma]}]
set printed [dict get $figures tt/1.08 offset_sigma_mv]
set ocm_mean [expr {1000 * [dict get $samples ocm mean]}]
set ocm_sigma [expr {1000 * [dict get $samples ocm sigma]}]
set ocm_printed [dict get $figures tt/1.08 ocm_sigma_mv]
set ocm_error [dict get $figures tt/1.08 vocm_err_mv]
lappend lines "" "The 40 mismatch samples of the closed-loop offset bench at tt, 27 °C and 1.08 V (seeds 1 to 40, \`dashpair::pelgrom::monte_carlo\`) give the figures below, against the Pelgrom sum and the OCM error printed for tt/1.08 in section 2. The bench holds the differential loop closed, so each sample's output common mode is read at balance." "" \
    [row {figure "40 samples" "Pelgrom sum"}] [row [lrepeat 3 ---]] \
    [row [list "σ of offset (mV)" [format %.3f $sigma] [format %.3f $printed]]] \
    [row [list "mean of offset (mV)" [format %.3f $mean] "0"]] \
    [row [list "abs(mean) + 3σ of offset (mV)" [format %.3f [expr {abs($mean) + 3 * $sigma}]] [format %.3f [expr {3 * $printed}]]]] \
    [row [list "ratio of σ of offset" [format %.2f [expr {$sigma / $printed}]] ""]] \
    [row [list "σ of OCM error (mV)" [format %.3f $ocm_sigma] [format %.3f $ocm_printed]]] \
    [row [list "mean of OCM error (mV)" [format %.3f $ocm_mean] [format %.3f $ocm_error]]] \
    [row [list "abs(mean) + 3.5σ of OCM error (mV)" [format %.3f [expr {abs($ocm_mean) + 3.5 * $ocm_sigma}]] [format %.3f [dict get $figures tt/1.08 ocm_margin_mv]]]] \
    [row [list "ratio of σ of OCM error" [format %.2f [expr {$ocm_sigma / $ocm_printed}]] ""]]

# ------------------------------------------------------------------------------
# Studies
# ------------------------------------------------------------------------------
# The tables of a study as its make target last wrote them, and the commit
# it names in its first lines
proc study_tables {path} {
    if {![file readable $path]} {
        return {}
    }
    set handle [open $path]
    set study [split [string trimright [read $handle]] \n]
    close $handle
    set first [lsearch -glob $study |*]
    if {$first < 0} {
        stop "$path holds no table"
    }
    if {![regexp {at commit (\S+?)[;.,]?\s} [join [lrange $study 0 $first] \n] -> made]} {
        set made "a commit it does not name"
    }
    return [list $made [lrange $study $first end]]
}

# A section that copies a study's tables, or says that the study has not
# written them
proc study_section {title path target script attempts about} {
    set section [list "" "## $title" ""]
    set study [study_tables $path]
    if {![llength $study]} {
        return [concat $section [list "\`$target\` has not written \`$path\`, so no attempt is recorded here."]]
    }
    lassign $study made tables
    return [concat $section [list "The tables below are copied from \`$path\`, which \`$target\` (\`$script\`) wrote from \`$attempts\` on its last run at $made, outside CI. $about" ""] $tables]
}

lappend lines {*}[study_section "5 Output common-mode attempts" doc/fdamp_ocm_attempts.md "make study-ocm" \
    scripts/ocm_study.tcl fdamp/ocm_attempts.tcl \
    "Each attempt is \`fdamp/params.tcl\` with the changes of the first table, sized by the plan and run at every corner and supply as section 2 is; the second table gives the worst figure of the margin line and of the lines it must not break, with the corner where it falls, and names every line past its limit; the third splits each attempt's systematic error by cause. The attempt named chosen is the parameters of that commit."]
lappend lines {*}[study_section "6 Footprint attempts" doc/fdamp_footprint_attempts.md "make study-footprints" \
    scripts/footprint_study.tcl fdamp/footprint_attempts.tcl \
    "Each attempt is that commit's \`fdamp/params.tcl\` with the changes of the first table, sized by the plan and run at every corner and supply as section 2 is. The second table gives the drawn footprint of each group that an attempt changes and their sum, and the third gives every budget line's worst figure with the corner where it falls, marking each line past its limit."]

# ------------------------------------------------------------------------------
# Install
# ------------------------------------------------------------------------------
set handle [open $run/fdamp_sizes.md w]
puts $handle [join $lines \n]
close $handle
lappend installed $run/fdamp_sizes.md [file join $out doc fdamp_sizes.md]
install $installed
puts "size: wrote build/sizes/fdamp.tcl, build/netlist/fdamp.spice and doc/fdamp_sizes.md"
