v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror2_ref ratio: drains held at VDD/2, common gate set for 20 uA in D1, D2 current read} 0 -200 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 120 0 0 0 {name=Vd1 value=\{vdd/2\}}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=d1}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=0}
C {vsource.sym} 240 0 0 0 {name=Vd2 value=\{vdd/2\}}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=d2}
C {lab_pin.sym} 240 30 0 0 {name=l6 lab=0}
C {vsource.sym} 360 0 0 0 {name=Vg value=0}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=g}
C {lab_pin.sym} 360 30 0 0 {name=l8 lab=0}
C {mirror2_ref.sym} 600 0 0 0 {name=xdut}
C {lab_pin.sym} 560 -70 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 640 -70 0 0 {name=l10 lab=d2}
C {lab_pin.sym} 520 0 0 0 {name=l11 lab=g}
C {lab_pin.sym} 600 70 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l13 lab=vdd}
C {code_shown.sym} 0 150 0 0 {name=measure only_toplevel=false value="
.lib cornerMOSlv.lib mos_tt
.csparam vdd=\{vdd\}
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
set num_threads=1
* gate for 20 uA in D1 from a 1 mV sweep, then one operating point there
let top = vdd
dc vg 0 $&top 1m
meas dc vgref find v(g) when i(vd1)=20u
alter vg dc = $&vgref
op
* drawn ratio 4 units to 4
let err = (i(vd2) / i(vd1) / (4 / 4) - 1) * 100
echo ratio_err_pct = $&err
.endc
"}
