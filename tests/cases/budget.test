# ==============================================================================
# budget.test : pending budget rows and the sizing run's files
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set dashpair::device::folder build/lut
set folder build/tests/budget
file delete -force $folder
file mkdir $folder

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc error_of {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [lrange [dict get $options -errorcode] 1 2] $message]
}

# The pending list of the project with the footprint row added, and without
set rows [read_file signoff/pending]
set plain [write_file $folder/pending_plain [regsub -all -line {^unbuilt:budget:footprints\s.*\n} $rows {}]]
set listing [write_file $folder/pending_listed \
    "[read_file $plain]unbuilt:budget:footprints              group footprints over the plan line of 12,000 um2\n"]

# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------
test budget-pending-1 {rows are read as key and reason, blank lines passed over, in file order} -body {
    set path [write_file $folder/rows "fdamp:spec:dc_gain      amplifier not laid out yet\n\nunbuilt:budget:footprints  12,895 um2 on 17a9873  \nprims:faults:*  a: b\n"]
    dashpair::pending::read $path
} -result {fdamp:spec:dc_gain {amplifier not laid out yet} unbuilt:budget:footprints {12,895 um2 on 17a9873} prims:faults:* {a: b}}

test budget-pending-2 {a missing list, a key without a reason, a key of one part or four, and a key given twice stop naming the line} -body {
    list [lindex [error_of {dashpair::pending::read $folder/none}] 0] \
        [error_of {dashpair::pending::read [write_file $folder/bare "fdamp:spec:dc_gain  reason\nunbuilt:budget:footprints\n"]}] \
        [lindex [error_of {dashpair::pending::read [write_file $folder/one "footprints   too large\n"]}] 0] \
        [lindex [error_of {dashpair::pending::read [write_file $folder/four "a:b:c:d   four parts\n"]}] 0] \
        [error_of {dashpair::pending::read [write_file $folder/twice "a:b  one\na:b  two\n"]}]
} -result [list {PENDING missing} \
    [list {PENDING garbled} "pending: $folder/bare line 2 is not a key and a reason: 'unbuilt:budget:footprints'"] \
    {PENDING garbled} {PENDING garbled} \
    [list {PENDING twice} "pending: $folder/twice line 2 gives a:b a second time"]]

test budget-pending-3 {the plan takes the budget rows of the list, and a row naming no budget line stops} -body {
    list [dashpair::plan::listed $listing] [dashpair::plan::listed $plain] \
        [error_of {dashpair::plan::listed [write_file $folder/unknown "unbuilt:budget:colour  no such line\n"]}] \
        [lindex [error_of {dashpair::plan::listed $folder/none}] 0]
} -result [list footprints {} [list {PLAN pending} "plan: pending row unbuilt:budget:colour of $folder/unknown names no budget line of the plan"] {PENDING missing}]

# ------------------------------------------------------------------------------
# Lines held with their rows
# ------------------------------------------------------------------------------
set figures {static/- {footprints_um2 12001.0}}
set line {{footprints footprints_um2 max 12000 {}}}

test budget-hold-1 {a line just past its limit goes on as unmet when listed and stops when not} -body {
    list [dashpair::plan::hold $line $figures footprints] [error_of {dashpair::plan::hold $line $figures}]
} -result {{{footprints footprints_um2 max 12000 static/- 12001.0 1}} {{BUDGET footprints} {plan: budget line footprints fails at static/-: footprints_um2 is 12001, at most 12000}}}

test budget-hold-2 {a listed line just inside its limit stops, because its row must be dropped, and an unlisted one holds} -body {
    set inside {static/- {footprints_um2 11999.0}}
    list [lindex [error_of {dashpair::plan::hold $line $inside footprints}] 0] [dashpair::plan::hold $line $inside]
} -result {{BUDGET footprints} {{footprints footprints_um2 max 12000 static/- 11999.0 0}}}

# The listed row covers only its own line: a second line past its limit
# still stops, whichever order the two are held in.
test budget-hold-3 {a row covers its own line only, in either order} -body {
    set both {static/- {footprints_um2 12001.0 m7_area_um2 15.0}}
    set other {m7_area m7_area_um2 min 16 {}}
    list [lindex [error_of {dashpair::plan::hold [list [lindex $line 0] $other] $both footprints}] 0] \
        [lindex [error_of {dashpair::plan::hold [list $other [lindex $line 0]] $both footprints}] 0]
} -result {{BUDGET m7_area} {BUDGET m7_area}}

