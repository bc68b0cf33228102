# ==============================================================================
# fdamp_psrr_bench.test : DC supply rejection of the psrr bench
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] bench_helpers.tcl]

set psrr_bench   build/benches/psrr.spice
set psrr_netlist build/netlist/fdamp.spice

# ------------------------------------------------------------------------------
# Linear stand-in
# ------------------------------------------------------------------------------
# The DUT is replaced by a source for the differential output,
#   vod = Adm vid + 0.5 (vicm - 0.3) + Ap v(vdd),
# split half and half about VOCM. The common-mode term is there so that a
# bench reading the wrong source is seen. The loop sets vid = vdm - vod, so
#   vod (1 + Adm) = Adm vdm + Ap vdd + ...
# and the closed-loop gains are Adm / (1 + Adm) from VDM and Ap / (1 + Adm)
# from VDD. Their ratio is Adm / Ap exactly, whatever Adm.
proc psrr_standin {text adm supply} {
    bench::replaced $text [list \
        "Bvod  vod  0    V = $adm * (v(inp) - v(inn)) + 0.5 * ((v(inp) + v(inn)) / 2 - 0.3) + $supply * v(vdd)" \
        "Eoutp outp vocm vod 0 0.5" \
        "Eoutn outn vocm vod 0 -0.5"]
}

proc psrr_figure {text folder {netlists {}}} {
    dashpair::sim::figure [bench::run $text $netlists $folder] psrr_db
}

# The bench with its two closed-loop gains printed beside the figure
proc psrr_with_gains {text} {
    set line "echo psrr_db = "
    if {[string first $line $text] < 0} {
        error "the bench prints no psrr_db"
    }
    string map [list $line "echo dm_gain = \$&dm\necho other_gain = \$&other\n$line"] $text
}

proc psrr_gains {output} {
    lmap name {dm_gain other_gain psrr_db} {dashpair::sim::figure $output $name}
}

# Adm = 1000, Ap = 0.003: 20 log10(333333) = 110.458 dB
test fdamp-psrr-bench-1 {a stand-in of 110.46 dB reads back within 0.01 dB} -body {
    bench::close_to [psrr_figure [psrr_standin [bench::read_text $psrr_bench] 1000 0.003] fdamp_psrr_110] 110.4576 0.01
} -result ok

test fdamp-psrr-bench-2 {a negative supply gain reads the same 110.46 dB} -body {
    bench::close_to [psrr_figure [psrr_standin [bench::read_text $psrr_bench] 1000 -0.003] fdamp_psrr_negative] 110.4576 0.01
} -result ok

# Adm = 2000, Ap = 0.05: 20 log10(40000) = 92.041 dB
test fdamp-psrr-bench-3 {a stand-in of 92.04 dB reads back within 0.01 dB} -body {
    bench::close_to [psrr_figure [psrr_standin [bench::read_text $psrr_bench] 2000 0.05] fdamp_psrr_92] 92.0412 0.01
} -result ok

# Adm = 10, Ap = 0.002 leaves the loop 9 % short of unity:
#   VDM gain = 10 / 11    = 0.909091
#   VDD gain = 0.002 / 11 = 1.81818e-4
#   PSRR     = 20 log10(10 / 0.002) = 73.979 dB, the open-loop ratio
test fdamp-psrr-bench-4 {with a low Adm the closed-loop gains are Adm and Ap over 1 + Adm and their ratio is the open-loop one} -body {
    set text [psrr_with_gains [psrr_standin [bench::read_text $psrr_bench] 10 0.002]]
    lassign [psrr_gains [bench::run $text {} fdamp_psrr_low_gain]] dm other figure
    list [bench::relative_to $dm 0.909091 1e-5] [bench::relative_to $other 1.81818e-4 1e-5] \
        [bench::close_to $figure 73.9794 0.01]
} -result {ok ok ok}

test fdamp-psrr-bench-5 {no supply gain reads the bench's 200 dB} -body {
    psrr_figure [psrr_standin [bench::read_text $psrr_bench] 1000 0] fdamp_psrr_none
} -result 200

# ------------------------------------------------------------------------------
# Bad loops and garbled benches
# ------------------------------------------------------------------------------
# Adm = 0.1 gives a VDM gain of 0.091.
test fdamp-psrr-bench-6 {a stand-in with too small a differential gain fails} -body {
    bench::failed_run [psrr_standin [bench::read_text $psrr_bench] 0.1 0.003] fdamp_psrr_small psrr_db
} -result {1 1 0}

# Adm = -1000 is positive feedback, and its VDM gain of 1000 / 999 = 1.001
# lies close to 1. It must fail all the same.
test fdamp-psrr-bench-7 {an inverted stand-in fails} -body {
    bench::failed_run [psrr_standin [bench::read_text $psrr_bench] -1000 0.003] fdamp_psrr_inverted psrr_db
} -result {1 1 0}

test fdamp-psrr-bench-8 {a bench with its DUT line removed fails} -body {
    bench::failed_run [regsub -line {^xdut .*$} [bench::read_text $psrr_bench] {}] fdamp_psrr_open psrr_db
} -result {1 1 0}

# An alter of an unknown source leaves that run's source undriven, and a
# bench that went on would read no gain there: 200 dB from a supply run
# with nothing fed in.
test fdamp-psrr-bench-9 {an alter of an unknown source fails, in either run} -body {
    set text [psrr_standin [bench::read_text $psrr_bench] 1000 0.01]
    lmap {source folder} {vdd fdamp_psrr_unknown_cm vdm fdamp_psrr_unknown_dm} {
        set count [regsub -line "^alter @$source\\\[acmag\\\] = 1$" $text {alter @vnone[acmag] = 1} garbled]
        list $count {*}[bench::failed_run $garbled $folder psrr_db]
    }
} -result {{1 1 1 0} {1 1 1 0}}

# ------------------------------------------------------------------------------
# Sized amplifier
# ------------------------------------------------------------------------------
# The netlist is exactly symmetric, so VDD moves both outputs alike and its
# true gain to VOD is zero. The bench reads one far below 1e-10, which is
# rounding in the solve, against a VDM gain of 0.99917. The ratio is past the 1e10
# that the bench prints as 200 dB, so exactly 200 is printed.
test fdamp-psrr-bench-10 {the sized amplifier at tt and 1.2 V prints 200 dB} -body {
    bench::read_text $psrr_netlist
    set text [psrr_with_gains [bench::read_text $psrr_bench]]
    lassign [psrr_gains [bench::run $text [list $psrr_netlist] fdamp_psrr_sized]] dm other figure
    list [expr {$dm > 0.999 && $dm < 1}] [expr {abs($other) < 1e-11}] $figure
} -result {1 1 200}

# Swapped outputs close the loop in positive feedback, and ngspice still finds
# the balanced point and a VDM gain of 1.0008.
test fdamp-psrr-bench-11 {the sized amplifier with its outputs swapped fails} -body {
    set text [bench::replaced [bench::read_text $psrr_bench] {"xdut vdd 0 inp inn outn outp vocm vbp fdamp"}]
    set failed [catch {bench::run $text [list $psrr_netlist] fdamp_psrr_swapped} message]
    set log [bench::read_text build/tests/fdamp_psrr_swapped/run.log]
    list $failed [string match "sim: ngspice failed*" $message] [regexp -line {^\s*psrr_db\s*=} $log]
} -result {1 1 0}

cleanupTests
