# ==============================================================================
# area_table.tcl : area per kilohm and per picofarad of the passive cells
# ==============================================================================
# Usage: tclsh scripts/area_table.tcl CELLS REPORT OUTPUT
# The area is the sign-off figure CELL.area_um2 from REPORT, the outline of
# the GDS with dummies and ring. Each side's value comes from an ngspice run
# of the cell's schematic netlist in build/netlist at tt and 27 C.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require dashpair
cd $root

if {[llength $argv] != 3} {
    puts stderr "usage: area_table.tcl CELLS REPORT OUTPUT"
    exit 2
}
lassign $argv cells_path report_path output
if {![file exists $report_path]} {
    puts stderr "area_table: $report_path is missing; run make signoff first"
    exit 1
}
set handle [open $report_path]
set report [read $handle]
close $handle

# ------------------------------------------------------------------------------
# Values a side
# ------------------------------------------------------------------------------
# 100 mV across each resistor, the ring at ground; the mean of the end
# currents. A triple has a third resistor, C.
proc resistances {name netlist sides} {
    set lines [list "* $name resistance of each resistor" ".lib cornerRES.lib res_typ" ".include [file normalize $netlist]"]
    set ports {}
    set measures {}
    foreach side $sides {
        set lower [string tolower $side]
        lappend lines "V${lower}1 ${lower}1 0 0.65" "V${lower}2 ${lower}2 0 0.55"
        lappend ports ${lower}1 ${lower}2
        lappend measures "let r$lower = 0.1 / ((i(v${lower}2) - i(v${lower}1)) / 2) / 1000" "echo r${lower}_kohm = \$&r$lower"
    }
    lappend lines "xdut $ports 0 $name" ".control" "op" {*}$measures ".endc" ".end"
    set result [dashpair::sim::run [join $lines \n] build/area/$name]
    return [lmap side $sides {dashpair::sim::figure $result r[string tolower $side]_kohm}]
}

# Each half's top plate driven in turn at 1 MHz, every other terminal at AC
# ground, and the half's bottom-plate current read.
proc capacitances {name netlist} {
    set deck [join [list "* $name capacitance a side" \
        ".lib cornerCAP.lib cap_typ" ".include [file normalize $netlist]" \
        "Vta ta 0 dc 0 ac 1" "Vba ba 0 dc 0" "Vtb tb 0 dc 0" "Vbb bb 0 dc 0" \
        "xdut ta ba tb bb 0 $name" \
        ".control" "ac lin 1 1meg 1meg" \
        "let ca = abs(imag(i(vba))) / (2 * pi * 1e6) * 1e12" \
        "alter vta acmag = 0" "alter vtb acmag = 1" "ac lin 1 1meg 1meg" \
        "let cb = abs(imag(i(vbb))) / (2 * pi * 1e6) * 1e12" \
        "let ca_pf = ac1.ca" "echo ca_pf = \$&ca_pf" "echo cb_pf = \$&cb" ".endc" ".end"] \n]
    set result [dashpair::sim::run $deck build/area/$name]
    return [list [dashpair::sim::figure $result ca_pf] [dashpair::sim::figure $result cb_pf]]
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
set cells [dashpair::cells::load $cells_path]
set rows {}
dict for {name cell} $cells {
    set primitive [dict get $cell primitive]
    if {$primitive ni {rpair cpair}} continue
    set netlist build/netlist/$name.spice
    if {![file exists $netlist]} {
        puts stderr "area_table: $netlist is missing; run make first"
        exit 1
    }
    if {![regexp "\"[string map {. \\.} $name]\\.area_um2\":\\s*(\[0-9.eE+-\]+)" $report -> area]} {
        puts stderr "area_table: $report_path holds no $name.area_um2"
        exit 1
    }
    if {$primitive eq "rpair"} {
        set values [resistances $name $netlist [dict get [dashpair::draw::rpair_spec [dict get $cell params]] sides]]
        set unit kΩ
    } else {
        set values [capacitances $name $netlist]
        set unit pF
    }
    set columns [lmap value [lrange [concat $values {{} {} {}}] 0 2] {
        expr {$value eq {} ? "" : [format "%.4g %s" $value $unit]}
    }]
    lappend rows [format "| `%s` | %s | %s | %s | %.1f | %.2f µm² per %s |" \
        $name {*}$columns $area [expr {$area / [tcl::mathop::+ {*}$values]}] $unit]
}
if {![llength $rows]} {
    puts stderr "area_table: $cells_path lists no resistor or capacitor pair or triple"
    exit 1
}

set handle [open $output w]
puts $handle "# Area of the passive pairs and triples"
puts $handle ""
puts $handle "This file is written by `make area-table` (scripts/area_table.tcl) from `signoff run signoff/prims.toml`. Each area is the sign-off figure `area_um2`, the outline of the cell's GDS with its dummies and guard ring, and each value comes from ngspice on the cell's schematic netlist at tt and 27 °C. The last column divides the area by the values of all the cell's resistors or capacitors together."
puts $handle ""
puts $handle "| cell | A | B | C | area, µm² | area per unit |"
puts $handle "|---|---|---|---|---|---|"
puts $handle [join $rows \n]
close $handle
puts [join $rows \n]
