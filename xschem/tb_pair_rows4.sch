v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pair_rows4 offset: common gate swept, drains held at VDD/2, gate voltage at 10 uA a side} 0 -200 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 120 0 0 0 {name=Vda value=\{vdd/2\}}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=da}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=0}
C {vsource.sym} 240 0 0 0 {name=Vdb value=\{vdd/2\}}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=db}
C {lab_pin.sym} 240 30 0 0 {name=l6 lab=0}
C {vsource.sym} 360 0 0 0 {name=Vg value=0}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=g}
C {lab_pin.sym} 360 30 0 0 {name=l8 lab=0}
C {pair_rows4.sym} 600 0 0 0 {name=xdut}
C {lab_pin.sym} 560 -70 0 0 {name=l9 lab=da}
C {lab_pin.sym} 640 -70 0 0 {name=l10 lab=db}
C {lab_pin.sym} 520 -30 0 0 {name=l11 lab=g}
C {lab_pin.sym} 520 30 0 0 {name=l12 lab=g}
C {lab_pin.sym} 600 70 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=vdd}
C {code_shown.sym} 0 150 0 0 {name=measure only_toplevel=false value="
.lib cornerMOSlv.lib mos_tt
.csparam vdd=\{vdd\}
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
set num_threads=1
* coarse sweep, then 10 uV steps round both crossings
let top = vdd
dc vg 0 $&top 1m
meas dc vga find v(g) when i(vda)=10u
meas dc vgb find v(g) when i(vdb)=10u
let lo = min(vga, vgb) - 2m
let hi = max(vga, vgb) + 2m
dc vg $&lo $&hi 10u
meas dc vga find v(g) when i(vda)=10u
meas dc vgb find v(g) when i(vdb)=10u
let vos = (vga - vgb) * 1e6
echo vos_uv = $&vos
.endc
"}
