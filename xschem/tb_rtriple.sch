v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rtriple_ref ratios: 100 mV across each resistor about VDD/2, the ring at ground, worse of B and C against A} 0 -200 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Va1 value=\{vdd/2+0.05\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 120 0 0 0 {name=Va2 value=\{vdd/2-0.05\}}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=a2}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=0}
C {vsource.sym} 240 0 0 0 {name=Vb1 value=\{vdd/2+0.05\}}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=b1}
C {lab_pin.sym} 240 30 0 0 {name=l6 lab=0}
C {vsource.sym} 360 0 0 0 {name=Vb2 value=\{vdd/2-0.05\}}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=b2}
C {lab_pin.sym} 360 30 0 0 {name=l8 lab=0}
C {vsource.sym} 480 0 0 0 {name=Vc1 value=\{vdd/2+0.05\}}
C {lab_pin.sym} 480 -30 0 0 {name=l9 lab=c1}
C {lab_pin.sym} 480 30 0 0 {name=l10 lab=0}
C {vsource.sym} 600 0 0 0 {name=Vc2 value=\{vdd/2-0.05\}}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=c2}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=0}
C {rtriple_ref.sym} 900 0 0 0 {name=xdut}
C {lab_pin.sym} 850 -70 0 0 {name=l13 lab=a1}
C {lab_pin.sym} 850 70 0 0 {name=l14 lab=a2}
C {lab_pin.sym} 900 -70 0 0 {name=l15 lab=b1}
C {lab_pin.sym} 900 70 0 0 {name=l16 lab=b2}
C {lab_pin.sym} 950 -70 0 0 {name=l17 lab=c1}
C {lab_pin.sym} 950 70 0 0 {name=l18 lab=c2}
C {lab_pin.sym} 1000 0 0 0 {name=l19 lab=0}
C {code_shown.sym} 0 150 0 0 {name=measure only_toplevel=false value="
.lib cornerRES.lib res_typ
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
set num_threads=1
op
* each resistor's current as the mean of its two end currents, so that
* current to the ring is left out
let ia = (i(va2) - i(va1)) / 2
let ib = (i(vb2) - i(vb1)) / 2
let ic = (i(vc2) - i(vc1)) / 2
* drawn ratios of rtriple_ref: B/A 8 to 8 segments, C/A 4 to 8
let drawn_b = 1
let drawn_c = 0.5
* equal voltages, so R(X)/R(A) is ia/ix
let err_b = (ia / ib / drawn_b - 1) * 100
let err_c = (ia / ic / drawn_c - 1) * 100
let worse = err_b * (abs(err_b) ge abs(err_c)) + err_c * (abs(err_b) lt abs(err_c))
echo err_b_pct = $&err_b
echo err_c_pct = $&err_c
echo ratio_err_pct = $&worse
.endc
"}
