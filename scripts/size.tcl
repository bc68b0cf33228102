# ==============================================================================
# size.tcl : size the amplifier, write its netlist and sizes report
# ==============================================================================
# Usage: tclsh scripts/size.tcl PARAMS [JOBS [netlist]]
# Writes build/sizes/fdamp.tcl, one primitive dictionary a matched group in
# the cell file's form, build/netlist/fdamp.spice, and doc/fdamp_sizes.md
# from the corner runs of that netlist. A budget line past its limit stops
# with an error that names the line, the corner and the figure. With the
# word netlist, it stops once the netlist is written, as the planted faults
# need.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require dashpair
cd $root

if {[llength $argv] < 1 || [llength $argv] > 3 || ([llength $argv] == 3 && [lindex $argv 2] ne "netlist")} {
    puts stderr "usage: size.tcl PARAMS [JOBS [netlist]]"
    exit 2
}
lassign $argv params_path jobs stop
if {$jobs eq ""} {
    set jobs 4
}

if {[catch {
    set params [dashpair::plan::read_params $params_path]
    set sized [dashpair::plan::size $params]
} message]} {
    puts stderr "size: $message"
    exit 1
}
puts "size: VGS(M1A) settled at [format %.4f [lindex [dict get $sized history] end]] V in [dict get $sized passes] passes"

# ------------------------------------------------------------------------------
# Sizes and netlist
# ------------------------------------------------------------------------------
file mkdir build/sizes build/netlist
set handle [open build/sizes/fdamp.tcl w]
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
set handle [open build/netlist/fdamp.spice w]
puts $handle [dashpair::plan::netlist $sized $params_path]
puts $handle ".end"
close $handle
puts "size: wrote build/sizes/fdamp.tcl and build/netlist/fdamp.spice"
if {$stop eq "netlist"} {
    exit 0
}

# ------------------------------------------------------------------------------
# Corners, offset and common-mode spread
# ------------------------------------------------------------------------------
if {[catch {dashpair::corners::run build/netlist/fdamp.spice build/size/corners $jobs} figures]} {
    puts stderr "size: $figures"
    exit 1
}

# Devices for the Pelgrom sums: sizes from the netlist, bias from a corner.
set handle [open build/netlist/fdamp.spice]
set netlist_text [read $handle]
close $handle
set sizes [dict create]
set resistors [dict create]
foreach line [split $netlist_text \n] {
    if {[regexp {^X(M\S+)\s.*sg13_lv_(nmos|pmos) w=([0-9.]+)u l=([0-9.]+)u ng=(\d+)} $line -> name type w l ng]} {
        dict set sizes $name [dict create type $type w $w l $l ng $ng]
    }
    # the sense and divider resistors, all of RM's unit segment
    if {[regexp {^X(RDS|RDR|RDH|RMA|RMB)_\d+\s.*rppd w=([0-9.]+)u l=([0-9.]+)u} $line -> name w l]} {
        if {![dict exists $resistors $name]} {
            dict set resistors $name [dict create w $w l 0.0 count 0]
        }
        dict set resistors $name l [expr {[dict get $resistors $name l] + $l}]
        dict set resistors $name count [expr {[dict get $resistors $name count] + 1}]
    }
}
set segment [dashpair::sizing::segment [dict get $params rm_w] [dict get $params rm_l] build/size/segment]
foreach name [dict keys $resistors] {
    dict set resistors $name r [expr {[dict get $resistors $name count] * $segment}]
}
proc spread {sizes resistors figures corner vocm} {
    set devices [dict create]
    dict for {name size} $sizes {
        set bias [dict get $figures $corner devices X$name]
        dict set devices $name [dict merge $size [dict create id [dict get $bias id] gm [dict get $bias gm]]]
    }
    set used [dict map {name resistor} $resistors {dict remove $resistor count}]
    return [list [dashpair::pelgrom::offset $devices] [dashpair::pelgrom::ocm $devices $used $vocm]]
}
dict for {corner values} $figures {
    lassign [spread $sizes $resistors $figures $corner [expr {[dict get $values vdd] / 2}]] offset ocm
    dict set figures $corner offset_sigma_mv [expr {1000 * [dict get $offset sigma]}]
    dict set figures $corner ocm_sigma_mv [expr {1000 * [dict get $ocm sigma]}]
    dict set figures $corner m7_ratio [expr {[dict get $values m7_pole_mhz] / [dict get $values cm_crossover_mhz]}]
    set least Inf
    dict for {device bias} [dict get $values devices] {
        set least [expr {min($least, 1000 * ([dict get $bias vds] - [dict get $bias vdsat]))}]
    }
    dict set figures $corner saturation_mv $least
    if {$corner eq "tt/1.2"} {
        set typical [list $offset $ocm]
    }
}

# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------
# Lines held at their worst corner, then lines of the sizes themselves.
set groups [dict get $sized groups]
set area 0.0
set footprints {}
dict for {group dictionary} $groups {
    set primitive [dashpair::plan::primitive $dictionary]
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
set corner_lines {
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
    {saturation           saturation_mv   min 0    {}}
}
set static_lines {
    {i2_low               i2_ua           min 45     {}}
    {i2_high              i2_ua           max 110    {}}
    {rm                   rm_kohm         min 200    {}}
    {divider_ratio        k               max 0.6    {}}
    {divider_leg          divider_leg_ua  max 5      {}}
    {m2_length            l2_um           min 2      {}}
    {m2_area              m2_area_um2     min 16     {}}
    {m7_area              m7_area_um2     min 16     {}}
    {input_pair_area      m1_area_um2     min 20     {}}
    {footprints           footprints_um2  max 13000  {}}
}
if {[catch {
    set held [concat [dashpair::plan::hold $corner_lines $figures] [dashpair::plan::hold $static_lines $static]]
} message]} {
    puts stderr "size: $message"
    exit 1
}
puts "size: every budget line holds"

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
proc row {cells} {
    return "| [join $cells { | }] |"
}
set lines [list "# fdamp sizes" "" \
    "This file is generated by \`make size\` (\`scripts/size.tcl\` and \`tcl/dashpair/plan.tcl\`) from \`$params_path\`; do not edit it. Every figure is from that run: the sizes from the device tables at tt and 27 °C, and the rest from one ngspice operating point and AC analysis of \`build/netlist/fdamp.spice\` at each corner and supply (\`tcl/dashpair/corners.tcl\`), with the model's figures of equations (1) to (17) beside the AC ones. VGS(M1A) settled at [format %.4f [lindex [dict get $sized history] end]] V after [dict get $sized passes] passes." "" \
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
lappend lines "" "The VBP diode, drawn in every bench and fed by 10 µA, is an sg13_lv_pmos of [dict get $diode w] µm × [dict get $diode l] µm with [dict get $diode ng] fingers. The passives are given in the table below, with the units and value of each device of a group in the group's order (RCA and RCB, RMA, RMB and RDH, RDS and RDR, CCA and CCB, CMA and CMB)." "" \
    [row {group "unit (µm)" units value}] [row [lrepeat 4 ---]]
foreach group {rc rm rd cc cm} {
    set dictionary [dict get $groups $group]
    if {[dict exists $dictionary segments]} {
        set unit [expr {$group eq "rc" ? [dashpair::sizing::segment [dict get $params rc_w] [dict get $params rc_l] build/size/segment_rc] : $segment}]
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
lappend lines "" [row {corner "CM PM, drain (°)" "CM PM, gate (°)" "CM crossover (MHz)" "M7 pole / crossover" "M5, M8 headroom (mV)" "gm1/ID" "IDD (µA)" "OCM error (mV)" "σ offset (mV)" "σ OCM (mV)"}] [row [lrepeat 11 ---]]
dict for {corner values} $figures {
    lappend lines [row [list $corner [format %.1f [dict get $values cm_pm_deg]] [format %.1f [dict get $values cm_gate_pm_deg]] \
        [format %.2f [dict get $values cm_crossover_mhz]] [format %.2f [dict get $values m7_ratio]] \
        [format "%.0f, %.0f" [dict get $values m5_headroom_mv] [dict get $values m8_headroom_mv]] \
        [format %.1f [dict get $values gm1_id]] [format %.1f [dict get $values idd_ua]] [format %.2f [dict get $values vocm_err_mv]] \
        [format %.2f [dict get $values offset_sigma_mv]] [format %.2f [dict get $values ocm_sigma_mv]]]]
}

lappend lines "" "## 3 Budget" "" \
    "Each line of the budget is held at its worst corner and supply, or on the sizes, as the table below gives. A line past its limit stops \`make size\`. The line cm_phase_margin_gate is the project's own addition: the break at the M6C drain leaves the path through M6A and M6B closed, so the whole loop is held at the M6C gate too." "" \
    [row {line figure limit "worst at" value}] [row [lrepeat 5 ---]]
foreach line $held {
    lassign $line name key kind limit corner value
    lappend lines [row [list $name $key "[expr {$kind eq "min" ? "≥" : "≤"}] $limit" $corner [format %.4g $value]]]
}

lassign $typical offset ocm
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
if {[catch {dashpair::pelgrom::monte_carlo build/netlist/fdamp.spice $seeds build/size/mismatch 1.08} samples]} {
    puts stderr "size: $samples"
    exit 1
}
set mean [expr {1000 * [dict get $samples offset mean]}]
set sigma [expr {1000 * [dict get $samples offset sigma]}]
set printed [dict get $figures tt/1.08 offset_sigma_mv]
lappend lines "" "The 40 mismatch samples of the closed-loop offset bench at tt, 27 °C and 1.08 V (seeds 1 to 40, \`dashpair::pelgrom::monte_carlo\`) give the figures below, against the Pelgrom sum printed for tt/1.08 in section 2." "" \
    [row {figure "40 samples" "Pelgrom sum"}] [row [lrepeat 3 ---]] \
    [row [list "σ of offset (mV)" [format %.3f $sigma] [format %.3f $printed]]] \
    [row [list "mean of offset (mV)" [format %.3f $mean] "0"]] \
    [row [list "abs(mean) + 3σ (mV)" [format %.3f [expr {abs($mean) + 3 * $sigma}]] [format %.3f [expr {3 * $printed}]]]] \
    [row [list "ratio of σ" [format %.2f [expr {$sigma / $printed}]] ""]]

set handle [open doc/fdamp_sizes.md w]
puts $handle [join $lines \n]
close $handle
puts "size: wrote doc/fdamp_sizes.md"
