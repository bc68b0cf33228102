* ==============================================================================
* fdamp_trial.spice : fdamp amplifier, trial sizing
* ==============================================================================
* Trial sizing kept for the model check until the sizing plan writes
* build/netlist/fdamp.spice. It was sized without the plan.
*
* devices                  w / l       ng   drain current
* M1A, M1B   sg13_lv_pmos  48u / 1u    12   10 uA each
* M5, M8     sg13_lv_pmos  32u / 2u     8   20 uA each (I1)
* M2A, M2B   sg13_lv_nmos  12u / 4u     6   15 uA each (3 I1/4)
* M7         sg13_lv_nmos   8u / 4u     4   10 uA (I1/2)
* M6C        sg13_lv_pmos  16u / 2u     8   10 uA (I1/2)
* M6A, M6B   sg13_lv_pmos   8u / 2u     4    5 uA each (I1/4)
* M3A, M3B   sg13_lv_nmos  48u / 2u    12   99 uA each
* M4A, M4B   sg13_lv_pmos 160u / 2u    40  100 uA each (I2)
* VBP diode  sg13_lv_pmos  16u / 2u     4   10 uA, drawn in the bench
*
* passives                 w / l            value
* RCA, RCB   rppd           1u / 11.61u     3.0 kohm
* CCA, CCB   cap_cmim      27u / 27u        1.1 pF
* RMA, RMB   rppd         0.5u / 583.8u     300 kohm
* CMA, CMB   cap_cmim      11u / 11u        0.18 pF
* RDS, RDR   rppd         0.5u / 238.8u     123 kohm
* RDH        rppd         0.5u / 291.9u     150 kohm (RM/2)
*
* Divider ratio k = RDS/(RDS + RM/2) = 0.45. The Miller branch runs from
* each output through RC to node ca (cb) and through CC to n1a (n1b), with
* the CC top plate on the first-stage output. The M6 group has its bulk on
* its own source t6, as the input pair has on t1.
*
* vbp diode: sg13_lv_pmos w=16u l=2u ng=4

.subckt fdamp VDD VSS INP INN OUTP OUTN VOCM VBP
* first stage
XM5    t1   VBP  VDD  VDD  sg13_lv_pmos w=32u l=2u ng=8
XM1A   n1a  INP  t1   t1   sg13_lv_pmos w=48u l=1u ng=12
XM1B   n1b  INN  t1   t1   sg13_lv_pmos w=48u l=1u ng=12
XM2A   n1a  d7   VSS  VSS  sg13_lv_nmos w=12u l=4u ng=6
XM2B   n1b  d7   VSS  VSS  sg13_lv_nmos w=12u l=4u ng=6

* second stage
XM3A   OUTP n1a  VSS  VSS  sg13_lv_nmos w=48u l=2u ng=12
XM3B   OUTN n1b  VSS  VSS  sg13_lv_nmos w=48u l=2u ng=12
XM4A   OUTP VBP  VDD  VDD  sg13_lv_pmos w=160u l=2u ng=40
XM4B   OUTN VBP  VDD  VDD  sg13_lv_pmos w=160u l=2u ng=40

* compensation
XRCA   OUTP ca   VSS  rppd w=1u l=11.61u
XRCB   OUTN cb   VSS  rppd w=1u l=11.61u
XCCA   n1a  ca   cap_cmim w=27u l=27u
XCCB   n1b  cb   cap_cmim w=27u l=27u

* common-mode sense and divider
XRMA   OUTP cms  VSS  rppd w=0.5u l=583.8u
XRMB   OUTN cms  VSS  rppd w=0.5u l=583.8u
XCMA   cms  OUTP cap_cmim w=11u l=11u
XCMB   cms  OUTN cap_cmim w=11u l=11u
XRDS   cms  VSS  VSS  rppd w=0.5u l=238.8u
XRDH   VOCM cmr  VSS  rppd w=0.5u l=291.9u
XRDR   cmr  VSS  VSS  rppd w=0.5u l=238.8u

* common-mode correction
XM8    t6   VBP  VDD  VDD  sg13_lv_pmos w=32u l=2u ng=8
XM6A   n1a  cmr  t6   t6   sg13_lv_pmos w=8u l=2u ng=4
XM6B   n1b  cmr  t6   t6   sg13_lv_pmos w=8u l=2u ng=4
XM6C   d7   cms  t6   t6   sg13_lv_pmos w=16u l=2u ng=8
XM7    d7   d7   VSS  VSS  sg13_lv_nmos w=8u l=4u ng=4
.ends fdamp
