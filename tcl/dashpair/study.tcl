# ==============================================================================
# study.tcl : attempts of a sizing study, each sized and run
# ==============================================================================
namespace eval dashpair::study {}

proc dashpair::study::fail {message} {
    return -code error -errorcode [list DASHPAIR STUDY] "study: $message"
}

# ------------------------------------------------------------------------------
# Attempts
# ------------------------------------------------------------------------------
# The file holds "attempt NAME ABOUT {PARAM VALUE ...}" commands, read in a
# safe interpreter; returns an ordered dict from name to about and changes.
proc dashpair::study::attempts {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    variable found [dict create]
    set interpreter [interp create -safe]
    interp alias $interpreter attempt {} dashpair::study::attempt
    set handle [open $path]
    set text [read $handle]
    close $handle
    set failed [catch {$interpreter eval $text} message]
    interp delete $interpreter
    if {$failed} {
        fail "$path cannot be read: $message"
    }
    if {![dict size $found]} {
        fail "$path names no attempt"
    }
    return $found
}

proc dashpair::study::attempt {args} {
    variable found
    if {[llength $args] != 3} {
        error "an attempt is given as 'attempt NAME ABOUT CHANGES', got '$args'"
    }
    lassign $args name about changes
    if {[dict exists $found $name]} {
        error "attempt $name is given twice"
    }
    if {[llength $changes] % 2} {
        error "attempt $name must change NAME VALUE pairs, got '$changes'"
    }
    dict set found $name [dict create about $about changes $changes]
}

# The parameters file with each change written into its line, read back as
# the plan reads any parameters file.
proc dashpair::study::changed_params {base changes path} {
    set handle [open $base]
    set text [read $handle]
    close $handle
    foreach {name value} $changes {
        if {![regsub -line "^(param\\s+$name\\s+)\\S+" $text "\\1$value" text]} {
            fail "$name is not a parameter of $base"
        }
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return [dashpair::plan::read_params $path]
}

# ------------------------------------------------------------------------------
# One attempt
# ------------------------------------------------------------------------------
# Sizes the attempt in FOLDER, runs its netlist at every corner and supply,
# and judges every budget line without stopping at one past its limit.
# Returns sized, figures, static, footprints, area and held, the last a dict
# from line name to key, kind, limit, corner, value and holds.
proc dashpair::study::run {base changes folder jobs} {
    file delete -force $folder
    set params [changed_params $base $changes $folder/params.tcl]
    set sized [dashpair::plan::size $params {} $folder/sizing]
    set netlist $folder/fdamp.spice
    set handle [open $netlist w]
    puts $handle [dashpair::plan::netlist $sized $folder/params.tcl]
    puts $handle ".end"
    close $handle
    set figures [dashpair::corners::run $netlist $folder/corners $jobs]
    set parts [dashpair::plan::parts $netlist $params $folder]
    set figures [dashpair::plan::derive $parts $figures]
    lassign [dashpair::plan::static_figures $sized $params $parts] static footprints area
    set held [dict merge [held $dashpair::plan::corner_lines $figures] [held $dashpair::plan::static_lines $static]]
    return [dict create sized $sized figures $figures static $static footprints $footprints area $area held $held]
}

# The worst figure of every line and whether it holds.
proc dashpair::study::held {lines figures} {
    set result {}
    foreach line [dashpair::plan::judge $lines $figures] {
        lassign $line name key kind limit corner value past
        dict set result $name [dict create key $key kind $kind limit $limit corner $corner value $value holds [expr {!$past}]]
    }
    return $result
}

# A report is written aside and renamed, so that a reader never sees half
# of it.
proc dashpair::study::write {path lines} {
    set handle [open $path.part w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $path.part $path
}
