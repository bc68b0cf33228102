# fdamp layout costs

The layout of `fdamp` adds wiring capacitance and resistance to the sized schematic. Section 6.4 of the plan gives budgets for what that may cost, and this document gives where the extracted block spends it, what was changed in the drawing against it, and how each budget line stands: since a72ebb0 every one holds. Every figure names the commit and the run that made it. The budget table itself, at every corner and supply, is in section 11.3 of the README.

## 1 Method

Every figure below is of the sign-off's own extracted netlist, `build/signoff/fdamp/netlists/fdamp.spice`, which `signoff run signoff/fdamp.toml --only pex` writes, run with the sign-off's ac or dc deck at tt, 27 °C and 1.2 V. To find which net carries a cost, a copy of that netlist was run with the wiring capacitors (`Cw`) of one net group left out, or with the wiring resistors (`Rw`) of one net group set to 1 mΩ. Those copies were written by short one-off scripts outside the repository, so their figures are study figures, not sign-off figures. `make study-wiring` repeats the resistance part as a committed tool (the [fdamp wiring study](fdamp_wiring_study.md)). The couplings inside a group come from Magic's extraction of that group's cell alone, with `ext2spice cthresh 0`.

## 2 Phase margin

### 2.1 Where the layout costs it

On the layout of 13d10af the phase margin at tt, 1.2 V fell from 69.92° on the schematic to 63.08° extracted. The table below gives the margin of copies of that extracted netlist, each with one group of wiring left out, run with the ac deck at 50 points a decade.

| copy of the extracted netlist of 13d10af | PM (°) | UGF (MHz) |
|---|---|---|
| as extracted | 63.08 | 27.33 |
| every wiring resistor at 1 mΩ | 62.45 | 26.57 |
| no wiring capacitor | 71.26 | 28.08 |
| no capacitor on n1a or n1b | 68.44 | 28.23 |
| no capacitor on OUTP or OUTN | 65.36 | 28.21 |
| no capacitor on ca or cb | 64.89 | 26.48 |
| no capacitor on d7, cms or cmr | 63.39 | 27.43 |
| no capacitor on t1 | 63.28 | 27.39 |

The loss is the wiring capacitance, not its resistance, and most of it sits on the first-stage outputs n1a and n1b, then on the outputs and on the compensation nodes ca and cb. On 13d10af n1a carried 179 fF of wiring, of which 61.9 fF to n1b, and OUTP 180 fF, of which 76.2 fF to OUTN. A coupling between the two sides of a differential node loads each side twice over for a differential signal. Magic's extraction of each group alone places those couplings inside the groups, where the A and B wiring runs side by side:

| group | A to B coupling on 13d10af | where |
|---|---|---|
| `fdamp_cc` (CCA, CCB) | top plates 36.3 fF, bottom plates 37.5 fF, top of B to bottom of A 15.5 fF | Metal4 trunks TA, TB, BA, BB side by side under each row, and their Metal3 straps |
| `fdamp_m4` (M4A, M4B) | drains 60.3 fF | Metal2 drain tracks of A and B side by side along each of the four rows |
| `fdamp_cm` (CMA, CMB) | top plates 7.6 fF, bottom plates 8.2 fF | as in the compensation pair |
| `fdamp_m1` (M1A, M1B) | drains 7.7 fF | drain tracks |
| `fdamp_m3` (M3A, M3B) | gates 7.2 fF | gate tracks |
| `fdamp_m7m2` | drains of M2A and M2B 5.0 fF | drain tracks |

### 2.2 Attempts

Four changes to the drawing were tried against the phase margin, each measured by `signoff sim signoff/fdamp.toml ac --corner tt --at vdd=1.2` on its extracted layout. The schematic reads 69.92° there.

| attempt | change | PM at tt, 1.2 V | under the schematic | taken |
|---|---|---|---|---|
| drawn layout | 13d10af | 63.07° | 6.85° | |
| 1 | the MIM pairs' trunks ordered TA, BA, dummies, BB, TB, so that the dummies' trunk lies between A's and B's | 65.73° | 4.19° | yes |
| 1 | and their straps in the same order | 66.55° | 3.37° | yes |
| 2 | the output lanes widened to 2 µm from M3 to M4, against the common-mode shift of section 3 | 66.48° | 3.44° | yes, f2b3246 |
| 3 | M4's drain tracks of A and B 0.6 µm apart in place of 0.3 µm | 66.81° | 3.11° | no |
| 4 | M4's four rows in the order A, A, B, B | 66.81° | 3.10° | yes |
| 4 | and attempt 3's space between the A and B drain tracks of each row | 67.14° | 2.77° | yes, a72ebb0 |

Attempt 1 cut the coupling between the compensation pair's top plates from 36.3 fF to 8.7 fF and between its bottom plates from 37.5 fF to 9.1 fF. It puts each plate's trunk beside the other plate's trunk of the same side, which adds about 38 fF across CCA and CCB, so the unity-gain frequency falls from 27.33 MHz to 26.70 MHz; it still lies within 3.2 % of the schematic's. Attempt 3 alone spreads M4 by 1.8 µm in height, brings the group footprints to 11,997 µm² against the plan's line of 12,000 µm², and still leaves the margin 3.11° under the schematic's, so it was not taken on its own. What remains on n1a and n1b after attempt 1 is 34.5 fF between them, spread over the compensation pair (8.7 fF), M1 (7.7 fF), M3 (7.2 fF), M2 (5.0 fF) and the lanes, and 43.5 fF to VSS, most of it along the 160 µm lanes from M1 down to M3.

