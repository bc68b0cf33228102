# ==============================================================================
# pelgrom.tcl : mismatch spread of input offset and output common mode
# ==============================================================================
# Coefficients are those of the ihp-sg13g2 ngspice models. Every
# sg13_lv_nmos and sg13_lv_pmos instance of a deck read with mos_tt_mismatch
# (cornerMOSlv.lib) draws its own agauss samples in sg13g2_moslv_mod_mismatch.lib,
# one set an instance whatever its finger count, with the sigmas of
# sg13g2_moslv_mismatch.lib:
#
#   delvto  sigma sg13g2_lv_*_delvto_mm / sqrt(W L)   threshold, V
#   factuo  sigma sg13g2_lv_*_factuo_mm / sqrt(W L)   PSP mobility factor on BET
#   w, l    sigma sg13g2_lv_*_dw_mm, sg13g2_lv_*_dl_mm absolute, not area scaled
#
# with W the total width and L the length in um. This is AVT = 3.9 mV um and
# Abeta = 0.5 % um for NMOS, 2.2 mV um and 0.33 % um for PMOS, plus 4 nm of
# width and 2 nm of length a device.
#
# Every rppd of res_typ_mismatch (cornerRES.lib, resistors_mod_mismatch.lib)
# is an r3_cmc with sw_mman = 1 and sw_mmgeo = 0. Its sheet resistance moves
# by smm_rsh / sqrt(l w) (1.5 % um), its width by smm_w / sqrt(l) and its
# length by smm_l / sqrt(w) (0.01 um^1.5 each), w being the instance width
# w + 6 nm, and the resistance follows the electrical width w + 12 nm. The
# kit draws each nsmm_* as gauss(1, 1, 1), a unit normal plus 1, so every
# resistor also sits one own sigma high. That moves the mean of a ratio of
# unlike resistors and not its spread.
namespace eval dashpair::pelgrom {
    variable mos {
        nmos {threshold 3.9e-3  mobility 0.5e-2   width 4e-3  length 2e-3}
        pmos {threshold 2.2e-3  mobility 0.33e-2  width 4e-3  length 2e-3}
    }
    variable rppd {sheet 1.5e-2  width 0.01  length 0.01  instance 0.006  electrical 0.012}

    variable pairs    {M1 {M1A M1B} M2 {M2A M2B} M6 {M6A M6B}}
    variable loop     {M2A M2B M5 M6A M6B M6C M7 M8}
    variable dividers {RDS RDR RDH RMA RMB}

    # source resistors of the degenerated devices, where the netlist has them
    variable sources  {M7 RS7 M2A RS2A M2B RS2B}
}

proc dashpair::pelgrom::fail {name message} {
    return -code error -errorcode [list DASHPAIR PELGROM $name] "pelgrom: $name $message"
}

proc dashpair::pelgrom::positive {name key value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        fail $name "$key must be a finite number, got '$value'"
    }
    if {$value <= 0} {
        fail $name "$key must be above 0, got $value"
    }
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# A device is {type w l ng id gm} in um and A, S. The optional length_slope
# and width_slope are (dID/ID)/(dL/L) and (dID/ID)/(dW/W) at the operating
# point, -1 and 1 in a long channel. ngspice gives about -0.75 for the
# trial's input pair (PMOS, L = 1 um, 10 uA), so the default overstates the
# length term of short devices.
proc dashpair::pelgrom::device {devices name} {
    if {![dict exists $devices $name]} {
        fail $name "is missing"
    }
    set device [dict get $devices $name]
    foreach key {type w l ng id gm} {
        if {![dict exists $device $key]} {
            fail $name "$key is missing"
        }
    }
    if {[dict get $device type] ni {nmos pmos}} {
        fail $name "type must be nmos or pmos, got '[dict get $device type]'"
    }
    foreach key {w l id gm} {
        positive $name $key [dict get $device $key]
        dict set device $key [expr {double([dict get $device $key])}]
    }
    set ng [dict get $device ng]
    if {![string is integer -strict $ng] || $ng < 1} {
        fail $name "ng must be a whole number above 0, got '$ng'"
    }
    set result [dict merge {length_slope -1.0 width_slope 1.0} $device]
    foreach key {length_slope width_slope} {
        set value [dict get $result $key]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            fail $name "$key must be a finite number, got '$value'"
        }
    }
    return $result
}

