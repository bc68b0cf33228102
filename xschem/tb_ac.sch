v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fdamp differential AC: gain at 10 Hz, unity-gain frequency and phase margin, 2 pF a side} 0 -200 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 120 0 0 0 {name=Vocm value=\{vdd/2\}}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=vocm}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=0}
C {vsource.sym} 240 0 0 0 {name=Vinp value="dc \{vicm + vtrim/2\} ac 0.5"}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 240 30 0 0 {name=l6 lab=0}
C {vsource.sym} 360 0 0 0 {name=Vinn value="dc \{vicm - vtrim/2\} ac -0.5"}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 360 30 0 0 {name=l8 lab=0}
C {isource.sym} 480 0 0 0 {name=Ibias value=\{ibias\}}
C {lab_pin.sym} 480 -30 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 480 30 0 0 {name=l10 lab=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MVBP
l=2u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=vdd}
C {capa.sym} 720 0 0 0 {name=Clp value=\{cload\}}
C {lab_pin.sym} 720 -30 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 720 30 0 0 {name=l16 lab=0}
C {capa.sym} 840 0 0 0 {name=Cln value=\{cload\}}
C {lab_pin.sym} 840 -30 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 840 30 0 0 {name=l18 lab=0}
C {fdamp.sym} 1100 0 0 0 {name=xdut}
C {lab_pin.sym} 1100 -100 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1100 100 0 0 {name=l20 lab=0}
C {lab_pin.sym} 1000 -40 0 0 {name=l21 lab=inp}
C {lab_pin.sym} 1000 40 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 1000 0 0 0 {name=l23 lab=vocm}
C {lab_pin.sym} 1200 -40 0 0 {name=l24 lab=outp}
C {lab_pin.sym} 1200 40 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 1140 100 0 0 {name=l26 lab=vbp}
C {code_shown.sym} 0 150 0 0 {name=measure only_toplevel=false value="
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
* differential input trim in V, which the yield run sets to a sample's offset
.param vtrim=0
.control
set num_threads=1
* 25 points a decade read the unity-gain frequency and phase margin within
* 0.005 % and 0.005 deg of 50 points at tt, 1.2 V, schematic and extracted.
ac dec 25 1 10g
let h = v(outp) - v(outn)
let gain = db(h)
let phase = cph(h) * 180 / pi
meas ac gain_db find gain at=10

* first fall through 0 dB
let n = length(gain)
let found = 0
let k = 1
while found = 0 & k < n
  if gain[k-1] > 0 & gain[k] <= 0
    let found = k
  end
  let k = k + 1
end

* No fall, or a start far from 0 deg, stops the run. A missing vector
* makes ngspice skip a branch, so the flag is set, never cleared.
let ok = 0
if found > 0 & gain[0] > 0 & abs(phase[0]) < 90
  let ok = 1
end
if ok = 0
  echo error: no fall through 0 dB from a positive low-frequency gain
  quit 1
end

* crossing in log f
let lf = log10(real(frequency))
let share = gain[found-1] / (gain[found-1] - gain[found])
let ugf_mhz = 10 ^ (lf[found-1] + share * (lf[found] - lf[found-1])) / 1e6
let pm_deg = 180 + phase[found-1] + share * (phase[found] - phase[found-1])
echo ugf_mhz = $&ugf_mhz
echo pm_deg = $&pm_deg
.endc
"}
