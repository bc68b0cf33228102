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

`dashpair::model::from_op` reads the model's inputs from an ngspice operating point of the amplifier, so that the comparison with AC tests the equations and not the device tables. PSP's intrinsic charges are not reciprocal (for M3B at tt, cdg is about 220 fF where cgd is 0.5 fF), while the reference's Figure 3 model has one capacitance between each pair of terminals. Each reciprocal capacitance is therefore taken as the node it loads sees it, with the other terminals at AC ground, as the table below gives.

| model input | from PSP's variables |
|---|---|
| gm, gds | gm, gds |
| Cdg (M1B, M2B, M6A, M3B, M4B) | cgd + cgdol, the gate side's intrinsic and overlap capacitance to the drain |
| Cdb (M1B, M2B, M6A, M3B, M4B) | cdd + cjd − cgd, the rest of the drain node's capacitance, junction included |
| Cgs3B | cgg + cgsol − cgd, the gate's capacitance to source and bulk, overlap included |
| RCB, RM | r_dc of the r3_cmc resistor |
| CCB, CM | the capacitance of the cap_cmim core |

The capacitive feed-forward that the non-reciprocal part of M3B's charge adds is left out, as the reference's model leaves it out. In `make check-model` on the trial sizing, the fitted AC response has right-half-plane zeros near 0.3 GHz to 0.5 GHz, which the model puts at 1.6 GHz and 6 GHz, above ten times the unity-gain frequency where they are not judged. That feed-forward is the likely cause of most of the 4.9° between the two phase margins; no run has separated it.