# A resistor is {w l r} in um and Ohm, w as drawn and l the length of all
# its segments; the optional segments key counts the equal segments in
# series that make it, one instance each, 1 unless given.
proc dashpair::pelgrom::resistor {resistors name} {
    if {![dict exists $resistors $name]} {
        fail $name "is missing"
    }
    set resistor [dict merge {segments 1} [dict get $resistors $name]]
    foreach key {w l r} {
        if {![dict exists $resistor $key]} {
            fail $name "$key is missing"
        }
        positive $name $key [dict get $resistor $key]
        dict set resistor $key [expr {double([dict get $resistor $key])}]
    }
    set segments [dict get $resistor segments]
    if {![string is integer -strict $segments] || $segments < 1} {
        fail $name "segments must be a whole number above 0, got '$segments'"
    }
    return $resistor
}

# ------------------------------------------------------------------------------
# Per-device spread
# ------------------------------------------------------------------------------
# Sigma of the drain-current error at fixed terminal voltages, by term, in A.
# PSP multiplies its current gain factor BET by factuo, and the drawn width
# and length scale the current the same way, so a gain error refers to the
# gate as (id/gm) dbeta/beta in every inversion level. The (VGS - VT)/2 form
# is its square-law case and understates it near threshold (20 mV against
# id/gm = 51 mV for the trial's input pair).
proc dashpair::pelgrom::current_errors {device} {
    variable mos
    dict with device {}
    set kit [dict get $mos $type]
    set area [expr {$w * $l}]
    return [dict create \
        threshold [expr {$gm * [dict get $kit threshold] / sqrt($area)}] \
        mobility  [expr {$id * [dict get $kit mobility] / sqrt($area)}] \
        length    [expr {$id * abs($length_slope) * [dict get $kit length] / $l}] \
        width     [expr {$id * abs($width_slope) * [dict get $kit width] / $w}]]
}

# Sigma of the relative resistance error, by term. Over n equal segments of
# length l/n, the sheet and width terms follow the whole length and area, and
# the length term, fixed a segment, falls only as 1/sqrt(n).
proc dashpair::pelgrom::resistor_errors {resistor} {
    variable rppd
    set segments 1
    dict with resistor {}
    set instance [expr {$w + [dict get $rppd instance]}]
    set electrical [expr {$w + [dict get $rppd electrical]}]
    return [dict create \
        sheet  [expr {[dict get $rppd sheet] / sqrt($l * $instance)}] \
        width  [expr {[dict get $rppd width] / sqrt($l) / $electrical}] \
        length [expr {[dict get $rppd length] * sqrt($segments) / sqrt($instance) / $l}]]
}

# Source resistors are all there or none: a netlist that degenerates one
# side of a matched group and not the other is refused.
proc dashpair::pelgrom::check_sources {resistors names} {
    variable sources
    set found [lmap name $names {expr {[dict exists $resistors [dict get $sources $name]] ? $name : [continue]}}]
    if {[llength $found] && [llength $found] != [llength $names]} {
        set wanted [lmap name $names {dict get $sources $name}]
        fail sources "must be all of [join $wanted {, }] or none, got [join [lmap name $found {dict get $sources $name}] {, }]"
    }
}

# Current errors of a device and of its source resistor, if the resistors
# hold one, as {group term sigma} rows of weight 1. A source resistor r
# divides every error of its device by D = 1 + gm r, and its own relative
# error d moves the current by gm id r d / D.
proc dashpair::pelgrom::device_rows {device resistors source group} {
    set errors [current_errors $device]
    if {$source eq {} || ![dict exists $resistors $source]} {
        return [lmap {term sigma} $errors {list $group $term $sigma}]
    }
    set resistor [resistor $resistors $source]
    set gm [dict get $device gm]
    set r [dict get $resistor r]
    set degeneration [expr {1.0 + $gm * $r}]
    set rows [lmap {term sigma} $errors {list $group $term [expr {$sigma / $degeneration}]}]
    set scale [expr {$gm * [dict get $device id] * $r / $degeneration}]
    foreach {term sigma} [resistor_errors $resistor] {
        lappend rows [list $group "source $term" [expr {$scale * $sigma}]]
    }
    return $rows
}

