# ==============================================================================
# study.test : attempts of a sizing study and the ngspice runner's streams
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set folder build/tests/study
file delete -force $folder
file mkdir $folder

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc study_error {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# ------------------------------------------------------------------------------
# Attempts file
# ------------------------------------------------------------------------------
test study-attempts-1 {attempts come back in file order with their changes, comments passed over} -body {
    set path [write_file $folder/two.tcl "# two attempts\nattempt wide {CC wider} {\n    cc_unit 14.2  cc_rows 2\n}\n\nattempt before {as it was} {}\n"]
    dashpair::study::attempts $path
} -result {wide {about {CC wider} changes {
    cc_unit 14.2  cc_rows 2
}} before {about {as it was} changes {}}}

test study-attempts-2 {a missing file, no attempt, a name given twice, an odd change list, a wrong count and other Tcl stop} -body {
    lmap {name text} {
        empty  "# nothing\n"
        twice  "attempt a {x} {}\nattempt a {y} {}\n"
        odd    "attempt a {x} {cc_unit}\n"
        short  "attempt a {x}\n"
        other  "file delete fdamp/params.tcl\n"
    } {
        study_error [list dashpair::study::attempts [write_file $folder/$name.tcl $text]]
    }
} -match glob -result [list "study: $folder/empty.tcl names no attempt" \
    "study: $folder/twice.tcl cannot be read: attempt a is given twice" \
    "study: $folder/odd.tcl cannot be read: attempt a must change NAME VALUE pairs, got 'cc_unit'" \
    "study: $folder/short.tcl cannot be read: an attempt is given as *" \
    "study: $folder/other.tcl cannot be read: invalid command name \"file\""]

test study-attempts-3 {a missing attempts file stops naming it} -body {
    study_error {dashpair::study::attempts $folder/none.tcl}
} -result "study: $folder/none.tcl is missing"

# ------------------------------------------------------------------------------
# Changed parameters
# ------------------------------------------------------------------------------
test study-params-1 {a change is written into its line and read back, and the rest stays} -body {
    set changed [dashpair::study::changed_params fdamp/params.tcl {cc_unit 10 cc_rows 4} $folder/changed/params.tcl]
    set base [dashpair::plan::read_params fdamp/params.tcl]
    list [dict get $changed cc_unit] [dict get $changed cc_rows] \
        [expr {[dict remove $changed cc_unit cc_rows] eq [dict remove $base cc_unit cc_rows]}]
} -result {10 4 1}

test study-params-2 {an unknown parameter and a value the plan refuses stop naming them} -body {
    list [study_error {dashpair::study::changed_params fdamp/params.tcl {colour 3} $folder/colour/params.tcl}] \
        [string match "plan: cc_rows must be one of *" \
            [study_error {dashpair::study::changed_params fdamp/params.tcl {cc_rows 9} $folder/rows/params.tcl}]]
} -result {{study: colour is not a parameter of fdamp/params.tcl} 1}

# ------------------------------------------------------------------------------
# ngspice's streams
# ------------------------------------------------------------------------------
# Node b has no path to ground at DC, so the operating point warns of a
# singular matrix on stderr before gmin stepping solves it. The warning
# follows the output, and the figures printed round it read whole.
test study-streams-1 {the runner keeps stderr apart from the figures and returns it after them} -body {
    set deck [join [list "* streams" "V1 a 0 1" "R1 a 0 1k" "C1 a b 1p" "C2 b 0 1p" ".control" \
        "echo before = 1.25" "op" "echo after = 2.5" ".endc" ".end"] \n]
    set output [dashpair::sim::run $deck $folder/streams]
    set lines [split $output \n]
    set warning [lsearch -glob $lines "Warning: singular matrix*"]
    list [dashpair::sim::figure $output before] [dashpair::sim::figure $output after] \
        [expr {$warning > [lsearch -glob $lines "after = *"]}] \
        [regexp {singular matrix} [read [set handle [open $folder/streams/stderr.txt]]][close $handle]]
} -result {1.25 2.5 1 1}

# noopiter sends the operating point straight to gmin stepping, whose notes
# go to stderr and are no trouble to the corner runs.
test study-streams-2 {the corner runs keep stderr apart in the same way, two side by side} -body {
    set deck [join [list "* streams" "V1 a 0 1" "R1 a b 1k" "R2 b 0 1k" ".options noopiter" ".control" \
        "echo before = 1.25" "op" "echo after = 2.5" ".endc" ".end"] \n]
    set jobs [lmap label {one two} {dict create label $label folder $folder/corners_$label deck $deck}]
    set outputs [dashpair::corners::execute $jobs 2]
    lmap label {one two} {
        set output [dict get $outputs $label]
        set lines [split $output \n]
        list [dashpair::sim::figure $output after] \
            [expr {[lsearch -glob $lines "Note: Dynamic gmin stepping completed*"] > [lsearch -glob $lines "after = *"]}]
    }
} -result {{2.5 1} {2.5 1}}

cleanupTests
