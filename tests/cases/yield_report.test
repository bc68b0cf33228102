# ==============================================================================
# yield_report.test : yield report from the signoff runs
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set fixtures tests/cases/yield_report
set folder   build/tests/yield_report
file delete -force $folder
file mkdir $folder

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A fixture holds a run's files one after another, each under a
# "==> PATH <==" line, and comes out as the folder signoff would leave.
proc unpack {fixture name} {
    set run $::folder/$name
    file delete -force $run
    set path ""
    set text ""
    foreach line [split [string trimright [read_file $::fixtures/$fixture.txt] \n] \n] {
        if {[regexp {^==> (\S+) <==$} $line -> next]} {
            if {$path ne ""} {
                write_file $run/$path $text
            }
            set path $next
            set text ""
        } else {
            append text $line \n
        }
    }
    write_file $run/$path $text
    return $run
}

proc report {runs {samples 3} {limits tests/cases/yield_report/limits.toml}} {
    exec tclsh scripts/yield_report.tcl $limits fdamp $samples $::folder/report.md {*}$runs 2>@1
    return [read_file $::folder/report.md]
}

# A failed report returns its message, and the earlier report must stay.
proc refused {runs {samples 3}} {
    set old [write_file $::folder/report.md "earlier report\n"]
    set failed [catch {report $runs $samples} message]
    if {!$failed} {
        return "no failure"
    }
    if {[read_file $old] ne "earlier report\n" || [file exists $old.partial]} {
        return "the earlier report was touched"
    }
    return [string map [list "$::folder/" ""] [lindex [split $message \n] 0]]
}

# One table line of a section as a dict of its columns
proc table_row {text section name} {
    set inside 0
    foreach line [split $text \n] {
        if {[string match "## *" $line]} {
            set inside [string match "## $section *" $line]
        }
        if {$inside && [string match "| $name |*" $line]} {
            set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
            if {[llength $cells] == 6} {
                lassign $cells corner temp vdd samples pass yield
                return [dict create corner $corner temp $temp vdd $vdd samples $samples pass $pass yield $yield]
            }
            lassign $cells row figure unit limit worst kind sample seed holds
            return [dict create figure $figure unit $unit limit $limit worst $worst kind $kind \
                sample $sample seed $seed holds $holds]
        }
    }
    error "no row $name in section $section"
}

proc worsts {text section} {
    lmap name {gain ocm offset idd} {
        set row [table_row $text $section $name]
        list $name [dict get $row worst] [dict get $row sample]
    }
}

# ------------------------------------------------------------------------------
# Counts and worst figures
# ------------------------------------------------------------------------------
test yield-report-1 {the counts, and each row's worst figure with its sample, seed, limit and unit} -body {
    set text [report [list [unpack order_a order_a]]]
    set counts [table_row $text 1 tt]
    list [dict get $counts samples] [dict get $counts pass] [dict get $counts yield] \
        [dict get $counts vdd] [dict get $counts temp] \
        [dict values [table_row $text 2 gain]] [dict values [table_row $text 2 idd]]
} -result {3 1 {33.3 %} 1.2 27 {`ac.gain_db` dB {at least 55} 54 least 3 3 no} {`dc.idd_ua` uA {at most 300} 305 greatest 1 1 no}}

# Each kind of row has its worst first in one order and last in the other.
# The ocm row's least and the offset row's greatest are not their worst.
test yield-report-2 {the worst of each kind of row, whichever order the samples come in} -body {
    list [worsts [report [list [unpack order_a order_a]]] 2] \
        [worsts [report [list [unpack order_b order_b]]] 2]
} -result {{{gain 54 3} {ocm 12 3} {offset -8 1} {idd 305 1}} {{gain 54 1} {ocm 12 1} {offset -8 3} {idd 305 3}}}

test yield-report-3 {the kind of worst taken is named, and the seed comes from the sample's header} -body {
    set text [report [list [unpack order_b order_b]]]
    list [lmap name {gain ocm offset idd} {dict get [table_row $text 2 $name] kind}] \
        [dict get [table_row $text 2 gain] seed]
} -result {{least {largest magnitude} {largest magnitude} greatest} 101}

# A sample failing one row and a sample failing two are both fails.
test yield-report-4 {failing samples are counted as fails} -body {
    set run [unpack order_a failing]
    set log $run/spec/yield/tt_vdd_1.2_sample_2/command.log
    write_file $log [string map {"dc_idd_ua = 280\npass = 1" "dc_idd_ua = 301\nyield: row idd fails at 301\npass = 0"} [read_file $log]]
    write_file $run/spec/values.csv [string map {0.3333333333333333 0.0} [read_file $run/spec/values.csv]]
    dict get [table_row [report [list $run]] 1 tt] pass
} -result 0