# Sums {group term sigma} rows, each an independent draw, into the spread
# of each term and group and the total.
proc dashpair::pelgrom::combine {rows} {
    set terms [dict create]
    foreach row $rows {
        lassign $row group term sigma
        set sum [expr {[dict exists $terms $group $term] ? [dict get $terms $group $term] : 0.0}]
        dict set terms $group $term [expr {$sum + $sigma * $sigma}]
    }
    set groups [dict create]
    set total 0.0
    dict for {group entries} $terms {
        set sum 0.0
        dict for {term variance} $entries {
            dict set terms $group $term [expr {sqrt($variance)}]
            set sum [expr {$sum + $variance}]
        }
        dict set groups $group [expr {sqrt($sum)}]
        set total [expr {$total + $sum}]
    }
    return [dict create sigma [expr {sqrt($total)}] groups $groups terms $terms]
}

# ------------------------------------------------------------------------------
# Input offset
# ------------------------------------------------------------------------------
# A current error at a first-stage output is cancelled by gm1 times the
# differential input, gm1 being that of one input device. Each of M1, M2 and
# M6A/M6B thus refers its current error through 1/gm1, which puts the gm2/gm1
# and gm6/gm1 ratios on the threshold terms. The second stage is left out,
# being divided by the first-stage gain. Source resistors RS2A and RS2B, when
# the resistors hold them, degenerate M2A and M2B as device_rows says.
proc dashpair::pelgrom::offset {devices {resistors {}}} {
    variable pairs
    variable sources
    check_sources $resistors {M2A M2B}
    set checked [dict create]
    dict for {group names} $pairs {
        foreach name $names {
            dict set checked $name [device $devices $name]
        }
    }
    set gm1 [expr {([dict get $checked M1A gm] + [dict get $checked M1B gm]) / 2.0}]

    set rows {}
    dict for {group names} $pairs {
        foreach name $names {
            set source [expr {[dict exists $sources $name] ? [dict get $sources $name] : {}}]
            foreach row [device_rows [dict get $checked $name] $resistors $source $group] {
                lappend rows [lreplace $row 2 2 [expr {[lindex $row 2] / $gm1}]]
            }
        }
    }
    return [combine $rows]
}

