# ==============================================================================
# sim.tcl : run a bench in ngspice outside sign-off and read its figures
# ==============================================================================
namespace eval dashpair::sim {
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# A bench from build/benches has no title of its own worth keeping and leaves
# the cells and VDD to the caller, as sign-off does.
proc dashpair::sim::deck {bench netlists params} {
    set lines [split [string trimright $bench] \n]
    set body [lrange $lines 1 end]
    set head [list "* [file tail [lindex $lines 0]] run outside sign-off"]
    dict for {name value} $params {
        lappend head ".param $name=$value"
    }
    foreach path $netlists {
        lappend head ".include [file normalize $path]"
    }
    set kept {}
    foreach line $body {
        if {[string tolower [string trim $line]] eq ".end"} continue
        lappend kept $line
    }
    return [join [concat $head $kept [list .end]] \n]
}

proc dashpair::sim::run {deck folder} {
    global env
    if {[auto_execok ngspice] eq ""} {
        error "sim: ngspice is not on the PATH"
    }
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists $init]} {
        error "sim: the kit's .spiceinit is missing ($init)"
    }
    # ngspice starts OpenMP threads whatever OMP_NUM_THREADS says, so one
    # thread a run is set in the .spiceinit beside the deck
    file mkdir $folder
    file copy -force $init [file join $folder .spiceinit]
    set handle [open [file join $folder .spiceinit] a]
    puts $handle "set num_threads=1"
    close $handle
    set handle [open [file join $folder deck.spice] w]
    puts $handle $deck
    close $handle

    # ngspice's stdout is buffered in a pipe and its stderr is not, so a
    # warning merged into one stream can land inside a printed figure. The
    # two are kept apart and the warnings follow the output.
    set here [pwd]
    cd $folder
    file delete stderr.txt
    set failed [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.spice 2> stderr.txt} output options]
    if {[file exists stderr.txt]} {
        set handle [open stderr.txt]
        append output \n [read $handle]
        close $handle
    }
    cd $here
    set handle [open [file join $folder run.log] w]
    puts $handle $output
    close $handle
    if {$failed && [lindex [dict get $options -errorcode] 0] ne "NONE"} {
        error "sim: ngspice failed in $folder: [lindex [split $output \n] end]"
    }
    return $output
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# A figure must be printed exactly once, as "name = number".
proc dashpair::sim::figure {output name} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(.*?)\\s*$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "sim: figure $name was not printed"
    }
    if {[llength $found] > 1} {
        error "sim: figure $name was printed [llength $found] times"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "sim: figure $name is not a number: '$value'"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Wiring studies
# ------------------------------------------------------------------------------
# Sets every extracted wiring resistor (Rw) with an end on one of the ports'
# nets to 1 mOhm. A net is on port P when it is P or an extracted node P__...,
# and the port * takes every net. Returns the new lines and the number of
# resistors changed.
proc dashpair::sim::short_wiring {lines ports} {
    set count 0
    set result {}
    foreach line $lines {
        if {[regexp {^(Rw\d+) (\S+) (\S+) \S+$} $line -> name a b]} {
            foreach net [list $a $b] {
                regsub {__.*$} $net {} port
                if {"*" in $ports || [lsearch -exact $ports $port] >= 0} {
                    set line "$name $a $b 1e-3"
                    incr count
                    break
                }
            }
        }
        lappend result $line
    }
    return [list $result $count]
}