# ------------------------------------------------------------------------------
# The sizing run's files
# ------------------------------------------------------------------------------
# Each run writes into a scratch root that holds the last good files; the
# device tables are the project's.
proc size_run {name params pending} {
    set out $::folder/$name
    foreach {from to} {build/netlist/fdamp.spice build/netlist/fdamp.spice build/sizes/fdamp.tcl build/sizes/fdamp.tcl
                        doc/fdamp_sizes.md doc/fdamp_sizes.md} {
        file mkdir [file dirname $out/$to]
        write_file $out/$to "last good $from\n"
    }
    set status [catch {exec tclsh scripts/size.tcl -out $out -pending $pending $params 2 2>@1} output]
    return [list $status $output $out]
}

proc untouched {out} {
    lmap path {build/netlist/fdamp.spice build/sizes/fdamp.tcl doc/fdamp_sizes.md} {
        expr {[read_file $out/$path] eq "last good $path\n" ? "kept" : "$path changed"}
    }
}

proc params_with {name changes} {
    set text [read_file fdamp/params.tcl]
    foreach {key value} $changes {
        regsub -line "^(param\\s+$key\\s+)\\S+" $text "\\1$value" text
    }
    write_file $::folder/$name.tcl $text
}

# CC of 0.5 pF fails the phase-margin line after the corner runs, as the
# cc_halved fault does.
test budget-run-1 {a run that fails a line after its corner runs leaves the last good sizes, netlist and report} -body {
    lassign [size_run small_cc [params_with small_cc {cc 0.5e-12}] $plain] status output out
    list $status [regexp {budget line phase_margin fails at \S+: pm_deg is [0-9.]+, at least 60} $output] [untouched $out]
} -result {1 1 {kept kept kept}}

# CC of 10 um units, eight a side in three rows, sums to 12,914 um2 with
# M4's drain gap of 0.3 um (12,798 um2 on f2b3246, 12,895 um2 on 1085b69);
# the line is judged on the sizes before any corner is run.
test budget-run-2 {the footprint line past its limit without its row stops and keeps the last good files} -body {
    lassign [size_run wide_cc [params_with wide_cc {cc_unit 10}] $plain] status output out
    list $status [regexp {budget line footprints fails at static/-: footprints_um2 is 12914, at most 12000} $output] [untouched $out]
} -result {1 1 {kept kept kept}}

test budget-run-3 {the same line with its row listed is printed as unmet on the console and in the report, and the run goes on} -body {
    lassign [size_run wide_listed [params_with wide_cc {cc_unit 10}] $listing] status output out
    set report [read_file $out/doc/fdamp_sizes.md]
    set netlist [read_file $out/build/netlist/fdamp.spice]
    list $status \
        [regexp -line "^size: budget line footprints is unmet at static/-: footprints_um2 is 12914, at most 12000; $listing lists unbuilt:budget:footprints$" $output] \
        [regexp -line {^size: every other budget line holds$} $output] \
        [regexp -line "^\\| footprints \\| footprints_um2 \\| ≤ 12000 \\| static/- \\| 12914 \\| unmet, listed in `$listing` \\|$" $report] \
        [regexp -line {^\| phase_margin \| pm_deg \| ≥ 60 \| \S+ \| [0-9.]+ \| holds \|$} $report] \
        [regexp -line {^XCCA_8 } $netlist]
} -result {0 1 1 1 1 1}

test budget-run-4 {a garbled or missing pending list stops the run before it writes anything} -body {
    set garbled [write_file $folder/pending_garbled "[read_file $plain]unbuilt:budget:footprints\n"]
    lassign [size_run garbled fdamp/params.tcl $garbled] status output out
    lassign [size_run missing fdamp/params.tcl $folder/none] status_missing output_missing out_missing
    list $status [regexp {is not a key and a reason} $output] [untouched $out] \
        $status_missing [regexp {pending: \S+ is missing} $output_missing] [untouched $out_missing]
} -result {1 1 {kept kept kept} 1 1 {kept kept kept}}

# ------------------------------------------------------------------------------
# The model check without a netlist
# ------------------------------------------------------------------------------
test budget-model-1 {the model check refuses a missing netlist, and make runs the sizing before it} -body {
    set status [catch {exec tclsh scripts/check_model.tcl $folder/empty/build/netlist/fdamp.spice 2>@1} output]
    set plan [exec env -u MAKEFLAGS -u MAKELEVEL make -n -W fdamp/params.tcl check-model 2>@1]
    set sizing [lsearch -regexp [split $plan \n] {scripts/size\.tcl fdamp/params\.tcl}]
    set check [lsearch -regexp [split $plan \n] {scripts/check_model\.tcl build/netlist/fdamp\.spice;}]
    list $status [regexp {no netlist at} $output] [expr {$sizing >= 0 && $check > $sizing}] \
        [regexp {fdamp_trial} $plan]
} -result {1 1 1 0}

cleanupTests