# ------------------------------------------------------------------------------
# Output common mode
# ------------------------------------------------------------------------------
# Divider ratios k = RDS/(RDS + RMA||RMB) and kr = RDR/(RDR + RDH) put
# k VOUT on the M6C gate and kr VOCM on the M6A/M6B gates. With M5 and M8
# as current sources and the loop gain high, the first-stage outputs balance
# in common mode:
#
#   I2A + I2B = I5 + I6A + I6B,  I6A + I6B = I8 - I6C,  I7 = I6C
#
# With current errors e at fixed terminal voltages and M = (gm2A + gm2B)/gm7,
# the M7 gate moves by (dI6C - e7)/gm7, so
#
#   (M + 1) dI6C = e5 + e8 - e2A - e2B + M e7
#
# The M6 group splits I8 as a pair of gm6C against gm6A + gm6B:
#
#   dI6C = a e8 + G (VOCM dkr - VOUT dk - k dVOUT + e6C/gm6C - (e6A + e6B)/(gm6A + gm6B))
#
# with G the series gm of the two sides and a = gm6C/(gm6C + gm6A + gm6B).
# Equating the two gives each error's weight on dVOUT below, the divider's
# being VOUT (dkr/kr - dk/k). The second stage moves the first-stage
# common mode by its own mismatch, which reaches the balance only through
# the output conductances and is left out. The result's groups are mirror
# (M2A, M2B, M7 and their source resistors), group (M6A, M6B, M6C), tail
# (M5, M8) and divider. A source resistor r makes a mirror device's gm
# gm/(1 + gm r) in M, and its errors are those of device_rows.
proc dashpair::pelgrom::ocm_weights {devices resistors vocm} {
    variable loop
    variable dividers
    variable sources
    set checked [dict create]
    foreach name $loop {
        dict set checked $name [device $devices $name]
    }
    foreach name $dividers {
        dict set checked $name [resistor $resistors $name]
    }
    positive VOCM value $vocm
    check_sources $resistors {M7 M2A M2B}
    set effective [dict create]
    foreach name $loop {
        set gm [dict get $checked $name gm]
        if {[dict exists $sources $name] && [dict exists $resistors [dict get $sources $name]]} {
            set gm [expr {$gm / (1.0 + $gm * [dict get [resistor $resistors [dict get $sources $name]] r])}]
        }
        dict set effective $name $gm
    }
    set gm [lmap name $loop {dict get $effective $name}]
    lassign $gm gm2A gm2B gm5 gm6A gm6B gm6C gm7 gm8

    set rds [dict get $checked RDS r]
    set rdr [dict get $checked RDR r]
    set rdh [dict get $checked RDH r]
    set rma [dict get $checked RMA r]
    set rmb [dict get $checked RMB r]
    set sense [expr {$rma * $rmb / ($rma + $rmb)}]
    set k [expr {$rds / ($rds + $sense)}]
    set kr [expr {$rdr / ($rdr + $rdh)}]
    set vout [expr {$vocm * $kr / $k}]

    set mirror [expr {($gm2A + $gm2B) / $gm7}]
    set side [expr {$gm6A + $gm6B}]
    set series [expr {$gm6C * $side / ($gm6C + $side)}]
    set share [expr {$gm6C / ($gm6C + $side)}]
    set balance [expr {1.0 / ($k * $series * ($mirror + 1.0))}]

    # weights in V/A and V
    set weights [dict create \
        M2A [list mirror $balance] \
        M2B [list mirror $balance] \
        M7  [list mirror [expr {-$mirror * $balance}]] \
        M6C [list group [expr {1.0 / ($k * $gm6C)}]] \
        M6A [list group [expr {-1.0 / ($k * $side)}]] \
        M6B [list group [expr {-1.0 / ($k * $side)}]] \
        M5  [list tail [expr {-$balance}]] \
        M8  [list tail [expr {($share - 1.0 / ($mirror + 1.0)) / ($k * $series)}]] \
        RDR [list divider [expr {$vout * (1.0 - $kr)}]] \
        RDH [list divider [expr {-$vout * (1.0 - $kr)}]] \
        RDS [list divider [expr {-$vout * (1.0 - $k)}]] \
        RMA [list divider [expr {$vout * (1.0 - $k) * $rmb / ($rma + $rmb)}]] \
        RMB [list divider [expr {$vout * (1.0 - $k) * $rma / ($rma + $rmb)}]]]
    return [dict create weights $weights checked $checked k $k kr $kr]
}

proc dashpair::pelgrom::ocm {devices resistors vocm} {
    variable dividers
    variable sources
    set found [ocm_weights $devices $resistors $vocm]
    set checked [dict get $found checked]
    set rows {}
    dict for {name entry} [dict get $found weights] {
        lassign $entry group weight
        if {$name in $dividers} {
            set errors [lmap {term sigma} [resistor_errors [dict get $checked $name]] {list $group $term $sigma}]
        } else {
            set source [expr {[dict exists $sources $name] ? [dict get $sources $name] : {}}]
            set errors [device_rows [dict get $checked $name] $resistors $source $group]
        }
        foreach row $errors {
            lassign $row group term sigma
            lappend rows [list $group $term [expr {abs($weight) * $sigma}]]
        }
    }
    return [dict merge [combine $rows] [dict create k [dict get $found k] kr [dict get $found kr]]]
}

