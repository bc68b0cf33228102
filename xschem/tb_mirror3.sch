v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror3_ref ratio: 10 uA into the diode, both outputs held at the diode voltage, worse output error} 0 -200 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
C {isource.sym} 120 0 0 0 {name=Iref value=10u}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=g}
C {vsource.sym} 240 0 0 0 {name=Vd2 value=\{vdd/2\}}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=d2}
C {lab_pin.sym} 240 30 0 0 {name=l6 lab=0}
C {vsource.sym} 360 0 0 0 {name=Vd3 value=\{vdd/2\}}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=d3}
C {lab_pin.sym} 360 30 0 0 {name=l8 lab=0}
C {mirror3_ref.sym} 600 0 0 0 {name=xdut}
C {lab_pin.sym} 580 -70 0 0 {name=l9 lab=d2}
C {lab_pin.sym} 640 -70 0 0 {name=l10 lab=d3}
C {lab_pin.sym} 520 0 0 0 {name=l11 lab=g}
C {lab_pin.sym} 600 70 0 0 {name=l12 lab=0}
C {lab_pin.sym} 680 0 0 0 {name=l13 lab=0}
C {code_shown.sym} 0 150 0 0 {name=measure only_toplevel=false value="
.lib cornerMOSlv.lib mos_tt
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
set num_threads=1
* outputs moved to the diode voltage of a first operating point
op
let vdiode = v(g)
alter vd2 dc = $&vdiode
alter vd3 dc = $&vdiode
op
* drawn ratio 3 units to 2; the outputs sink current, so their sources read negative
let err2 = (-i(vd2) / 10e-6 / (3 / 2) - 1) * 100
let err3 = (-i(vd3) / 10e-6 / (3 / 2) - 1) * 100
let worse = err2 * (abs(err2) ge abs(err3)) + err3 * (abs(err2) lt abs(err3))
echo ratio_err_pct = $&worse
.endc
"}
