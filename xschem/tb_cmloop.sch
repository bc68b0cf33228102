v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fdamp common-mode loop: VOCM to the sense node cms in AC, differential output held at balance} 0 -260 0 0 0.3 0.3 {}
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
C {vsource.sym} 380 0 0 0 {name=Vocm value="dc \{vdd/2\} ac 1"}
C {lab_pin.sym} 380 -30 0 0 {name=l9 lab=vocm}
C {lab_pin.sym} 380 30 0 0 {name=l10 lab=0}
C {vsource.sym} 500 0 0 0 {name=Vcmi value=\{vicm\}}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=cmi}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=0}
C {vcvs.sym} 0 200 0 0 {name=Einp value=0.5}
C {lab_pin.sym} 0 170 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 0 230 0 0 {name=l14 lab=cmi}
C {lab_pin.sym} -40 180 0 0 {name=l15 lab=outn}
C {lab_pin.sym} -40 220 0 0 {name=l16 lab=outp}
C {vcvs.sym} 160 200 0 0 {name=Einn value=0.5}
C {lab_pin.sym} 160 170 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 160 230 0 0 {name=l18 lab=cmi}
C {lab_pin.sym} 120 180 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 120 220 0 0 {name=l20 lab=outn}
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
* closed-loop response at the sense node
* The sense node is read in place of the output common mode, whose response
* also carries the pole and zero of the sense network (RM with CMA, CMB).
ac dec 100 10k 1g
let h = v(xdut.cms) / v(vocm)
let low = mag(h[0])
let shown = 0
* no response at DC leaves the figure out
if low ge 1e-3
  let hn = h / h[0]
  let gain = mag(hn)
  let phase = cph(hn) * 180 / pi
  meas ac phase_min min phase
  * second-order relation
  * H = wn^2 / (s^2 + 2 zeta wn s + wn^2) has phase -90 deg at wn, where
  * mag(H) = 1 / (2 zeta); its loop wn^2 / (s (s + 2 zeta wn)) then has
  * PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
  * Peaking ends at zeta = 0.707 (PM 65.5 deg) and overshoot at zeta = 1,
  * so the gain at -90 deg is read, which holds for every zeta.
  if phase_min le -90
    meas ac f_natural when phase=-90 cross=1
    meas ac gain_natural find gain when phase=-90 cross=1
    let zeta = 1 / (2 * gain_natural)
    let pm = atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2)) * 180 / pi
    let shown = 1
  end
  * A phase that stays above -90 deg is the limit zeta -> inf, PM = 90,
  * once the gain has fallen off; otherwise wn lies past the sweep.
  if phase_min gt -90
    if vecmin(gain) lt 0.1
      let pm = 90
      let shown = 1
    end
  end
end
if shown
  echo pm_deg = $&pm
end
.endc
"}
