# ==============================================================================
# fdamp_cmrr_bench.test : DC common-mode rejection of the cmrr bench
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] bench_helpers.tcl]

set cmrr_bench   build/benches/cmrr.spice
set cmrr_netlist build/netlist/fdamp.spice

# ------------------------------------------------------------------------------
# Linear stand-in
# ------------------------------------------------------------------------------
# The DUT is replaced by a source for the differential output,
#   vod = Adm vid + Acm (vicm - 0.3) + 0.5 v(vdd),
# split half and half about VOCM. The supply term is there so that a bench
# reading the wrong source is seen. The loop sets vid = vdm - vod, so
#   vod (1 + Adm) = Adm vdm + Acm vicm + ...
# and the closed-loop gains are Adm / (1 + Adm) from VDM and Acm / (1 + Adm)
# from VICM. Their ratio is Adm / Acm exactly, whatever Adm.
proc cmrr_standin {text adm acm} {
    bench::replaced $text [list \
        "Bvod  vod  0    V = $adm * (v(inp) - v(inn)) + $acm * ((v(inp) + v(inn)) / 2 - 0.3) + 0.5 * v(vdd)" \
        "Eoutp outp vocm vod 0 0.5" \
        "Eoutn outn vocm vod 0 -0.5"]
}

proc cmrr_figure {text folder {netlists {}}} {
    dashpair::sim::figure [bench::run $text $netlists $folder] cmrr_db
}

# The bench with its two closed-loop gains printed beside the figure
proc cmrr_with_gains {text} {
    set line "echo cmrr_db = "
    if {[string first $line $text] < 0} {
        error "the bench prints no cmrr_db"
    }
    string map [list $line "echo dm_gain = \$&dm\necho other_gain = \$&other\n$line"] $text
}

proc cmrr_gains {output} {
    lmap name {dm_gain other_gain cmrr_db} {dashpair::sim::figure $output $name}
}

# Adm = 1000, Acm = 0.01: 20 log10(1e5) = 100 dB
test fdamp-cmrr-bench-1 {a stand-in of 100 dB reads back within 0.01 dB} -body {
    bench::close_to [cmrr_figure [cmrr_standin [bench::read_text $cmrr_bench] 1000 0.01] fdamp_cmrr_100] 100 0.01
} -result ok

test fdamp-cmrr-bench-2 {a negative common-mode gain reads the same 100 dB} -body {
    bench::close_to [cmrr_figure [cmrr_standin [bench::read_text $cmrr_bench] 1000 -0.01] fdamp_cmrr_negative] 100 0.01
} -result ok

# Adm = 2000, Acm = 0.5: 20 log10(4000) = 72.041 dB
test fdamp-cmrr-bench-3 {a stand-in of 72.04 dB reads back within 0.01 dB} -body {
    bench::close_to [cmrr_figure [cmrr_standin [bench::read_text $cmrr_bench] 2000 0.5] fdamp_cmrr_72] 72.0412 0.01
} -result ok

# Adm = 10, Acm = 0.001 leaves the loop 9 % short of unity:
#   VDM gain  = 10 / 11    = 0.909091
#   VICM gain = 0.001 / 11 = 9.09091e-5
#   CMRR      = 20 log10(10 / 0.001) = 80 dB, the open-loop ratio
test fdamp-cmrr-bench-4 {with a low Adm the closed-loop gains are Adm and Acm over 1 + Adm and their ratio is the open-loop one} -body {
    set text [cmrr_with_gains [cmrr_standin [bench::read_text $cmrr_bench] 10 0.001]]
    lassign [cmrr_gains [bench::run $text {} fdamp_cmrr_low_gain]] dm other figure
    list [bench::relative_to $dm 0.909091 1e-5] [bench::relative_to $other 9.09091e-5 1e-5] \
        [bench::close_to $figure 80 0.01]
} -result {ok ok ok}

test fdamp-cmrr-bench-5 {no common-mode gain reads the bench's 200 dB} -body {
    cmrr_figure [cmrr_standin [bench::read_text $cmrr_bench] 1000 0] fdamp_cmrr_none
} -result 200

# ------------------------------------------------------------------------------
# Bad loops and garbled benches
# ------------------------------------------------------------------------------
# Adm = 0.1 gives a VDM gain of 0.091.
test fdamp-cmrr-bench-6 {a stand-in with too small a differential gain fails} -body {
    bench::failed_run [cmrr_standin [bench::read_text $cmrr_bench] 0.1 0.01] fdamp_cmrr_small cmrr_db
} -result {1 1 0}

# Adm = -1000 is positive feedback, and its VDM gain of 1000 / 999 = 1.001
# lies close to 1. It must fail all the same.
test fdamp-cmrr-bench-7 {an inverted stand-in fails} -body {
    bench::failed_run [cmrr_standin [bench::read_text $cmrr_bench] -1000 0.01] fdamp_cmrr_inverted cmrr_db
} -result {1 1 0}

test fdamp-cmrr-bench-8 {a bench with its DUT line removed fails} -body {
    bench::failed_run [regsub -line {^xdut .*$} [bench::read_text $cmrr_bench] {}] fdamp_cmrr_open cmrr_db
} -result {1 1 0}

