# fdamp output common-mode margin

The output common mode of `fdamp` is held by the loop through M6C, the (M7, M2A, M2B) mirror and the first-stage loads. Its error has a systematic part, from matched devices whose drains sit at other voltages than their references', and a random part, the Pelgrom sum of the mismatch. The sizing plan holds the two together to one margin line, which finding L4 of the [Design review findings](design_review.rst) asked for. The circuit reaches it with degenerated mirror devices on matched drains and a faster common-mode loop. Every figure below names the commit of the run that made it.

## 1 Margin line

The plan holds abs(systematic error) + 3.5σ ≤ 12 mV at every corner and supply, where the systematic error is the OCM error of the corner's operating point and σ the Pelgrom sum at that corner. The worst of 200 mismatch samples then stays about 3 mV inside the ±15 mV of the ocm_error_mismatch row. The line stands beside the σ ≤ 5 mV line and the common-mode loop's lines, which it must not break. Those are 55° of margin at the M6C drain break and at the M6C gate break, and the M7-node pole at 3 × the loop's crossover.

The table below gives the line and its neighbours for the sizing before the margin line, from the runs of 1085b69, and for the present sizes, from the sizes report of 7fa4dc0, where CC is drawn of 14.2 µm units. Each figure is the worst over the 18 corner and supply points, or the range over them.

| figure | before | present sizes | limit |
|---|---|---|---|
| margin, worst | 15.21 mV (ff 85 °C, 1.2 V) | 10.25 mV (ss −40 °C, 1.2 V) | ≤ 12 mV |
| σ of output common mode | 3.15 mV to 3.46 mV | 2.56 mV to 2.74 mV | ≤ 5 mV |
| systematic error | −2.06 mV to −4.06 mV | −1.16 mV to +0.55 mV | |
| M7-node pole over the crossover, least | 3.74 (ff 85 °C, 1.2 V) | 5.85 (ff −40 °C, 1.2 V) | ≥ 3 |
| common-mode margin at the M6C drain, least | 80.3° (ff 85 °C, 1.2 V) | 85.7° (ff −40 °C, 1.2 V) | ≥ 55° |
| common-mode margin at the M6C gate, least | 62.4° (ff 85 °C, 1.2 V) | 65.2° (ff −40 °C, 1.2 V) | ≥ 55° |

## 2 Circuit

The circuit that reaches the line has three changes, each against a cause that the sizes report names. The figures of this section are from the sizes and the study of 1085b69.

