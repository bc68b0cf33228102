v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fdamp CMRR: DC gains from the differential input and from VICM, differential loop closed at unity} 0 -260 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
C {isource.sym} 120 0 0 0 {name=Iref value=\{ibias\}}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MVBP
l=2u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vdd}
C {vsource.sym} 380 0 0 0 {name=Vocm value=\{vdd/2\}}
C {lab_pin.sym} 380 -30 0 0 {name=l9 lab=vocm}
C {lab_pin.sym} 380 30 0 0 {name=l10 lab=0}
C {vsource.sym} 500 0 0 0 {name=Vcmi value=\{vicm\}}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=cmi}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=0}
C {vsource.sym} 620 0 0 0 {name=Vdm value=0}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=dm}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=0}
C {vcvs.sym} 0 200 0 0 {name=Edp value=0.5}
C {lab_pin.sym} 0 170 0 0 {name=l15 lab=xp}
C {lab_pin.sym} 0 230 0 0 {name=l16 lab=cmi}
C {lab_pin.sym} -40 180 0 0 {name=l17 lab=dm}
C {lab_pin.sym} -40 220 0 0 {name=l18 lab=0}
C {vcvs.sym} 160 200 0 0 {name=Edn value=0.5}
C {lab_pin.sym} 160 170 0 0 {name=l19 lab=xn}
C {lab_pin.sym} 160 230 0 0 {name=l20 lab=cmi}
C {lab_pin.sym} 120 180 0 0 {name=l21 lab=0}
C {lab_pin.sym} 120 220 0 0 {name=l22 lab=dm}
C {vcvs.sym} 320 200 0 0 {name=Einp value=0.5}
C {lab_pin.sym} 320 170 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 320 230 0 0 {name=l24 lab=xp}
C {lab_pin.sym} 280 180 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 280 220 0 0 {name=l26 lab=outp}
C {vcvs.sym} 480 200 0 0 {name=Einn value=0.5}
C {lab_pin.sym} 480 170 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 480 230 0 0 {name=l28 lab=xn}
C {lab_pin.sym} 440 180 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 440 220 0 0 {name=l30 lab=outn}
C {capa.sym} 600 200 0 0 {name=Clp value=\{cload\}}
C {lab_pin.sym} 600 170 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 600 230 0 0 {name=l32 lab=0}
C {capa.sym} 700 200 0 0 {name=Cln value=\{cload\}}
C {lab_pin.sym} 700 170 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 700 230 0 0 {name=l34 lab=0}
C {fdamp.sym} 1000 100 0 0 {name=xdut}
C {lab_pin.sym} 1000 0 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1000 200 0 0 {name=l36 lab=0}
C {lab_pin.sym} 900 60 0 0 {name=l37 lab=inp}
C {lab_pin.sym} 900 140 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 1100 60 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 1100 140 0 0 {name=l40 lab=outn}
C {lab_pin.sym} 900 100 0 0 {name=l41 lab=vocm}
C {lab_pin.sym} 1040 200 0 0 {name=l42 lab=vbp}
C {code_shown.sym} 0 350 0 0 {name=measure only_toplevel=false value="
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 pivtol=1e-18
* Starting guesses near the schematic's balance at tt, from which the
* operating point is solved. A block's inner net takes a number, since
* ngspice ignores a guess for a missing node only then, as in a stand-in.
* The pivot tolerance lets the extracted resistor bodies, each held by
* 1e15 Ohm alone, pivot at DC.
.nodeset v(outp)=\{vdd/2\} v(outn)=\{vdd/2\} v(vbp)=\{vdd-0.51\}
+ v(xdut.t1)=0.67 v(xdut.t6)=0.66 v(xdut.n1a)=0.36 v(xdut.n1b)=0.36
+ v(xdut.d7)=0.41 v(xdut.x7)=0.35 v(xdut.s2a)=0.06 v(xdut.s2b)=0.06 v(xdut.s7)=0.06
+ v(xdut.cms)=0.26 v(xdut.cmr)=0.26 v(xdut.ca)=0.6 v(xdut.cb)=0.6
.control
set num_threads=1
* The loop sets INP - INN = VDM - (OUTP - OUTN) and holds the input common
* mode at VICM, so every closed-loop gain to OUTP - OUTN is its open-loop
* gain over 1 + A_dm and a ratio of two is the open-loop ratio. The loop
* also keeps each mismatch sample at balance, where open loop would rail.
* Each gain is read at 1 mHz, where the block's capacitance changes it by
* less than 1e-6 of itself, in place of tf, which the .nodeset crashes.
* Each run also reads its own source's node, which a failed alter leaves
* undriven.
alter @vdm[acmag] = 1
ac lin 1 1m 1m
let gain = real(v(outp) - v(outn))
let fed = mag(v(dm))
set dm_plot = $curplot
alter @vdm[acmag] = 0
alter @vcmi[acmag] = 1
ac lin 1 1m 1m
set other_plot = $curplot
let other = real(v(outp) - v(outn))
let other_fed = mag(v(cmi))
let dm = \{$dm_plot\}.gain
let dm_fed = \{$dm_plot\}.fed

* A closed-loop gain far from 1 leaves no open-loop gain to speak of, and
* one of 1 or more is positive feedback (swapped inputs or outputs), whose
* balanced operating point exists in DC alone. An ac that fails leaves the
* previous plot current, so the second gain must come from a plot of its
* own. A missing vector makes ngspice skip a branch, so the flag is set,
* never cleared.
strcmp same $other_plot $dm_plot
let ok = 0
if dm > 0.5 & dm < 1 & length(other) = 1 & $same <> 0 & dm_fed > 0.5 & other_fed > 0.5
  let ok = 1
end
if ok = 0
  echo error: a source left undriven, no second ac plot or no closed-loop differential gain in 0.5 to 1
  quit 1
end

* A matched block has no such gain at all, and 200 dB stands for that.
let cmrr_db = 200
if abs(other) * 1e10 > abs(dm)
  let cmrr_db = 20 * log10(abs(dm) / abs(other))
end
echo cmrr_db = $&cmrr_db
.endc
"}
