# ==============================================================================
# ocm_study.tcl : attempts at the output common-mode margin line
# ==============================================================================
# Usage: tclsh scripts/ocm_study.tcl PARAMS ATTEMPTS JOBS
# Sizes every attempt of ATTEMPTS (parameters of PARAMS changed), writes its
# netlist to build/study/ocm/NAME, runs it at every corner and supply, and
# holds it to every budget line without stopping at the first that fails.
# Writes doc/fdamp_ocm_attempts.md; make size copies its tables into
# doc/fdamp_sizes.md. A run that cannot be judged stops with 1.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require dashpair
cd $root

proc stop {message} {
    puts stderr "ocm_study: $message"
    exit 1
}

if {[llength $argv] != 3} {
    stop "usage: tclsh scripts/ocm_study.tcl PARAMS ATTEMPTS JOBS"
}
lassign $argv params_path attempts_path jobs

# ------------------------------------------------------------------------------
# Attempts
# ------------------------------------------------------------------------------
set attempts {}
proc attempt {name about changes} {
    global attempts
    if {[dict exists $attempts $name]} {
        error "attempt $name is given twice"
    }
    if {[llength $changes] % 2} {
        error "attempt $name must change NAME VALUE pairs, got '$changes'"
    }
    dict set attempts $name [dict create about $about changes $changes]
}
if {![file readable $attempts_path]} {
    stop "$attempts_path is missing"
}
if {[catch {source $attempts_path} message]} {
    stop "$attempts_path cannot be read: $message"
}
if {![dict size $attempts]} {
    stop "$attempts_path names no attempt"
}

