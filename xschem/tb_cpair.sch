v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cpair_ref ratio: each half driven in turn at 1 MHz, its bottom plate's current read at AC ground} 0 -200 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vta value="dc \{vdd\} ac 1"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ta}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 120 0 0 0 {name=Vtb value="dc \{vdd\} ac 0"}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=tb}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=0}
C {vsource.sym} 240 0 0 0 {name=Vba value=0}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=ba}
C {lab_pin.sym} 240 30 0 0 {name=l6 lab=0}
C {vsource.sym} 360 0 0 0 {name=Vbb value=0}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=bb}
C {lab_pin.sym} 360 30 0 0 {name=l8 lab=0}
C {cpair_ref.sym} 600 0 0 0 {name=xdut}
C {lab_pin.sym} 560 -70 0 0 {name=l9 lab=ta}
C {lab_pin.sym} 560 70 0 0 {name=l10 lab=ba}
C {lab_pin.sym} 640 -70 0 0 {name=l11 lab=tb}
C {lab_pin.sym} 640 70 0 0 {name=l12 lab=bb}
C {lab_pin.sym} 680 0 0 0 {name=l13 lab=0}
C {code_shown.sym} 0 150 0 0 {name=measure only_toplevel=false value="
.lib cornerCAP.lib cap_typ
.control
set num_threads=1
* Each half's capacitance is the bottom plate's current over the top plate's
* drive, with every other terminal at AC ground, so wiring between the two
* terminals counts and capacitance to anything else does not.
ac lin 1 1meg 1meg
let ca = imag(i(vba)) / (2 * pi * 1e6)
alter vta acmag = 0
alter vtb acmag = 1
ac lin 1 1meg 1meg
let cb = imag(i(vbb)) / (2 * pi * 1e6)
let ca_ff = ac1.ca * 1e15
let cb_ff = cb * 1e15
let err = (ac1.ca / cb - 1) * 100
echo ca_ff = $&ca_ff
echo cb_ff = $&cb_ff
echo ratio_err_pct = $&err
.endc
"}
