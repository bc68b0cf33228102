v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fdamp output swing: unity-gain loop swept by a differential reference, gain of the block along the sweep} 0 -260 0 0 0.3 0.3 {}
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
C {vsource.sym} 620 0 0 0 {name=Vref value=0}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=ref}
C {lab_pin.sym} 620 30 0 0 {name=l34 lab=0}
C {vcvs.sym} 0 200 0 0 {name=Einp value=0.5}
C {lab_pin.sym} 0 170 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 0 230 0 0 {name=l14 lab=cmi}
C {lab_pin.sym} -40 180 0 0 {name=l15 lab=ref}
C {lab_pin.sym} -40 220 0 0 {name=l16 lab=fb}
C {vcvs.sym} 160 200 0 0 {name=Einn value=0.5}
C {lab_pin.sym} 160 170 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 160 230 0 0 {name=l18 lab=cmi}
C {lab_pin.sym} 120 180 0 0 {name=l19 lab=fb}
C {lab_pin.sym} 120 220 0 0 {name=l20 lab=ref}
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
* INP - INN = REF - (OUTP - OUTN) about VICM through ideal sources, so the
* loop sets the operating point whatever the offset. The block's own gain
* d(OUTP - OUTN)/d(INP - INN) is read between sweep points, and the swing is
* the range of OUTP - OUTN about balance (zero) over which it stays within
* 6 dB of its value there. The sweep runs past both supplies' rails.
dc Vref -1.4 1.4 5m
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let n = length(vod)
let m = n - 1
let gain = (vod[1,m] - vod[0,m-1]) / (vid[1,m] - vid[0,m-1])
let mid = (vod[1,m] + vod[0,m-1]) / 2

* balance
let centre = 0
let k = 1
while centre = 0 & k < m
  if mid[k-1] < 0 & mid[k] >= 0
    let centre = k
  end
  let k = k + 1
end
let ok = 0
if centre > 0
  let share = -mid[centre-1] / (mid[centre] - mid[centre-1])
  let a0 = gain[centre-1] + share * (gain[centre] - gain[centre-1])
  let floor = a0 * 10 ^ (-6 / 20)
  if a0 > 1
    let ok = 1
  end
end
if ok = 0
  echo error: no positive gain at balance
  quit 1
end

* 6 dB points, upward then downward
let upper = 0
let k = centre
while upper = 0 & k < m
  if gain[k] < floor
    let upper = k
  end
  let k = k + 1
end
let lower = -1
let k = centre - 1
while lower < 0 & k >= 0
  if gain[k] < floor
    let lower = k
  end
  let k = k - 1
end

* A gain that stays up to a sweep end stops the run. A missing vector makes
* ngspice skip a branch, so the flag is set, never cleared.
let ok = 0
if upper > 0 & lower >= 0
  let ok = 1
end
if ok = 0
  echo error: the gain stays within 6 dB up to a sweep end
  quit 1
end
let hi = mid[upper-1] + (gain[upper-1] - floor) / (gain[upper-1] - gain[upper]) * (mid[upper] - mid[upper-1])
let lo = mid[lower+1] + (gain[lower+1] - floor) / (gain[lower+1] - gain[lower]) * (mid[lower] - mid[lower+1])
let vout_pp = hi - lo
echo vout_pp = $&vout_pp
.endc
"}