- **Degeneration.** M7, M2A and M2B stand on source resistors RS7, RS2A and RS2B of 6 kΩ, 4 kΩ and 4 kΩ, which follow the 2:3:3 currents and drop VR = 59.9 mV each at the sized currents (tt, 27 °C). A resistor r under a device of transconductance gm divides its current error by 1 + gm·r, here about 1.8, and adds its own relative error times gm·id·r/(1 + gm·r). The drop bootstraps the gates' capacitance, so the M7-node pole moves little, from 3.74 to 3.65 × the crossover at the same sizes. M2's drain sits at VGS3, so its VDS falls by VR, to 0.25 V at ff 85 °C and 1.2 V, 69 mV over VDSsat.
- **Matched drains.** The drop lowers M2's VDS by VR but not the M7 diode's, and degeneration alone moved the systematic error to −6.2 mV to −9.3 mV. RX7, equal to RS7, lies between the M7 gate and its drain, so M7's drain sits VR under its gate as M2's drains sit VR under VGS3. M7's VDS is then 0.23 V at ff 85 °C and 1.2 V, 48 mV over VDSsat, the least of any device at any corner. The four resistors are one group, `fdamp_rs`, drawn by `rpair` as a quad of 3:2:2:3 units of 1 µm × 7.5 µm in exact common centroid, and the mirror `fdamp_m7m2` is drawn on separate sources.
- **A faster loop on smaller gates.** M7 and M2 are drawn at L = 2 µm, 16 µm² and 24 µm² (the budget's floor of 16 µm² holds), which halves the gate area on the M7 node. The pole's room then goes to the M6 group at L = 1 µm and 0.08 V of overdrive, whose larger gm cuts every weight of the balance. Its lower VGS also brings the M6 source t6 down to the M1 source t1, so M8's drain sits where M5's does.

## 3 Systematic error by cause

The sizes report splits the systematic error by its cause (`dashpair::pelgrom::ocm_systematic`). Each matched device whose drain sits at another voltage than its reference's carries gds times the difference, divided by 1 + gm·r on a source resistor, with the weight of the Pelgrom sum. The table below gives the range of each term over the corners on 1085b69.

| term | devices | range | cause |
|---|---|---|---|
| mirror | M2A and M2B against M7 | +0.33 mV to +1.47 mV | M7 at its least of two units is less dense than M3, and its drain sits 7 mV to 24 mV below M2's |
| group | M6A and M6B against M6C | −0.69 mV to −1.28 mV | RX7 leaves M6C's drain VR above the first-stage outputs |
| tail | M8 against M5 | −0.32 mV to +0.11 mV | the M6 group's lower VGS brings t6 down to t1, where the before attempt read −2.75 mV to −0.93 mV (d1a34ae) |

The sum of the three terms is within 0.25 mV of the simulated error at every point. `tests/cases/systematic.test` checks each weight against a hand calculation, in both senses. On the trial netlist it holds M2A's and M2B's drains, then M8's, at their references' voltages by ideal sources in a copy. The error moves by +1.51 mV and +1.06 mV against the model's −1.53 mV and −1.22 mV shares (1085b69), within the test's 30 %.

## 4 Attempts

`make study-ocm`, outside CI, sizes and runs the attempts of `fdamp/ocm_attempts.tcl` at every corner and writes [fdamp output common-mode attempts](fdamp_ocm_attempts.md), which `make size` copies into section 5 of the sizes report. Each attempt is `fdamp/params.tcl` with a few parameters changed, and every budget line is judged without stopping. The table below gives the run of 7fa4dc0. Every attempt there takes the present CC of 14.2 µm units, so each footprint sum but the chosen one's lies over the line of 12,000 µm², and the pole ratios and common-mode margins lie up to 0.03 and 0.2° above those of the run recorded in 1085b69, whose CC was of 10 µm units.

| attempt | margin (mV) | M7 pole / crossover | CM margin at the gate (°) | lines past their limit |
|---|---|---|---|---|
| before: no degeneration, M7 and M2 of L = 4 µm, M6 of L = 2 µm at 0.15 V | 15.21 | 3.76 | 62.5 | ocm_margin, footprints |
| larger_mirror: M7 and M2 twice the area | 16.92 | 2.73 | 58.1 | m7_pole, ocm_margin, footprints |
| degenerated: 60 mV under each, drains left | 18.37 | 3.67 | 61.0 | ocm_margin, footprints |
| drain_matched: with RX7 | 14.86 | 3.56 | 60.6 | ocm_margin, footprints |
| fast_loop: with M6 of L = 1 µm at 0.08 V | 12.61 | 2.55 | 54.9 | cm_phase_margin_gate, m7_pole, ocm_margin, footprints |
| chosen: with M7 and M2 of L = 2 µm | 10.25 | 5.85 | 65.2 | none |

The split of each attempt's systematic error by cause shows what each change removes. The table below gives the range of each term over the corners, from the run of 7fa4dc0, which reads as the run recorded in d1a34ae did.

| attempt | mirror (mV) | group (mV) | tail (mV) |
|---|---|---|---|
| before | −2.43 to −0.61 | −0.43 to −0.13 | −2.75 to −0.93 |
| larger_mirror | +4.32 to +7.22 | +0.61 to +1.15 | −2.83 to −0.95 |
| degenerated | −7.32 to −4.05 | −1.72 to −1.17 | −2.73 to −0.92 |
| drain_matched | −2.79 to −0.85 | −1.73 to −1.18 | −2.75 to −0.93 |
| fast_loop | −1.91 to −0.57 | −2.32 to −1.54 | −0.31 to +0.11 |
| chosen | +0.33 to +1.47 | −1.28 to −0.69 | −0.32 to +0.11 |

Degeneration alone moves the mirror term out to −7.32 mV to −4.05 mV, because M2's drains fall by VR and M7's does not. RX7 brings it back to −2.79 mV to −0.85 mV and moves the group term from about −0.3 mV to about −1.5 mV, because M6C's drain now sits VR above the first-stage outputs. The faster M6 group takes the tail term down to −0.31 mV to +0.11 mV. The shorter mirror leaves the mirror term at +0.33 mV to +1.47 mV, where M7's lower density against M3 offsets the group term.

A sixth attempt, the degenerated and matched mirror at L = 2 µm with the M6 group left at L = 2 µm and 0.15 V, found no operating point at ss 85 °C and 1.08 V without ngspice's gmin stepping failing first (1085b69). The corner runs refuse that, so the attempt was not judged and is left out of the list.