# At 1.08 V every worst sits exactly on its limit, samples 2 and 3 tie and
# the lower is named; at 1.2 V sample 2 is just past every limit.
test yield-report-5 {a worst on its limit holds, and one just past it does not} -body {
    set text [report [list [unpack edge_at at] [unpack edge_past past]]]
    set holds {}
    foreach section {2 3} {
        lappend holds [lmap name {gain ocm offset idd} {
            set row [table_row $text $section $name]
            list [dict get $row worst] [dict get $row sample] [dict get $row holds]
        }]
    }
    list {*}$holds [dict get [table_row $text 1 tt] pass]
} -result {{{55 2 yes} {-15 2 yes} {-10 2 yes} {300 2 yes}} {{54.999 2 no} {15.001 2 no} {-10.001 2 no} {300 2 no}} 3}

test yield-report-6 {the report says it is generated, by what and from which commit} -body {
    set text [report [list [unpack order_a order_a]]]
    set commit [dashpair::report::commit]
    list [string match "# fdamp parametric yield" [lindex [split $text \n] 0]] \
        [string match "This file is generated by `make yield` (`scripts/yield_report.tcl`) *\
            at commit $commit; do not edit it." [lindex [split $text \n] 2]]
} -result {1 1}

# The netlist that signoff names in values.csv is the one the report names:
# signoff sim writes 'layout' there for a run of the extracted netlist, as
# in the 200-sample run of make yield on f2b3246.
test yield-report-7 {runs of the extracted netlist are reported as such} -body {
    set run [unpack order_a extracted]
    write_file $run/spec/values.csv [string map {,schematic ,layout} [read_file $run/spec/values.csv]]
    set text [report [list $run]]
    list [string match "*The extracted netlist of the layout of fdamp was run at 3 mismatch samples*" $text] \
        [string match "*sized schematic*" $text]
} -result {1 0}

# ------------------------------------------------------------------------------
# Runs that cannot be reported
# ------------------------------------------------------------------------------
set sample tt_vdd_1.2_sample_2

test yield-report-input-1 {a missing log, values file or run folder fails naming it} -body {
    set run [unpack order_a missing]
    file delete $run/spec/yield/$sample/command.log
    set first [refused [list $run]]
    set run [unpack order_a no_values]
    file delete $run/spec/values.csv
    list $first [refused [list $run]] [refused [list $folder/none]]
} -result [list "yield_report: missing/spec/yield/$sample/command.log is missing" \
    "yield_report: no_values/spec/values.csv is missing" "yield_report: none/spec/values.csv is missing"]

test yield-report-input-2 {an empty log or header fails naming it} -body {
    set run [unpack order_a empty]
    write_file $run/spec/yield/$sample/command.log ""
    set first [refused [list $run]]
    set run [unpack order_a empty_header]
    write_file $run/spec/yield/$sample/header.spice "\n"
    list $first [refused [list $run]]
} -result [list "yield_report: empty/spec/yield/$sample/command.log is empty" \
    "yield_report: empty_header/spec/yield/$sample/header.spice is empty"]

test yield-report-input-3 {a garbled line or nan in a log, or a garbled values line, fails naming the line} -body {
    set run [unpack order_a garbled]
    set log $run/spec/yield/$sample/command.log
    write_file $log [string map {"dc_vocm_err_mv = 3" "dc_vocm_err_mv = 3x"} [read_file $log]]
    set first [refused [list $run]]
    set run [unpack order_a warning]
    set log $run/spec/yield/$sample/command.log
    write_file $log "Warning: some note\n[read_file $log]"
    set run_nan [unpack order_a nan]
    set log $run_nan/spec/yield/$sample/command.log
    write_file $log [string map {"dc_idd_ua = 280" "dc_idd_ua = nan"} [read_file $log]]
    set run_csv [unpack order_a garbled_csv]
    write_file $run_csv/spec/values.csv [string map {"mean of 3 samples" "3 samples"} [read_file $run_csv/spec/values.csv]]
    list $first [refused [list $run]] [refused [list $run_nan]] \
        [string match "*unparsed line 'parametric_yield,*" [refused [list $run_csv]]]
} -result [list "yield_report: garbled/spec/yield/$sample/command.log: unparsed line 'dc_vocm_err_mv = 3x'" \
    "yield_report: warning/spec/yield/$sample/command.log: unparsed line 'Warning: some note'" \
    "yield_report: nan/spec/yield/$sample/command.log: unparsed line 'dc_idd_ua = nan'" 1]