# The parameters file with each change written into its line, read back as
# the plan reads any parameters file.
proc changed_params {base changes path} {
    set handle [open $base]
    set text [read $handle]
    close $handle
    foreach {name value} $changes {
        if {![regsub -line "^(param\\s+$name\\s+)\\S+" $text "\\1$value" text]} {
            error "$name is not a parameter of $base"
        }
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return [dashpair::plan::read_params $path]
}

# ------------------------------------------------------------------------------
# Each attempt
# ------------------------------------------------------------------------------
# The worst figure of every line and whether it holds.
proc lines_held {lines figures} {
    set result {}
    foreach line [dashpair::plan::judge $lines $figures] {
        lassign $line name key kind limit corner value past
        dict set result $name [dict create key $key kind $kind limit $limit corner $corner value $value holds [expr {!$past}]]
    }
    return $result
}

# An attempt whose runs fail is reported with the reason, and judges nothing.
set results {}
dict for {name entry} $attempts {
    set folder build/study/ocm/$name
    if {[catch {
        set params [changed_params $params_path [dict get $entry changes] $folder/params.tcl]
        set sized [dashpair::plan::size $params]
        file mkdir $folder
        set handle [open $folder/fdamp.spice w]
        puts $handle [dashpair::plan::netlist $sized $folder/params.tcl]
        puts $handle ".end"
        close $handle
        set figures [dashpair::corners::run $folder/fdamp.spice $folder/corners $jobs]
        set parts [dashpair::plan::parts $folder/fdamp.spice $params $folder]
        set figures [dashpair::plan::derive $parts $figures]
        lassign [dashpair::plan::static_figures $sized $params $parts] static
        set held [dict merge [lines_held $dashpair::plan::corner_lines $figures] \
            [lines_held $dashpair::plan::static_lines $static]]
        set errors [lmap {corner values} $figures {dict get $values vocm_err_mv}]
        set sigmas [lmap {corner values} $figures {dict get $values ocm_sigma_mv}]
    } message]} {
        dict set results $name [dict create failed $message]
        puts "ocm_study: $name not judged: $message"
        continue
    }
    dict set results $name [dict create held $held drop [dict get $sized drop] \
        errors [list [tcl::mathfunc::min {*}$errors] [tcl::mathfunc::max {*}$errors]] \
        sigmas [list [tcl::mathfunc::min {*}$sigmas] [tcl::mathfunc::max {*}$sigmas]] \
        shares [dashpair::plan::shares $figures]]
    puts "ocm_study: $name sized and run"
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
proc row {cells} {
    return "| [join $cells { | }] |"
}
proc figure {held name {format %.2f}} {
    set line [dict get $held $name]
    set text "[format $format [dict get $line value]] ([dict get $line corner])"
    if {![dict get $line holds]} {
        append text ", fails"
    }
    return $text
}

set lines [list "# fdamp output common-mode attempts" "" \
    "This file is generated by \`make study-ocm\` (\`scripts/ocm_study.tcl\`) from \`$params_path\` and \`$attempts_path\`; do not edit it. Each attempt is the parameters file with the changes of the first table, sized by the plan and run at every corner and supply as \`make size\` runs the chosen one (\`tcl/dashpair/corners.tcl\`). The second table gives the worst figure of the margin line and of the lines it must not break, with the corner where it falls; a line past its limit says so. σ is the Pelgrom sum of \`dashpair::pelgrom::ocm\` at each corner." "" \
    [row {attempt changes "what it tries"}] [row [lrepeat 3 ---]]]
dict for {name entry} $attempts {
    set changes [dict get $entry changes]
    lappend lines [row [list $name [expr {[llength $changes] ? [join [lmap {key value} $changes {string cat "$key = $value"}] {, }] : "none"}] \
        [dict get $entry about]]]
}
lappend lines "" [row {attempt "OCM margin (mV)" "OCM error (mV)" "σ OCM (mV)" "M7 pole / crossover" "CM PM, drain (°)" "CM PM, gate (°)" "gain (dB)" "PM (°)" "VDS − VDSsat (mV)" "footprints (µm²)" "lines past their limit"}] \
    [row [lrepeat 12 ---]]
set unjudged 0
dict for {name result} $results {
    if {[dict exists $result failed]} {
        incr unjudged
        set reason [string map {| /} [lindex [split [dict get $result failed] \n] 0]]
        lappend lines [row [concat $name [lrepeat 10 "not judged"] [list "not judged: $reason"]]]
        continue
    }
    set held [dict get $result held]
    set failing [lmap {line entry} $held {expr {[dict get $entry holds] ? [continue] : $line}}]
    lappend lines [row [list $name [figure $held ocm_margin] \
        [format "%.2f to %.2f" {*}[dict get $result errors]] [format "%.2f to %.2f" {*}[dict get $result sigmas]] \
        [figure $held m7_pole] [figure $held cm_phase_margin %.1f] [figure $held cm_phase_margin_gate %.1f] \
        [figure $held dc_gain] [figure $held phase_margin %.1f] [figure $held saturation %.0f] \
        [figure $held footprints %.0f] [expr {[llength $failing] ? [join $failing {, }] : "none"}]]]
}
lappend lines "" "The third table splits each attempt's systematic error by its cause, as section 2 of the sizes report does for the chosen one (\`dashpair::pelgrom::ocm_systematic\`): the range over the corners of the mirror term (M2A and M2B against M7), the group term (M6A and M6B against M6C) and the tail term (M8 against M5)." "" \
    [row {attempt "mirror (mV)" "group (mV)" "tail (mV)"}] [row [lrepeat 4 ---]]
dict for {name result} $results {
    if {[dict exists $result failed]} {
        lappend lines [row [concat $name [lrepeat 3 "not judged"]]]
        continue
    }
    lappend lines [row [list $name {*}[lmap group {mirror group tail} {format "%.2f to %.2f" {*}[dict get $result shares $group]}]]]
}

set handle [open doc/fdamp_ocm_attempts.md w]
puts $handle [join $lines \n]
close $handle
puts "ocm_study: wrote doc/fdamp_ocm_attempts.md"
if {$unjudged} {
    stop "$unjudged attempts were not judged"
}