### 2.3 Where the rest lay, and attempt 4

Before attempt 4, copies of the extracted netlist of d069cff (the layout of f2b3246) were run with the ac deck at tt, 1.2 V, each with one kind of wiring capacitance scaled, by a short script outside the repository. That netlist held 69.7 fF between OUTP and OUTN, 34.5 fF between n1a and n1b and 43.5 fF from each of n1a and n1b to VSS.

| copy of the extracted netlist of d069cff | PM (°) | UGF (MHz) |
|---|---|---|
| as extracted | 66.49 | 26.69 |
| the wiring capacitance between OUTP and OUTN left out | 67.78 | 27.07 |
| the wiring capacitance between n1a and n1b left out | 67.81 | 26.99 |
| the same halved | 67.14 | 26.84 |
| n1a's and n1b's wiring capacitance to VSS halved | 66.90 | 26.79 |
| all of n1a's and n1b's wiring capacitance to other nets halved | 66.84 | 27.13 |
| the wiring capacitance of ca and cb to nets other than n1a, n1b and each other left out | 66.71 | 26.40 |

The two couplings across the differential nodes cost about 1.3° each. Most of the one between the outputs lies in M4, whose four rows each carry a Metal2 drain track of OUTP beside one of OUTN along 64 µm. Neighbouring rows face each other with their drain tracks, and in the pair's order A, B, A, B, each of the two drain faces held DA DB DA DB, three borders of OUTP beside OUTN. Attempt 4 orders a pair of four rows, or of any multiple of four, as A, A, B, B (`tcl/dashpair/draw/pair.tcl`), so that a drain face holds DA DB DB DA or DB DA DA DB, two borders, with A and B still nearest the active in two rows each; that alone cut the coupling from 69.7 fF to 51.5 fF and moved the margin to 66.81°. Both borders left are then the ones inside a row, so the space of attempt 3 between a row's A and B drain tracks (`m4_gap` of `fdamp/params.tcl`, 0.3 µm, the pair's `drain_gap`) now widens every border of the two faces, and cut the coupling to 32.7 fF. The margin reads 67.14°, 2.77° under the schematic's, inside the budget of 3°. The footprints sum to 11,997 µm² against the line of 12,000 µm², and the outline grows to 88.20 µm × 216.99 µm, 19,139 µm², against 20,000 µm².

The coupling between n1a and n1b is spread over four groups of one row each, M1, M3, M2 and the compensation pair, where a row's A and B tracks can only stand apart at the cost of height in every one of them; it was left as it is.

## 3 Output common-mode error

On 13d10af the extracted output common-mode error lay 3.33 mV below the schematic's at tt, 1.2 V (−3.80 mV against −0.47 mV), where the budget allows 1 mV at every corner. The table below gives the error of copies of the extracted netlist with one group's wiring resistance at 1 mΩ. They were made of the layout with attempt 1's trunk order, which reads −3.78 mV.

| copy of the extracted netlist, attempt 1's trunks | OCM error at tt, 1.2 V (mV) |
|---|---|
| as extracted | −3.78 |
| every wiring resistor at 1 mΩ | −0.46 |
| OUTP and OUTN | −1.03 |
| s2a and s2b | −2.75 |
| VSS | −3.52 |
| VOCM | −3.59 |
| cms | −3.66 |
| s7 and x7 | −4.48 |
| VDD, d7, t1, t6, cmr, VBP, each | −3.77 to −3.82 |

The shift is the outputs' wiring resistance. Each output lane carries the second stage's current, about 100 µA, from M4 at the top of the block down to M3 at the bottom, and the RM tap that senses the common mode lies 93 µm above M3's tap on a 0.3 µm Metal3 lane of about 27 Ω (Magic's resistance extraction, `flat.res.ext`). The loop holds the sensed voltage at VOCM, so the pins, next to M3, sit about 2.8 mV below it. An operating point of the extracted block with attempt 1 and the strap of the next table put M4's drains at 603.3 mV, the RM tap at 599.0 mV, the pin at 596.2 mV and M3's drains at 594.0 mV.

Three ways of lowering that drop were drawn and extracted:

| change | OCM error at tt, 1.2 V | from the schematic's |
|---|---|---|
| none (13d10af) | −3.80 mV | 3.33 mV |
| attempt 1 of section 2.2 | −3.78 mV | 3.31 mV |
| and a 1.2 µm Metal4 strap over each output lane from M3 to M4, joined to it by Via3 all along | −3.78 mV | 3.31 mV |
| and the lane itself widened to 1.2 µm over that span, in place of the strap | −1.69 mV | 1.22 mV |
| and the lane widened to 2 µm (f2b3246) | −1.41 mV | 0.93 mV |

The Metal4 strap left the figure unchanged to four digits. Magic's resistance extraction, which the sign-off runs, gave the lane the 27 Ω of its Metal3 alone, although the GDS holds the strap and 415 Via3 cuts along the lane. The drawn block therefore widens the Metal3 lane itself, from its inner edge outwards, so that the lanes inside it keep their places. With 2 µm the RM tap sits 0.39 mV above the pin, and the extracted error lies 0.91 mV to 0.95 mV from the schematic's at every corner and supply (`signoff sim signoff/fdamp.toml dc` on f2b3246, extracted and `--schematic`), inside the budget of 1 mV. On a72ebb0, with M4's drain tracks set apart, the extracted error reads −0.94 mV to −1.67 mV and lies 0.91 mV to 0.95 mV from the schematic's at every corner and supply (the sign-off of `.ci/run` on a fresh clone of a72ebb0).