test yield-report-input-9 {runs of two netlists, or a netlist signoff does not name, fail} -body {
    set schematic [unpack order_a view_schematic]
    set extracted [unpack edge_at view_extracted]
    write_file $extracted/spec/values.csv [string map {,schematic ,layout} [read_file $extracted/spec/values.csv]]
    set unknown [unpack order_a view_unknown]
    write_file $unknown/spec/values.csv [string map {,schematic ,extracted} [read_file $unknown/spec/values.csv]]
    list [refused [list $schematic $extracted]] [refused [list $extracted $schematic]] \
        [string match "*unparsed line 'parametric_yield,*,extracted'" [refused [list $unknown]]]
} -result [list "yield_report: the runs mix the netlists layout and schematic" \
    "yield_report: the runs mix the netlists layout and schematic" 1]

test yield-report-input-4 {a sample without a figure or without its pass line fails} -body {
    set run [unpack order_a no_figure]
    set log $run/spec/yield/$sample/command.log
    write_file $log [string map {"dc_idd_ua = 280\n" ""} [read_file $log]]
    set first [refused [list $run]]
    set run [unpack order_a no_pass]
    set log $run/spec/yield/$sample/command.log
    write_file $log [string map {"pass = 1\n" ""} [read_file $log]]
    list $first [refused [list $run]]
} -result [list "yield_report: no_figure/spec/yield/$sample/command.log: no figure dc_idd_ua" \
    "yield_report: no_pass/spec/yield/$sample/command.log: no pass line"]

test yield-report-input-5 {a sample count other than the one asked for, or short of signoff's, fails} -body {
    set run [unpack order_a short]
    set first [refused [list $run] 4]
    file delete -force $run/spec/yield/tt_vdd_1.2_sample_3
    list $first [refused [list $run]]
} -result [list "yield_report: short holds 3 samples, where 4 were asked for" \
    "yield_report: short/spec/yield holds 2 samples, where values.csv counts 3"]

test yield-report-input-6 {a pass line that disagrees with the failing rows fails} -body {
    set run [unpack order_a disagree]
    set log $run/spec/yield/$sample/command.log
    write_file $log [string map {"pass = 1" "pass = 0"} [read_file $log]]
    refused [list $run]
} -result "yield_report: disagree/spec/yield/$sample/command.log: pass = 0 with 0 failing rows"

test yield-report-input-7 {a share in values.csv that disagrees with the pass lines fails} -body {
    set run [unpack order_a share]
    write_file $run/spec/values.csv [string map {0.3333333333333333 0.6666666666666666} [read_file $run/spec/values.csv]]
    refused [list $run]
} -result "yield_report: share: 0.6666666666666666 in values.csv, where 1 of 3 samples pass"

# The largest magnitude would not be the worst of -15 to 10.
test yield-report-input-8 {a row whose two bounds are not mirrored about zero fails} -body {
    set limits [write_file $folder/lopsided.toml [string map {"max    = 15" "max    = 10"} \
        [read_file $fixtures/limits.toml]]]
    list [catch {report [list [unpack order_a lopsided]] 3 $limits} message] [lindex [split $message \n] 0]
} -result {1 {yield_report: row ocm has bounds -15.0 and 10.0, not mirrored about zero}}

# ------------------------------------------------------------------------------
# Against signoff's own output
# ------------------------------------------------------------------------------
# Three samples of the real yield bench at 1.2 V. The report's least gain and
# its sample are checked against that sample's AC log, read directly, and
# against the range signoff prints.
set signoff_run $folder/signoff
test yield-report-signoff-1 {the worst gain and its sample agree with the sample's own AC log} -body {
    set printed [exec env PDK=ihp-sg13g2 signoff sim -j 2 --out $signoff_run signoff/fdamp.toml yield \
        --schematic --samples 3 --at vdd=1.2 2>@1]
    set row [table_row [report [list $signoff_run] 3 signoff/fdamp.limits.toml] 2 dc_gain]
    set sample [dict get $row sample]
    set log [read_file $signoff_run/spec/yield/tt_vdd_1.2_sample_$sample/ac/run.log]
    regexp -line {^gain_db\s*=\s*(\S+)$} $log -> direct
    regexp {ac_gain_db=([0-9.eE+-]+)\.\.} $printed -> least
    set others {}
    foreach other {1 2 3} {
        set text [read_file $signoff_run/spec/yield/tt_vdd_1.2_sample_$other/ac/run.log]
        regexp -line {^gain_db\s*=\s*(\S+)$} $text -> value
        lappend others [expr {$value >= $direct}]
    }
    list [expr {abs([dict get $row worst] - $direct) < 1e-3}] [expr {abs($least - $direct) < 1e-3}] $others
} -result {1 1 {1 1 1}}

cleanupTests