# ------------------------------------------------------------------------------
# Systematic output common-mode error
# ------------------------------------------------------------------------------
# Matched devices whose drains sit at unequal voltages carry currents off
# their ratio by gds (VDS - VDS of the reference), divided by 1 + gm r on a
# source resistor r. M2A and M2B are held against M7, M6A and M6B against
# M6C, and M8 against M5, and each error takes its weight of ocm_weights.
# Every device needs vds and gds besides the keys of device. The result
# gives each group's share of the error, in V, and the total.
namespace eval dashpair::pelgrom {
    variable references {M2A M7 M2B M7 M6A M6C M6B M6C M8 M5}
}

proc dashpair::pelgrom::ocm_systematic {devices resistors vocm} {
    variable references
    variable sources
    set found [ocm_weights $devices $resistors $vocm]
    set checked [dict get $found checked]
    set shares [dict create mirror 0.0 group 0.0 tail 0.0]
    dict for {name reference} $references {
        set values {}
        foreach device [list $name $reference] {
            foreach key {vds gds} {
                if {![dict exists $devices $device $key]} {
                    fail $device "$key is missing"
                }
                set value [dict get $devices $device $key]
                if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                    fail $device "$key must be a finite number, got '$value'"
                }
            }
        }
        set gds [dict get $devices $name gds]
        if {$gds < 0} {
            fail $name "gds must not be below 0, got $gds"
        }
        set error [expr {$gds * ([dict get $devices $name vds] - [dict get $devices $reference vds])}]
        if {[dict exists $sources $name] && [dict exists $resistors [dict get $sources $name]]} {
            set gm [dict get $checked $name gm]
            set error [expr {$error / (1.0 + $gm * [dict get [resistor $resistors [dict get $sources $name]] r])}]
        }
        lassign [dict get $found weights $name] group weight
        dict set shares $group [expr {[dict get $shares $group] + $weight * $error}]
    }
    return [dict create shares $shares total [tcl::mathop::+ {*}[dict values $shares]]]
}

# ------------------------------------------------------------------------------
# Mismatch bench
# ------------------------------------------------------------------------------
# The amplifier is held in closed loop by ideal sources, INP - INN = OUTN -
# OUTP about the 0.3 V input common mode, so one operating point gives the
# differential input that zeroes the output to within 1/(1 + A) of itself.
# A seed of 0 reads the typical models without mismatch and prints the
# operating point the predictions take.
proc dashpair::pelgrom::read_netlist {netlist} {
    if {![file exists $netlist]} {
        fail netlist "$netlist does not exist"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase {^\*\s*vbp diode:\s*(sg13_lv_pmos\s.*\S)\s*$} $text -> diode]} {
        fail netlist "$netlist has no '* vbp diode:' line"
    }
    set devices [dict create]
    set resistors [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set name [string toupper [string range [lindex $words 0] 1 end]]
        if {[regexp -nocase {^sg13_lv_(nmos|pmos)$} [lindex $words 5] -> type]} {
            set device [dict create type [string tolower $type]]
            foreach word [lrange $words 6 end] {
                lassign [split $word =] key value
                dict set device [string tolower $key] $value
            }
            dict set devices $name $device
        } elseif {[string equal -nocase [lindex $words 4] rppd]} {
            set resistor [dict create]
            foreach word [lrange $words 5 end] {
                lassign [split $word =] key value
                dict set resistor [string tolower $key] $value
            }
            dict set resistors $name $resistor
        }
    }
    return [dict create diode $diode devices $devices resistors $resistors]
}

proc dashpair::pelgrom::microns {value} {
    if {![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)([unp]?)$} $value -> number unit]} {
        fail netlist "size '$value' is not a number"
    }
    return [expr {$number * [dict get {u 1.0 n 1e-3 p 1e-6 "" 1e6} [string tolower $unit]]}]
}

