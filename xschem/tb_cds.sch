v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fdamp CDS settling: gain of 4 on Cs 2 pF and Cf 0.5 pF a side, 1 V differential output step} 0 -260 0 0 0.3 0.3 {}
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
C {vsource.sym} 620 0 0 0 {name=Vrst value="pwl(0 1 100n 1 101n 0)"}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=rst}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=0}
C {vsource.sym} 0 200 0 0 {name=Vsp value="pwl(0 0 200n 0 201n -0.0625 1.5u -0.0625 1.501u 0.0625)"}
C {lab_pin.sym} 0 170 0 0 {name=l15 lab=sp}
C {lab_pin.sym} 0 230 0 0 {name=l16 lab=cmi}
C {vsource.sym} 120 200 0 0 {name=Vsn value="pwl(0 0 200n 0 201n 0.0625 1.5u 0.0625 1.501u -0.0625)"}
C {lab_pin.sym} 120 170 0 0 {name=l17 lab=sn}
C {lab_pin.sym} 120 230 0 0 {name=l18 lab=cmi}
C {capa.sym} 240 200 0 0 {name=Csp value=2p}
C {lab_pin.sym} 240 170 0 0 {name=l19 lab=sp}
C {lab_pin.sym} 240 230 0 0 {name=l20 lab=ap}
C {capa.sym} 360 200 0 0 {name=Csn value=2p}
C {lab_pin.sym} 360 170 0 0 {name=l21 lab=sn}
C {lab_pin.sym} 360 230 0 0 {name=l22 lab=an}
C {capa.sym} 480 200 0 0 {name=Cfp value=0.5p}
C {lab_pin.sym} 480 170 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 480 230 0 0 {name=l24 lab=ap}
C {capa.sym} 600 200 0 0 {name=Cfn value=0.5p}
C {lab_pin.sym} 600 170 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 600 230 0 0 {name=l26 lab=an}
C {switch_ngspice.sym} 40 400 0 0 {name=Srp model=swreset device_model=".model swreset sw vt=0.5 vh=0 ron=10 roff=1e15"}
C {lab_pin.sym} 40 370 0 0 {name=l27 lab=ap}
C {lab_pin.sym} 40 430 0 0 {name=l28 lab=cmi}
C {lab_pin.sym} 0 400 0 0 {name=l29 lab=rst}
C {lab_pin.sym} 0 420 0 0 {name=l30 lab=0}
C {switch_ngspice.sym} 200 400 0 0 {name=Srn model=swreset device_model=".model swreset sw vt=0.5 vh=0 ron=10 roff=1e15"}
C {lab_pin.sym} 200 370 0 0 {name=l31 lab=an}
C {lab_pin.sym} 200 430 0 0 {name=l32 lab=cmi}
C {lab_pin.sym} 160 400 0 0 {name=l33 lab=rst}
C {lab_pin.sym} 160 420 0 0 {name=l34 lab=0}
C {capa.sym} 320 400 0 0 {name=Clp value=\{cload\}}
C {lab_pin.sym} 320 370 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 320 430 0 0 {name=l36 lab=0}
C {capa.sym} 440 400 0 0 {name=Cln value=\{cload\}}
C {lab_pin.sym} 440 370 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 440 430 0 0 {name=l38 lab=0}
C {fdamp.sym} 900 100 0 0 {name=xdut}
C {lab_pin.sym} 900 0 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 900 200 0 0 {name=l40 lab=0}
C {lab_pin.sym} 800 60 0 0 {name=l41 lab=ap}
C {lab_pin.sym} 800 140 0 0 {name=l42 lab=an}
C {lab_pin.sym} 1000 60 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 1000 140 0 0 {name=l44 lab=outn}
C {lab_pin.sym} 800 100 0 0 {name=l45 lab=vocm}
C {lab_pin.sym} 940 200 0 0 {name=l46 lab=vbp}
C {code_shown.sym} 0 550 0 0 {name=measure only_toplevel=false value="
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 pivtol=1e-18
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
* AP and AN are held at VICM until 100 ns. A pre-step of -0.125 V at 200 ns
* takes OUTP - OUTN to -0.5 V, so the measured step at 1.5 us ends at +0.5 V
* and both ends stay inside the output swing about balance. Each step has
* 1.3 us to settle, over twice the 500 ns that the row allows, and must then
* hold still for 200 ns before the step and 400 ns at the end. A time step
* of 2 ns puts the settling time within 0.05 ns of that with 0.5 ns steps.
tran 2n 3u 0 2n
let vod = v(outp) - v(outn)
let final = vod[length(vod)-1]
let miss = abs(vod - final)
meas tran start find vod at=1.5u
let rest = abs(vod - start)

* rest before the step, rest at the window end, last exit from the band
meas tran before max rest from=1.3u to=1.5u
meas tran drift max miss from=2.6u to=3u
meas tran last when miss=1m cross=last

* A step far from 1 V, a start or end still moving by 0.1 mV, or a missing
* vector stops the run. A missing vector makes ngspice skip a branch, so the
* flag is set, never cleared.
let ok = 0
if final - start > 0.9 & final - start < 1.1 & before < 1e-4 & drift < 1e-4 & last > 1.5e-6
  let ok = 1
end
if ok = 0
  echo error: no 1 V step settled to 1 mV inside the window
  quit 1
end
let settle_ns = (last - 1.5e-6) * 1e9
echo settle_ns = $&settle_ns
.endc
"}
