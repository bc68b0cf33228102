v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rpair_ref ratio: 100 mV across each half about VDD/2, the ring at ground, end currents read} 0 -200 0 0 0.3 0.3 {}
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
C {rpair_ref.sym} 600 0 0 0 {name=xdut}
C {lab_pin.sym} 560 -70 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 560 70 0 0 {name=l10 lab=a2}
C {lab_pin.sym} 640 -70 0 0 {name=l11 lab=b1}
C {lab_pin.sym} 640 70 0 0 {name=l12 lab=b2}
C {lab_pin.sym} 680 0 0 0 {name=l13 lab=0}
C {code_shown.sym} 0 150 0 0 {name=measure only_toplevel=false value="
.lib cornerRES.lib res_typ
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
set num_threads=1
op
* each half's current as the mean of its two end currents, so that current
* to the ring is left out; drawn ratio 1
let ia = (i(va2) - i(va1)) / 2
let ib = (i(vb2) - i(vb1)) / 2
let err = (ib / ia / 1 - 1) * 100
echo ratio_err_pct = $&err
.endc
"}