proc dashpair::pelgrom::bench {netlist seed {vdd 1.2}} {
    if {![string is integer -strict $seed] || $seed < 0} {
        fail seed "must be a whole number from 0, got '$seed'"
    }
    set parts [read_netlist $netlist]
    set corner [expr {$seed == 0 ? "" : "_mismatch"}]
    set lines [list "* fdamp mismatch bench"]
    if {$seed > 0} {
        lappend lines ".option seed=$seed"
    }
    lappend lines \
        ".lib cornerMOSlv.lib mos_tt$corner" \
        ".lib cornerRES.lib res_typ$corner" \
        ".lib cornerCAP.lib cap_typ" \
        ".temp 27" \
        "VDD   vdd 0 $vdd" \
        "XVBP  vbp vbp vdd vdd [dict get $parts diode]" \
        "Iref  vbp 0 10u" \
        "VOCM  vocm 0 [expr {$vdd / 2.0}]" \
        "VCMI  cmi 0 0.3" \
        "Einp  inp cmi outn outp 0.5" \
        "Einn  inn cmi outp outn 0.5" \
        "CLA   outp 0 2p" \
        "CLB   outn 0 2p" \
        "xdut  vdd 0 inp inn outp outn vocm vbp fdamp" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let offset = v(inp) - v(inn)" \
        "let ocm = (v(outp) + v(outn))/2 - v(vocm)" \
        {echo "offset = $&offset"} \
        {echo "ocm_error = $&ocm"}
    if {$seed == 0} {
        dict for {name device} [dict get $parts devices] {
            set path "@n.xdut.x[string tolower $name].nsg13_lv_[dict get $device type]"
            foreach variable {ids gm} {
                lappend lines "let value = $path\[$variable\]" "echo \"op $name $variable = \$&value\""
            }
        }
        dict for {name resistor} [dict get $parts resistors] {
            lappend lines "let value = @n.xdut.x[string tolower $name].nr1\[r_dc\]" "echo \"op $name r = \$&value\""
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Offset and output common-mode error of one seed, in V.
proc dashpair::pelgrom::measure {netlist seed folder {vdd 1.2}} {
    set deck [dashpair::sim::deck [bench $netlist $seed $vdd] [list $netlist] {}]
    set output [dashpair::sim::run $deck $folder]
    return [dict create offset [dashpair::sim::figure $output offset] \
        ocm [dashpair::sim::figure $output ocm_error] output $output]
}

# The devices and divider as offset and ocm take them, from the netlist's
# sizes and the typical operating point.
proc dashpair::pelgrom::operating_point {netlist folder} {
    set parts [read_netlist $netlist]
    set output [dict get [measure $netlist 0 $folder] output]
    set devices [dict create]
    dict for {name device} [dict get $parts devices] {
        set entry [dict create type [dict get $device type] ng [dict get $device ng]]
        foreach key {w l} {
            dict set entry $key [microns [dict get $device $key]]
        }
        dict set entry id [expr {abs([dashpair::sim::figure $output "op $name ids"])}]
        dict set entry gm [dashpair::sim::figure $output "op $name gm"]
        dict set devices $name $entry
    }
    set resistors [dict create]
    dict for {name resistor} [dict get $parts resistors] {
        dict set resistors $name [dict create w [microns [dict get $resistor w]] \
            l [microns [dict get $resistor l]] r [dashpair::sim::figure $output "op $name r"]]
    }
    return [dict create devices $devices resistors $resistors]
}

# ------------------------------------------------------------------------------
# Monte Carlo
# ------------------------------------------------------------------------------
proc dashpair::pelgrom::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        fail samples "must number 2 or more, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($sum / ($count - 1))}]]
}

# One ngspice run a seed, one after another, in folder/seed_N.
proc dashpair::pelgrom::monte_carlo {netlist seeds folder {vdd 1.2}} {
    set offsets {}
    set errors {}
    foreach seed $seeds {
        if {$seed == 0} {
            fail seed "0 draws no mismatch"
        }
        set sample [measure $netlist $seed [file join $folder seed_$seed] $vdd]
        lappend offsets [dict get $sample offset]
        lappend errors [dict get $sample ocm]
    }
    return [dict create offset [spread $offsets] ocm [spread $errors] offsets $offsets ocms $errors]
}
