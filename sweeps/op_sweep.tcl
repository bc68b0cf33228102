# ==============================================================================
# op_sweep.tcl : one device's operating-point table from ngspice
# ==============================================================================
# Usage: tclsh sweeps/op_sweep.tcl TABLE ?TEMPLATE?
# TABLE is named as dashpair::lut::path names it (build/lut/nmos_l1_w2.tsv),
# and the deck and log go to build/lut/run/nmos_l1_w2. TEMPLATE defaults to
# sweeps/op_sweep.spice.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl dashpair lut.tcl]

set generator sweeps/op_sweep.tcl
set kit       ihp-sg13g2
set corner    tt
set temp      27
set fingers   2

# Grid in volts: start, step and count of each axis
set grid {
    vgs  0     0.01  121
    vds  0.05  0.05  24
}

# PSP names the drain current ids; the table calls it id.
set variables {
    id   ids
    vth  vth
    gm   gm
    gds  gds
    cgg  cgg
    cgs  cgs
    cgd  cgd
    cdb  cdb
    csb  csb
}

proc fail {message} {
    puts stderr "op_sweep: $message"
    exit 1
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: op_sweep.tcl TABLE ?TEMPLATE?"
    exit 2
}
set table [lindex $argv 0]
set template [file join $root sweeps op_sweep.spice]
if {[llength $argv] == 2} {
    set template [file normalize [lindex $argv 1]]
}
set name [file rootname [file tail $table]]
if {![regexp {^(nmos|pmos)_l([0-9.]+)_w([0-9.]+)$} $name -> type l finger_w]} {
    fail "$table is not named TYPE_lL_wW.tsv"
}
if {[dashpair::lut::path [file dirname $table] $type $l $finger_w] ne $table} {
    fail "$table is not written as dashpair::lut::path writes it"
}
# A failed run leaves no table behind.
file delete $table
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set init [file join $env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
if {![file isfile $init]} {
    fail "the kit's .spiceinit is missing ($init)"
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# A pmos is swept with negative VGS and VDS, and the table holds magnitudes.
set device sg13_lv_$type
set instance @n.x1.n$device
set sign [expr {$type eq "pmos" ? -1 : 1}]
set w [expr {$fingers * $finger_w}]

set sweep {}
foreach {axis start step count} $grid {
    set stop [expr {$start + ($count - 1) * $step}]
    dict set sweep $axis [format {%.6g %.6g %.6g} [expr {$sign * $start}] [expr {$sign * $stop}] [expr {$sign * $step}]]
}
set vectors [lmap {column variable} $variables {string cat $instance \[ $variable \]}]

set handle [open $template]
set text [read $handle]
close $handle
set deck [string map [list @DEVICE@ $device @CORNER@ $corner @TEMP@ $temp @W@ [format %g $w] \
    @L@ [format %g $l] @VGS@ [dict get $sweep vgs] @VDS@ [dict get $sweep vds] @VECTORS@ [join $vectors]] $text]

set folder [file join [file dirname $table] run $name]
file delete -force $folder
file mkdir $folder
file copy -force $init [file join $folder .spiceinit]
set handle [open [file join $folder deck.spice] w]
puts -nonewline $handle $deck
close $handle

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
set env(PDK) $kit
set env(OMP_NUM_THREADS) 1
set here [pwd]
cd $folder
set failed [catch {exec ngspice -b deck.spice 2>@1} output options]
set handle [open run.log w]
puts $handle $output
close $handle
if {$failed && [lindex [dict get $options -errorcode] 0] ne "NONE"} {
    fail "ngspice failed for $name, see $folder/run.log"
}
foreach line [split $output \n] {
    if {[regexp -nocase {error} $line]} {
        fail "ngspice reported '[string trim $line]' for $name, see $folder/run.log"
    }
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
if {![file isfile sweep.txt]} {
    fail "ngspice wrote no sweep.txt for $name"
}
set handle [open sweep.txt]
set lines [split [string trim [read $handle]] \n]
close $handle

set names [concat v-sweep v(g) v(d) $vectors]
if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $names} {
    fail "sweep.txt of $name does not hold the vectors [join $names]"
}
set counts [dict create]
foreach {axis start step count} $grid {
    dict set counts $axis $count
}
set total [expr {[dict get $counts vgs] * [dict get $counts vds]}]
if {[llength $lines] - 1 != $total} {
    fail "sweep.txt of $name holds [expr {[llength $lines] - 1}] points, not $total"
}

set magnitudes [expr {$type eq "pmos" ? {id vth gm gds} : {}}]
set rows {}
set index 0
foreach line [lrange $lines 1 end] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $names]} {
        fail "sweep.txt of $name line [expr {$index + 2}] holds [llength $fields] fields"
    }
    foreach field [lrange $fields 1 end] vector [lrange $names 1 end] {
        if {![regexp $dashpair::lut::number $field]} {
            fail "sweep.txt of $name line [expr {$index + 2}]: $vector is '$field'"
        }
    }
    lassign [lrange $fields 1 2] gate drain

    # Grid point from its index, after a check against the swept voltages
    set row {}
    foreach {axis start step count} $grid voltage [list $gate $drain] \
        place [list [expr {$index % [dict get $counts vgs]}] [expr {$index / [dict get $counts vgs]}]] {
        set value [expr {$start + $place * $step}]
        if {abs($sign * $voltage - $value) > 1e-6} {
            fail "sweep.txt of $name line [expr {$index + 2}]: $axis is [format %g $voltage] V where [format %g $value] V belongs"
        }
        lappend row [format %.6g $value]
    }
    foreach {column variable} $variables field [lrange $fields 3 end] {
        if {$column in $magnitudes} {
            set field [expr {abs($field)}]
        }
        if {$column ne "vth"} {
            set field [expr {$field / $w}]
        }
        lappend row [format %.7g $field]
    }
    lappend rows [join $row \t]
    incr index
}

set header [list \
    "kit $kit" \
    "corner $corner" \
    "temp $temp" \
    "generator $generator" \
    "device $device" \
    "type $type" \
    "l [format %g $l]" \
    "finger_w [format %g $finger_w]" \
    "ng $fingers" \
    "w [format %g $w]" \
    "units id A/um, gm gds S/um, caps F/um, vgs vds vth V" \
    "columns $dashpair::lut::columns"]

# The table is read back before it takes its name.
set handle [open table.tsv w]
puts $handle [join [lmap line $header {string cat "# " $line}] \n]
puts $handle [join $rows \n]
close $handle
cd $here
set scratch [file join $folder table.tsv]
if {[catch {dashpair::lut::read $scratch} message]} {
    fail $message
}
file rename -force $scratch $table
