v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fdamp input noise: unity-gain loop driven by one differential source, noise referred to it} 0 -260 0 0 0.3 0.3 {}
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
C {vsource.sym} 620 0 0 0 {name=Vin value="dc 0 ac 1"}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=in}
C {lab_pin.sym} 620 30 0 0 {name=l34 lab=0}
C {vcvs.sym} 0 200 0 0 {name=Einp value=0.5}
C {lab_pin.sym} 0 170 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 0 230 0 0 {name=l14 lab=cmi}
C {lab_pin.sym} -40 180 0 0 {name=l15 lab=in}
C {lab_pin.sym} -40 220 0 0 {name=l16 lab=fb}
C {vcvs.sym} 160 200 0 0 {name=Einn value=0.5}
C {lab_pin.sym} 160 170 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 160 230 0 0 {name=l18 lab=cmi}
C {lab_pin.sym} 120 180 0 0 {name=l19 lab=fb}
C {lab_pin.sym} 120 220 0 0 {name=l20 lab=in}
C {vcvs.sym} 500 200 0 0 {name=Efb value=1}
C {lab_pin.sym} 500 170 0 0 {name=l35 lab=fb}
C {lab_pin.sym} 500 230 0 0 {name=l36 lab=0}
C {lab_pin.sym} 460 180 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 460 220 0 0 {name=l38 lab=outn}
C {capa.sym} 280 200 0 0 {name=Clp value=\{cload\}}
C {lab_pin.sym} 280 170 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 280 230 0 0 {name=l22 lab=0}
C {capa.sym} 380 200 0 0 {name=Cln value=\{cload\}}
C {lab_pin.sym} 380 170 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 380 230 0 0 {name=l24 lab=0}
C {fdamp.sym} 700 100 0 0 {name=xdut}
C {lab_pin.sym} 700 0 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 700 200 0 0 {name=l26 lab=0}
C {lab_pin.sym} 600 60 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 600 140 0 0 {name=l28 lab=inn}
C {lab_pin.sym} 800 60 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 800 140 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 600 100 0 0 {name=l31 lab=vocm}
C {lab_pin.sym} 740 200 0 0 {name=l32 lab=vbp}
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
* INP - INN = IN - (OUTP - OUTN) about VICM through noiseless ideal sources.
* Vin drives both inputs in antiphase, so the gain that refers the output
* noise back is the differential one alone, with no common-mode share as
* from a source on one input. The block's own input noise sits in series
* with Vin, so the loop leaves it as it is at every frequency.
* A missing vector makes ngspice skip a branch, so each flag is set, never
* cleared, and flags outlive the plot that sets them.
* A block of gain A closes the loop at A / (1 + A), below 1 whenever A has a
* positive real part. Swapped outputs close it just above 1, and the loop
* has positive feedback, so the window stops at 1.
ac lin 1 1k 1k
let low = mag(v(outp, outn) / v(in))
set loop = 0
if low > 0.5 & low < 1
  set loop = 1
end

* The band is the sweep itself, and noise2 holds its integral in V.
noise v(outp, outn) Vin dec 50 1k 10meg
setplot noise1
set positive = 0
if vecmin(inoise_spectrum) > 0
  set positive = 1
end
setplot noise2
let vn_uvrms = inoise_total * 1e6

* The loop must hold near unity gain at the band start, and a density that
* is not positive, as from a device with negative noise, stops the run.
let ok = 0
if $loop & $positive & vn_uvrms > 0
  let ok = 1
end
if ok = 0
  echo error: no unity-gain loop or no positive noise density
  quit 1
end
echo vn_uvrms = $&vn_uvrms
.endc
"}
