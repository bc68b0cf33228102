fdamp trial sizing, differential AC bench
* ==============================================================================
* fdamp_trial_ac.spice : differential AC bench of the fdamp trial sizing
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include fdamp_trial.spice

* supplies and references
VDD   vdd   0     1.2
VOCM  vocm  0     0.6
XMB   vbp   vbp   vdd   vdd   sg13_lv_pmos w=16u l=2u ng=4
IREF  vbp   0     10u

* input at 0.3 V common mode, 1 V differential AC
VIP   inp   0     dc 0.3 ac 0.5
VIN   inn   0     dc 0.3 ac 0.5 180

* loads
CLP   outp  0     2p
CLN   outn  0     2p

X1    vdd 0 inp inn outp outn vocm vbp fdamp

.control
set num_threads=1
op
let out_cm = (v(outp) + v(outn)) / 2

ac dec 20 1 10G
let vd = v(outp) - v(outn)
let gdb = db(vd)
let phase = cph(vd) * 180 / pi
meas ac g10 find gdb at=10
meas ac ugf when gdb=0
meas ac phase_ugf find phase at=ugf

let gain_db = g10
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_ugf
echo gain_db = $&gain_db
echo ugf_mhz = $&ugf_mhz
echo pm_deg = $&pm_deg
echo out_cm = $&op1.out_cm
.endc

.end