# An alter of an unknown source leaves that run's source undriven, and a
# bench that went on would read no gain there: 200 dB from a common-mode
# run with nothing fed in.
test fdamp-cmrr-bench-9 {an alter of an unknown source fails, in either run} -body {
    set text [cmrr_standin [bench::read_text $cmrr_bench] 1000 0.01]
    lmap {source folder} {vcmi fdamp_cmrr_unknown_cm vdm fdamp_cmrr_unknown_dm} {
        set count [regsub -line "^alter @$source\\\[acmag\\\] = 1$" $text {alter @vnone[acmag] = 1} garbled]
        list $count {*}[bench::failed_run $garbled $folder cmrr_db]
    }
} -result {{1 1 1 0} {1 1 1 0}}

# ------------------------------------------------------------------------------
# Sized amplifier
# ------------------------------------------------------------------------------
# The netlist is exactly symmetric, so its true VICM gain is zero. The bench
# reads a VICM gain below 1e-11, which is rounding in the solve, and a VDM gain of
# Adm / (1 + Adm) = 0.99917 with Adm = 1200. The ratio of 2e13 is past the
# 1e10 that the bench prints as 200 dB, so exactly 200 is printed.
test fdamp-cmrr-bench-10 {the sized amplifier at tt and 1.2 V prints 200 dB} -body {
    bench::read_text $cmrr_netlist
    set text [cmrr_with_gains [bench::read_text $cmrr_bench]]
    lassign [cmrr_gains [bench::run $text [list $cmrr_netlist] fdamp_cmrr_sized]] dm other figure
    list [expr {$dm > 0.999 && $dm < 1}] [expr {abs($other) < 1e-11}] $figure
} -result {1 1 200}

# Swapped outputs close the loop in positive feedback, and ngspice still finds
# the balanced point and a VDM gain of 1.0008.
test fdamp-cmrr-bench-11 {the sized amplifier with its outputs swapped fails} -body {
    set text [bench::replaced [bench::read_text $cmrr_bench] {"xdut vdd 0 inp inn outn outp vocm vbp fdamp"}]
    set failed [catch {bench::run $text [list $cmrr_netlist] fdamp_cmrr_swapped} message]
    set log [bench::read_text build/tests/fdamp_cmrr_swapped/run.log]
    list $failed [string match "sim: ngspice failed*" $message] [regexp -line {^\s*cmrr_db\s*=} $log]
} -result {1 1 0}

# ------------------------------------------------------------------------------
# Unbalanced copy
# ------------------------------------------------------------------------------
# A copy of the netlist with XM2A 1 % wider is read by the bench and by an AC
# run of its own with the loop opened. The loop there passes VOD through a
# low pass of 1e12 s, so the operating point is the bench's own and the loop
# gain at 1 mHz is near 2e-7. Both read 88.30 dB.
set cmrr_folder     build/tests/fdamp_cmrr_unbalanced
set cmrr_unbalanced $cmrr_folder/fdamp.spice

set cmrr_open_loop [join {
    "* fdamp open-loop gains from VDM and VICM"
    "Vdd   vdd  0    {vdd}"
    "Iref  vbp  0    {ibias}"
    "XMVBP vbp  vbp  vdd vdd sg13_lv_pmos w=16u l=2u ng=4 m=1"
    "Vocm  vocm 0    {vdd/2}"
    "Vcmi  cmi  0    dc {vicm} ac 0"
    "Vdm   dm   0    dc 0 ac 1"
    "Edp   xp   cmi  dm 0 0.5"
    "Edn   xn   cmi  0 dm 0.5"
    "Efb   fb   0    outp outn 1"
    "Rfb   fb   lp   1"
    "Cfb   lp   0    1e12"
    "Einp  inp  xp   0 lp 0.5"
    "Einn  inn  xn   lp 0 0.5"
    "Clp   outp 0    {cload}"
    "Cln   outn 0    {cload}"
    "xdut  vdd  0    inp inn outp outn vocm vbp fdamp"
    ".lib cornerMOSlv.lib mos_tt"
    ".lib cornerRES.lib res_typ"
    ".lib cornerCAP.lib cap_typ"
    ".options reltol=1e-6 vntol=1e-9 abstol=1e-14"
    ".control"
    "ac lin 1 1m 1m"
    "let adm = v(outp) - v(outn)"
    "set dm_plot = $curplot"
    "alter @vdm[acmag] = 0"
    "alter @vcmi[acmag] = 1"
    "ac lin 1 1m 1m"
    "let acm = v(outp) - v(outn)"
    "let open_db = 20 * log10(mag({$dm_plot}.adm) / mag(acm))"
    "echo open_db = $&open_db"
    ".endc"
} \n]

test fdamp-cmrr-bench-12 {a copy with one load 1 % wider reads its open-loop ratio within 1 dB} -body {
    set count [regsub -line {^(XM2A .*) w=12u } [bench::read_text $cmrr_netlist] {\1 w=12.12u } copy]
    file mkdir $cmrr_folder
    set handle [open $cmrr_unbalanced w]
    puts -nonewline $handle $copy
    close $handle
    set bench [cmrr_figure [bench::read_text $cmrr_bench] fdamp_cmrr_unbalanced/bench [list $cmrr_unbalanced]]
    set open [dashpair::sim::figure [bench::run $cmrr_open_loop [list $cmrr_unbalanced] fdamp_cmrr_unbalanced/open] open_db]
    list $count [expr {$bench > 70 && $bench < 120}] [bench::close_to $bench $open 1]
} -result {1 1 ok}

cleanupTests
