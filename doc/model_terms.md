# Terms of the transfer-function model

`tcl/dashpair/model.tcl` codes equations (1) to (17) of "Design Space Exploration for Analog IPs using CAIRO+" (section III.A) for the B half-circuit. The English text and the French one ("Synthesis of a CMOS Analog Amplifier IP with CAIRO+", section 3.1) differ in three places, where the text extraction garbled a subscript or dropped an equation. Each was settled by writing the nodal equations of the half-circuit with the device model of the reference's Figure 3, solving them symbolically, and comparing the result with the coded equations term by term. `python3 scripts/model_terms.py` (with sympy, outside CI) does that comparison and prints `match`.

## 1 Half-circuit

The half-circuit has three nodes besides the driven gate of M1B. Node 1 is the first-stage output, loaded by G01 and C02 to ground and by Cdg1B to the gate. Node x lies between RCB and CCB. Node o is the output, loaded by G03 and C03 to ground, where GM = 1/RM and CM are the common-mode sense resistor and capacitor seen from a differential virtual ground. Cdg3B joins nodes 1 and o, RCB joins nodes 1 and x, and CCB joins nodes x and o. M1B draws gm1B times the gate voltage out of node 1, and M3B draws gm3B times v(1) out of node o.

## 2 Settled terms

The table below gives each term that the two texts write differently, the choice made, and the reason.

| equation | English text | French text | coded | reason |
|---|---|---|---|---|
| (3) G03 | gds3B + gds4B + GL + GM | gds3B + Cdb4B + GL + GM | gds3B + gds4B + GL + GM | a capacitance cannot add to a conductance; the nodal solution's constant term of the denominator is G01·G03 with gds4B |
| (11) A2 | RCB·CCB·Cda3B | RCB·CCB·Cdg3B | RCB·CCB·Cdg3B | the s² term of the numerator's second factor comes from Cdg3B in series with RCB and CCB; the same holds for Cda3B in (13) |
| (16) | unreadable | absent | GM = 1/RM | every other term is defined by (1) to (15) and (17); G03 needs GM, which the plan takes as the sense resistor RM |

With these choices, the run of `scripts/model_terms.py` finds that the numerator and denominator of the nodal solution equal (Cdg1B·s − gm1B)(A2·s² + A1·s − gm3B) and B3·s³ + B2·s² + B1·s + D exactly. The test `model-nodal-1` in `tests/cases/model.test` compares the coded Ad(jω) with a numerical solution of the nodal matrix at 1 kHz, 10 MHz and 1 GHz, and `model-nodal-2` shows that either text's doubtful term misses it by more than 0.1 %.

## 3 Inputs from an operating point

`dashpair::model::from_op` reads the model's inputs from an ngspice operating point of the amplifier, so that the comparison with AC tests the equations and not the device tables. PSP's intrinsic charges are not reciprocal (for M3B at tt, cdg is about 220 fF where cgd is 0.5 fF), while the reference's Figure 3 model has one capacitance between each pair of terminals. Each reciprocal capacitance is therefore taken as the node that needs it sees it, as the table below gives.

| model input | from PSP's variables |
|---|---|
| gm, gds | gm, gds |
| Cdg1B | cdg + cgdol, the current that the driven gate of M1B feeds into its drain node |
| Cdb1B | cdd + cjd − cdg, the rest of that node's capacitance, an effective value that can be negative |
| Cdg (M2B, M6A, M3B, M4B) | cgd + cgdol, the gate side's intrinsic and overlap capacitance to the drain |
| Cdb (M2B, M6A, M3B, M4B) | cdd + cjd − cgd, the rest of the drain node's capacitance, junction included |
| Cgs3B | cgg + cgsol − cgd, the gate's capacitance to source and bulk, overlap included |
| RCB, RM | r_dc of the r3_cmc resistors, summed over series units |
| CCB, CM | the capacitance of the cap_cmim cores, summed over parallel units |

The gate of M1B is driven by the source, so its drain-side view is exact. M3B's gate and drain are both free nodes, and its feed-forward cdg is left out, as the reference's model leaves it out. The record of the three readings on `make check-model` is below, from the runs of c8f69a0, which brought the drain-side reading; the tolerance was not changed. The present figures are in section 9 of the README.

| reading | netlist | phase margin, model against AC | zero gm1B/Cdg1B against the fit |
|---|---|---|---|
| PSP's cgd and cdb taken as they are | trial sizing | 77.33° against 70.22°, 7.11° apart (fails) | not judged, above ten times the unity-gain frequency |
| every Cdg and Cdb from the gate side | trial sizing | 75.08° against 70.22°, 4.86° apart | not judged |
| every Cdg and Cdb from the gate side | sized netlist of `make size` | 75.49° against 69.79°, 5.69° apart (fails) | not judged |
| Cdg1B and Cdb1B from the drain side, as in the table | sized netlist of `make size` | 71.11° against 69.79°, 1.32° apart | 272.0 MHz against 271.9 MHz |

With the drain-side reading of M1B, the right-half-plane zero gm1B/Cdg1B comes down from 1.1 GHz to 272 MHz and meets the fitted AC zero, and the remaining zero above 500 MHz in the fit is not judged.
