# dashpair-cells

dashpair-cells is a Tcl library of Magic 8.3 layout primitives for the IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim), and the sizing plan of `fdamp`, the fully differential two-stage amplifier of a pixel-array column readout. Each primitive is drawn from a parameter dictionary by the project's own procedures, which paint Magic's layer types directly, and the same dictionary writes the cell's SPICE subcircuit. No kit device generator is called and no kit cell is copied. The primitives are signed off on their extracted layout. The amplifier is sized by the plan, drawn whole from its sizes, and signed off on its extracted layout.

## 1 Use

Two commands do all the work on a fresh machine. Both need `PDK_ROOT` to hold `ihp-sg13g2`, and the Makefile sets `PDK=ihp-sg13g2` for every tool. A plain `make` runs one job a core, and `-jN` sets another count. The times are those of `.ci/run` on two cores on a72ebb0 (section 14), which runs both commands with `-j2`.

| command | what it does | two cores | report |
|---|---|---|---|
| `make` | builds the device tables into `build/lut`, sizes the amplifier (`make size`), draws every layout in `cells/prims.tcl` and the amplifier (`make block`) with Magic into `build/gds` and `build/mag`, adds the EXTBlock layer of each rppd with KLayout, writes the netlists into `build/netlist`, and netlists the testbenches into `build/benches` | 42 s | the sizes report `doc/fdamp_sizes.md` and the layout report `doc/fdamp_layout.md` |
| `make test` | runs the Tcl tests (closing line `N passed, N failed`), the structure check of every primitive and of the block, the model check, the kit's antenna deck on every primitive and the block (`make check-antenna`), `signoff run signoff/prims.toml` and `signoff run signoff/fdamp.toml` | 29 min | `build/signoff/prims/report.json` and `build/signoff/fdamp/report.json` |

`signoff` is the sign-off command of the machine, and the project needs it beside Magic 8.3, xschem, ngspice with the kit's OSDI models, KLayout, and Tcl 8.6 with tcltest. It runs the kit's KLayout DRC deck, extracts each layout with Magic, compares it with its netlist, extracts its parasitics and simulates the benches at every corner of the locked specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`. The primitives end in `SIGNOFF PASS`. Every row of the amplifier is met on its extracted layout, and its hand-over views, still to be built, are listed in `signoff/pending`.

To resize the amplifier, edit `fdamp/params.tcl` and run `make size`. The plan sizes every device and matched group again, runs every corner and supply, and rewrites `doc/fdamp_sizes.md` with the sizes, the corner figures and every budget line at its worst corner. A parameter that is unknown, given twice, in the wrong unit or out of range stops it with its name, the file and the line. A budget line past its limit stops it with the line, its corner and its figure, and leaves the last good sizes, netlist and report in place, because every file of a run is written into `build/size/run` and moved into place only once every line is judged. A line whose row `unbuilt:budget:LINE` stands in `signoff/pending` is printed as unmet instead, and the run goes on. `make test` then signs off the new sizes. Section 10 describes the plan.

Every generated report in `doc/` names, in its first lines, the command that wrote it and the commit it was made from, as `git describe --always` gives it, with `-dirty` where a tracked file outside `doc/` differed.

## 2 Specification

The table below gives every binding and stretch row of the locked specification, `signoff/fdamp.limits.toml` for the amplifier and `signoff/prims.limits.toml` for the primitives. Each row is given with its limit, the view it is met on, its worst figure over the five corners at 1.08 V and 1.2 V with the corner where it falls, and the commit of the run that gave that figure. For the amplifier the worst figure of its sized schematic is given beside the extracted layout's.

| row | kind | limit | met on | schematic | extracted | at, extracted | run |
|---|---|---|---|---|---|---|---|
| dc_gain | binding | ≥ 55 dB | extracted `fdamp` | 59.87 dB | 59.86 dB | ss_hot, 1.08 V | a72ebb0 |
| unity_gain_freq | binding | ≥ 15 MHz | extracted `fdamp` | 21.08 MHz | 20.52 MHz | ss_hot, 1.08 V | a72ebb0 |
| phase_margin | binding | ≥ 55° | extracted `fdamp` | 66.15° | 62.48° | ff_cold, 1.2 V | a72ebb0 |
| ocm_error | binding | ±15 mV | extracted `fdamp` | −0.73 mV | −1.67 mV | sf, 1.2 V | a72ebb0 |
| ocm_error_mismatch | binding, 40 samples | ±15 mV | extracted `fdamp` | +5.03 mV | −7.25 mV | tt, 1.2 V, sample 31 | a72ebb0 |
| input_offset | binding, 40 samples | ±10 mV, mean and 3σ | extracted `fdamp` | −2.08 mV | +2.18 mV | tt, 1.08 V | a72ebb0 |
| supply_current | binding | ≤ 300 µA | extracted `fdamp` | 251.7 µA | 250.5 µA | ff_cold, 1.2 V | a72ebb0 |
| output_swing | stretch | ≥ 1.2 V | extracted `fdamp` | 1.300 V | 1.291 V | ss_hot, 1.08 V | a72ebb0 |
| input_noise | stretch | ≤ 100 µV | extracted `fdamp` | 72.25 µV | 72.72 µV | ss_hot, 1.08 V | a72ebb0 |
| cmrr | stretch, 40 samples | ≥ 60 dB | extracted `fdamp` | 83.96 dB | 82.11 dB | tt, 1.2 V, sample 8 | a72ebb0 |
| psrr | stretch, 40 samples | ≥ 50 dB | extracted `fdamp` | 87.46 dB | 89.05 dB | tt, 1.08 V, sample 8 | a72ebb0 |
| cds_settling | stretch | ≤ 500 ns | extracted `fdamp` | 309.4 ns | 322.4 ns | ss_hot, 1.08 V | a72ebb0 |
| cm_phase_margin | stretch | ≥ 55° | extracted `fdamp` | 67.59° | 65.23° | ff_cold, 1.2 V | a72ebb0 |
| parametric_yield | stretch, 40 samples | ≥ 0.95 | extracted `fdamp` | 1.0 | 1.0 | tt, both supplies | a72ebb0 |
| pair_offset | binding | ±100 µV | extracted `pair_ref` | | 11.6 µV | ss_hot, 1.08 V | a72ebb0 |
| mirror2_ratio_error | binding | ±0.5 % | extracted `mirror2_ref` | | −0.0056 % | ff_cold, 1.2 V | a72ebb0 |
| mirror3_ratio_error | binding | ±0.5 % | extracted `mirror3_ref` | | −0.056 % | ff_cold, 1.08 V | a72ebb0 |
| rpair_ratio_error | binding | ±0.1 % | extracted `rpair_ref` | | +0.00000051 % | ff_cold, 1.08 V | a72ebb0 |
| cpair_ratio_error | binding | ±0.2 % | extracted `cpair_ref` | | +0.0097 % | ff_cold, 1.08 V | a72ebb0 |

Each extracted figure is from `signoff run signoff/prims.toml` and `signoff run signoff/fdamp.toml` in `.ci/run` on a fresh clone of a72ebb0 under `taskset -c 0,1`, which ended both in `SIGNOFF PASS`. Each schematic figure is from `signoff sim signoff/fdamp.toml BENCH --schematic` on f2b3246, whose schematic netlist is that of a72ebb0. The project holds two cells that no locked row names in stretch rows of its own, each gated by a `[[goal]]` at the limit of its nearest primitive. In the same run pair_rows4_offset reads 0 µV to 0.1 µV on the extracted `pair_rows4`, with its rows in the order A, A, B, B since a72ebb0, and rtriple_ratio_error +0.0046 % at worst (ff_cold, 1.08 V) on the extracted `rtriple_ref`. The capacitor pair's ratio error rose from +0.00044 % to +0.0097 % with the trunk and strap order that f2b3246 gave the MIM pairs, a twentieth of its limit.

The layout costs the amplifier most in phase margin, 2.32° to 3.67° at every corner (62.48° at ff −40 °C, 1.2 V, against 66.15°), and 2.77° at tt, 1.2 V, inside the plan's budget of 3° there (section 11.3). The output common-mode error moves down by 0.91 mV to 0.95 mV at every corner, inside its budget of 1 mV, and the unity-gain frequency falls by 2.0 % to 2.7 %. The gain moves by 0.011 dB at most. Section 11.3 gives each corner and every budget line.

`signoff/prims.toml` ends in `SIGNOFF PASS`, but these checks of the primitives are still open in `signoff/pending`:

- **Cut shapes.** A sliver contact or a resized Vmim cut passes the kit's DRC deck, LVS and the structure check, so no check run here catches one yet.
- **LU.b and wide-line spacing.** The project's own measurements of these two rules are not written yet.

Every amplifier row is met on the extracted layout, and none of its rows is pending. The pending list still holds the LEF, Verilog-A, datasheet and CACE views of the amplifier, none of which is built yet, and the rows of the next release. That release has a locked specification of its own, `signoff/pixel.limits.toml` for the 4T pixel, `signoff/column.limits.toml` for the column switched-capacitor stage and `signoff/tile.limits.toml` for the column tile. None of the three blocks is built or has a sign-off configuration yet, so every row of theirs, with the cells, studies and faults that they need, stands in `signoff/pending`.

`make yield`, outside CI, runs the yield bench on the extracted amplifier at 200 mismatch samples at tt at each supply and writes [fdamp parametric yield](doc/fdamp_yield.md). On a fresh clone of a72ebb0 all 200 passed at each supply. The output common-mode error reached −7.19 mV at 1.08 V and −7.50 mV at 1.2 V (sample 46 at both), with σ of 2.54 mV and 2.56 mV, and the input offset −1.98 mV (sample 122), with σ of 0.72 mV. The run took 821 s under `taskset -c 2-5`, four samples at a time, beside other runs. `make crossings` runs every block, the amplifier extracted, at the four crossing corners of `signoff/crossings/`; on a clone of a72ebb0 every row held, the least phase margin being 59.31° at ff 85 °C with bcs passives and 1.2 V ([fdamp crossing corners and parametric yield](doc/fdamp_crossings.md)).

The studies behind these figures have documents of their own: [Wiring study of the reference cells](doc/wiring_study.md), [fdamp output common-mode margin](doc/fdamp_ocm_margin.md), and [fdamp crossing corners and parametric yield](doc/fdamp_crossings.md), which also holds the yield run. The review findings and their state are in [Design review findings](doc/design_review.rst).

## 3 Pair primitive

The pair holds two sg13_lv_nmos or sg13_lv_pmos devices with a common source. Fingers are grouped in units of two round one drain, and the units are interleaved ABBA in one row, or in two rows where the second row swaps A and B. Four and six rows place the units on the mirrors' grid (section 4), which is an exact common centroid in both directions; where the rows do not divide the units, the spare cells are dummy units tied to the source and placed outermost. Each row ends in dummy fingers whose gate, source and drain are on the source. Drains leave upwards on Metal1 to Metal2 tracks, gates leave downwards through poly bars to Metal2 tracks, and the sources meet a Metal2 bus laid over the active. Every drain and gate stub runs to the farthest track, so both devices see the same stub length. With more than one row, Metal3 straps at both ends join the rows of each net, and from four rows on the rows sit on an even pitch as in the mirrors. Neighbouring rows face each other with their drain tracks, then with their gate tracks. One or two rows put A's tracks nearest the active in the first row and B's in the next; four rows take the order A, A, B, B instead (since a72ebb0), so that each drain face holds DA DB DB DA or DB DA DA DB, two borders of A beside B where A, B, A, B holds three, and A and B are still nearest the active in two rows each. Six rows keep A, B, because A, A, B, B, A, A would put A nearest in four rows of six. `drain_gap` sets a row's second drain track further out than the track space, which widens each border of A beside B inside a row; in four rows those are all the borders of a drain face (`pair-faces-1` and `pair-gap-1` in `tests/cases/pair_layout.test`). A P+ ring in the substrate (nmos) or an N+ ring in its n-well (pmos) encloses the pair.

The parameters are given in the table below.

| parameter | values | default |
|---|---|---|
| `type` | `nmos`, `pmos` | |
| `w` | finger width, 1, 2 or 4 µm | |
| `l` | gate length, 0.13 µm to 10 µm on the 5 nm grid | |
| `fingers` | fingers a side, a multiple of 4 | |
| `pattern` | `ABBA` | `ABBA` |
| `rows` | 1, 2, 4 or 6 | 1 |
| `dummies` | dummy fingers at each row end, 1 or more | 2 |
| `gates` | `separate` or `joined` | `separate` |
| `drain_gap` | extra space between a row's A and B drain tracks, 0 µm to 1 µm on the 5 nm grid | 0 |
| `ring_width`, `ring_pitch` | guard ring width and contact pitch, µm | 0.36, 0.34 |

The ports are listed below. Every port is labelled on metal in the top cell.

| port | net |
|---|---|
| `DA`, `DB` | drains (Metal2) |
| `GA`, `GB`, or `G` when joined | gates (Metal2) |
| `S` | common source (Metal2 bus) |
| `S1`, `S2`, `S3` | source of each device with `sources separate` (Metal2) |
| `B` | guard ring, which is the substrate or the n-well (Metal1) |

The cells signed off in `signoff/prims.toml` are these five. The grid of a folded pair gives the device of each unit, one list a row from the bottom, with 0 for a dummy unit.

| cell | size | grid |
|---|---|---|
| `pair_ref` | pmos, 4 fingers a side of 2 µm × 1 µm, one row, 2 dummies a row end | A B B A |
| `pair_min` | nmos, 4 fingers a side of 1 µm × 0.13 µm, one row, 1 dummy a row end | A B B A |
| `pair_max` | nmos, 8 fingers a side of 4 µm × 2 µm, two rows, joined gates | A B B A / B A A B |
| `pair_rows4` | pmos, 8 fingers a side of 4 µm × 2 µm, four rows, 2 dummies a row end | A B / A B / B A / B A |
| `pair_rows6` | nmos, 16 fingers a side of 2 µm × 0.5 µm, six rows, 1 dummy a row end, joined gates | 0 A B / A B A / B A B / B A B / A B A / B A 0 |


The pair bench (`xschem/tb_pair.sch`) holds both drains at VDD/2 and the source at VDD, sweeps the common gate, and prints `vos_uv`, the gate voltage difference at which each side carries 10 µA. On the extracted `pair_ref`, `vos_uv` lies between 11.4 µV and 11.6 µV over the five corners at 1.08 V and 1.2 V on 4b184e3, against a limit of ±100 µV. The residue comes from the source strips. The outer A fingers share their strips with dummies that carry no current, so A sees less source resistance than B, as section 2 of the [Wiring study of the reference cells](doc/wiring_study.md) shows.

The same bench drawn round `pair_rows4` (`xschem/tb_pair_rows4.sch`) measures the folded pair in the project's own row `pair_rows4_offset`, which a `[[goal]]` holds to the pair's ±100 µV (section 2). In `signoff run signoff/prims.toml -v` on 484e735, on the extracted cell, `vos_uv` lies between 0 µV and 0.1 µV over the five corners at 1.08 V and 1.2 V, which is the resolution of the bench's interpolation. Every row ends in an A unit at one end and a B unit at the other, so the strips shared with the dummies no longer favour one device. The bench's measurement is that of `tb_pair.sch`; `tests/cases/pair_rows4_bench.test` reads the matched schematic as zero, planted offsets of +105 µV at 1.2 V and −105 µV at 1.08 V within 1 µV, and fails a bench without the pair, with another cell's netlist or with a file missing. On 484e735 each run of this bench took 8 s to 15 s against 0.3 s for `pair_ref`, because ngspice steps gmin at most points of the sweep for these wider devices under the bench's tight tolerances; it converged at every point.

## 4 Mirror primitives

`mirror2` holds two devices and `mirror3` three, all sg13_lv_nmos or all sg13_lv_pmos, on a common source or, with `sources separate`, on a source net a device. Each device is a number of units, a unit being two fingers round one drain, as in the pair. The units are placed on a grid of rows by columns so that every device's units sum to zero about the grid's centre, which is an exact common centroid in both directions. Cells pair off with their images through the centre. A device of even count fills whole pairs, one odd device may take the centre cell, and two odd devices share three pairs, one taking three cells whose positions sum to zero and the other their images. Cells left over become dummy units tied to the source and are placed outermost. Counts with no exact placement are refused with the reason: an odd count in an even number of rows, or two devices of a single unit, since only one unit can take the centre. The ratio 2:1:1 of the (M6C, M6A, M6B) group is therefore drawn as 4:2:2 units or a multiple, as in `mirror3_min`. Every row also ends in dummy fingers. Rows are drawn as in the pair, every second row flipped, and from three rows on the rows sit on an even pitch so that a device's centroid follows from its row indices alone. The drain and gate track orders turn by one place a row, so that over the rows each device's track takes each slot in turn. Metal3 straps at both ends join the rows of each net. The guard ring is the pair's. With `sources separate` every unit stands on an active island of its own, so that no source strip is shared between devices; its two source strips leave upwards on Metal1 to the device's source track, which lies among the drain tracks and turns with them, and there is no source bus. The end dummies of a row share the source of the unit beside them, and a spare unit is an island of two dummy fingers on the source of the unit to its left, its gates tied to its middle strip. The amplifier's (M7, M2A, M2B) group is drawn so, because each device stands on a source resistor of its own (section 10).

The parameters are given in the table below.

| parameter | values | default |
|---|---|---|
| `type` | `nmos`, `pmos` | |
| `w` | finger width, 1, 2 or 4 µm | |
| `l` | gate length, 0.13 µm to 10 µm on the 5 nm grid | |
| `units` | units of each device, first device first: two counts for `mirror2`, three for `mirror3` | |
| `rows` | 1 to 6 | 1 |
| `dummies` | dummy fingers at each row end, 1 or more | 2 |
| `diode` | 1 ties the first device's drain to its gate | 0 |
| `gates` | `mirror3` only: `common`, or `separate` for a gate of the first device of its own | `common` |
| `sources` | `common`, or `separate` for a source net a device, each unit on an island | `common` |
| `ring_width`, `ring_pitch` | guard ring width and contact pitch, µm | 0.36, 0.34 |

The ports are listed below. Every port is labelled on metal in the top cell.

| port | net |
|---|---|
| `D1`, `D2`, `D3` | drains of the devices (Metal2); `D1` is left out with `diode` 1 |
| `G` | common gate (Metal2) |
| `G1` | gate of the first device with `gates separate` (Metal2); with `diode` 1 the first drain joins it |
| `S` | common source (Metal2 bus) |
| `B` | guard ring, which is the substrate or the n-well (Metal1) |

The cells signed off in `signoff/prims.toml` are these seven. The grid gives the device of each unit, one list a row, with 0 for a dummy unit.

| cell | size | grid |
|---|---|---|
| `mirror2_ref` | pmos, 4:4 units of 2 µm × 1 µm, one row, 2 dummies a row end | 1 2 1 2 2 1 2 1 |
| `mirror2_min` | nmos, 1:2 units of 1 µm × 0.13 µm, diode, 1 dummy a row end | 2 1 2 |
| `mirror2_max` | pmos, 4:4 units of 4 µm × 10 µm, two rows, diode | 1 2 1 2 / 2 1 2 1 |
| `mirror3_ref` | nmos, 2:3:3 units of 2 µm × 4 µm, three rows, diode, common gate | 2 3 1 / 3 0 2 / 1 2 3 |
| `mirror3_min` | pmos, 4:2:2 units of 1 µm × 0.13 µm, one row, separate gate, 1 dummy a row end | 1 2 3 1 1 3 2 1 |
| `mirror3_max` | nmos, 4:6:6 units of 4 µm × 6 µm, two rows, diode, common gate | 1 2 3 2 3 1 2 3 / 3 2 1 3 2 3 2 1 |
| `mirror3_deg` | nmos, 2:3:3 units of 2 µm × 2 µm, one row, diode, separate sources: the amplifier's degenerated mirror | 2 3 1 3 0 2 1 2 3 |

The mirror2 bench (`xschem/tb_mirror2.sch`) holds source and ring at VDD and both drains at VDD/2, finds the gate voltage at which D1 carries 20 µA, and prints `ratio_err_pct`, the error of I(D2)/I(D1) against the drawn unit ratio. The mirror3 bench (`xschem/tb_mirror3.sch`) feeds 10 µA into the diode, moves D2 and D3 to the diode's voltage, and prints the error of each output against the drawn ratio 3:2; `ratio_err_pct` is the one of larger magnitude, with its sign. The benches' measurement code is tested in `tests/cases/mirror_bench.test` on copies of the benches: planted errors of both signs are read back, unequal errors on the two outputs in both orders give the worse one, a second simulation (a plain operating point at the gate the mirror2 bench finds, and the mirror3 drains slaved to the diode by controlled sources) gives the same figure, and an open output or a missing bench fails.

The figures below are from `signoff run signoff/prims.toml -v` on 677a158, on the extracted reference cells at the five corners and at 1.08 V and 1.2 V, against limits of ±0.5 %.

| row | worst | at | range of the 10 values |
|---|---|---|---|
| `mirror2_ratio_error` | −0.0056 % | ff_cold, 1.2 V | −0.0056 % to −0.0043 % |
| `mirror3_ratio_error` | −0.056 % | ff_cold, 1.08 V | −0.056 % to −0.037 % |

Mismatch is not simulated in these rows, so the figures are the systematic error of the drawn and extracted cell only; the random part of the amplifier's (M7, M2A, M2B) group is in the sizing plan's Pelgrom sums (section 10). `mirror3_deg` is signed off for DRC, LVS and extraction only: its sources are ports, and the ratio it keeps depends on the resistors outside it. The separate sources are tested in `tests/cases/mirror_layout.test`: each unit of `mirror3_deg` on its own island round the array's centre, each device on its own source in the netlist with the dummies shorted on the sources beside them, and a bad value refused.

## 5 Resistor pair, triple and quad

`rpair` holds two, three or four rppd resistors, A, B, C and D, built from equal unit segments of width `w` and length `l`. The segments stand side by side in one row, in exact common-centroid order with dummy segments at both ends, placed by the mirrors' grid in one row. Counts with no such placement are refused with the reason, as the mirrors refuse theirs, such as 1:1:2, where two single segments would both need the centre. Each resistor's segments are taken in x order and cut into `parallel` strings of equal length, and each string runs in series from port 1 at the bottom of its first segment to port 2, linked alternately at the top and the bottom. A resistor of a different value is therefore built from the same unit, in series or in parallel, as the amplifier's half-value leg RDH needs. The heads hold single contacts at 0.2 µm from the salicide block (Rppd.c) and leave on Metal1 stubs to Metal2 tracks, one track of links for each resistor on each face and one track for each port. Resistors of one value take their link tracks in turn, A's nearer the heads at the top and B's at the bottom, and nest their ports in the order A1, B1, B2, A2 or turn them to B1, A1, B2, A2, whichever evens out their stubs, so that they reach their tracks through the same length of stub. A resistor of lower value takes the nearer tracks, because a length of lead is a larger part of its value, and because its segments lie further apart, so that its links are longer. The dummy heads run on to the P+ guard ring. Magic leaves EXTBlock out of the GDS of an rppd, so `make` adds it with KLayout (`scripts/extblock.py`), covering each resistor's poly by 0.18 µm and closing gaps under 0.31 µm.

The parameters are given in the table below.

| parameter | values | default |
|---|---|---|
| `w` | segment width, 0.5 µm or more on the 10 nm grid | |
| `l` | segment length, 0.5 µm to 50 µm | |
| `segments` | segments of A and B, of A, B and C, or of A, B, C and D | |
| `parallel` | strings of each resistor, each dividing its segments | 1 each |
| `dummies` | dummy segments at each end | 1 |
| `ring_width`, `ring_pitch` | guard ring width and contact pitch, µm | 0.36, 0.34 |

The ports are listed below. Every port is labelled on metal in the top cell.

| port | net |
|---|---|
| `A1`, `A2` | ends of resistor A (Metal2) |
| `B1`, `B2` | ends of resistor B (Metal2) |
| `C1`, `C2` | ends of resistor C of a triple or quad (Metal2) |
| `D1`, `D2` | ends of resistor D of a quad (Metal2) |
| `B` | guard ring, the substrate and the resistors' bulk (Metal1) |

The cells signed off in `signoff/prims.toml` are these eight. The order gives the resistor of each segment from the left, with 0 for a dummy, where it is short.

| cell | size | order |
|---|---|---|
| `rpair_ref` | 8 segments a side of 0.5 µm × 5 µm in series, one dummy at each end | |
| `rpair_min` | 2 segments a side of 0.5 µm × 0.5 µm, A in series and B in parallel at a quarter of A's value, one dummy at each end | 0 A B B A 0 |
| `rpair_max` | 24 segments a side of 1 µm × 20 µm in series, two dummies at each end | |
| `rtriple_ref` | 8:8:4 segments of 0.5 µm × 5 µm in series, one dummy at each end | 0 A B C A B A B C A B B A C B A B A C B A 0 |
| `rtriple_min` | 2:2:2 segments of 0.5 µm × 0.5 µm, A and B in series and C in parallel at a quarter of A's value, one dummy at each end | 0 A B C C B A 0 |
| `rtriple_max` | 30:30:15 segments of 1 µm × 20 µm in series, two dummies at each end, the amplifier's count | |
| `rquad_ref` | 3:2:2:3 segments of 1 µm × 7.5 µm in series, one dummy at each end and one at the centre, which the two odd counts leave free: the amplifier's degeneration group | 0 A D B C D 0 A C B A D 0 |
| `rquad_min` | 2:2:4:2 segments of 0.5 µm × 0.5 µm, B in two parallel strings, one dummy at each end | 0 A B C D C C D C B A 0 |

The rpair bench (`xschem/tb_rpair.sch`) holds 100 mV across each half about VDD/2 with the ring at ground, and takes each half's current as the mean of its two end currents, so that current to the ring is left out. It prints `ratio_err_pct`, the error of R(A)/R(B) against 1. In `signoff run signoff/prims.toml -v` on 484e735, on the extracted `rpair_ref`, `ratio_err_pct` lies between +0.00000042 % (ss_hot) and +0.00000051 % (ff_cold) over the five corners at 1.08 V and 1.2 V, against a limit of ±0.1 %. Section 4 of the [Wiring study of the reference cells](doc/wiring_study.md) gives the track and port order that brings it there from the first drawings. The measurement is tested in `tests/cases/rpair_bench.test`: A's resistance from the bench is the hand figure of 21.67 kΩ within 5 %, planted errors of +0.5 % and −0.3 % on B and +0.5 % on A read back with their signs, and a bench with an end left open fails.

The triple bench (`xschem/tb_rtriple.sch`) is the rpair bench with a third resistor: 100 mV across each resistor about VDD/2, the ring at ground, and each current the mean of its two end currents. It prints `err_b_pct` and `err_c_pct`, the errors of R(B)/R(A) and R(C)/R(A) against the drawn 1 and 0.5 of `rtriple_ref`, and `ratio_err_pct`, the one of larger magnitude with its sign. Each resistor is set against A here, where the rpair bench sets A against B, so a longer lead on the second resistor reads positive in the triple and negative in the pair. The project's own row `rtriple_ratio_error` takes the worse figure, and a `[[goal]]` holds it to the resistor pair's ±0.1 % (section 2). The table below gives `signoff run signoff/prims.toml -v` on 484e735, on the extracted `rtriple_ref`; the figures do not move with the supply.

| corner | `err_b_pct` | `err_c_pct`, the worse |
|---|---|---|
| tt, sf, fs | −0.00000046 % | +0.0042 % |
| ss_hot | −0.00000042 % | +0.0038 % |
| ff_cold | −0.00000051 % | +0.0046 % |

`rtriple_max` and `rtriple_min` are signed off for DRC and LVS only, as the other extreme sizes are, and their extracted figures are given in the same section of the wiring study. `tests/cases/rtriple_layout.test` estimates each resistor's lead resistance from the drawn Metal1 stubs and Metal2 tracks at the kit's sheet resistances, as a share of its value. The estimate gives `rtriple_ref`'s extracted +0.0042 % (484e735) within a few percent of itself, holds the spread of the shares of `rtriple_ref` and `rtriple_max` under 0.01 % and A's and B's shares equal, and lists `rtriple_min`'s 0.75 % as a miss.

The measurement is tested in `tests/cases/rtriple_bench.test`: the matched schematic reads zero, A's resistance is the hand figure of 21.67 kΩ within 5 % and C's half of it, planted errors of both signs on B and on C read back with their signs while the other figure stays at zero, an error planted on A moves both, unequal errors on B and C in both orders give the worse one with its sign, equal leaks to the ring from both ends leave the figures at zero, a second simulation that reads one end current of each resistor gives the bench's three figures within 10⁻⁴ %, and an open end, a DUT without C's ports or a missing bench fails. The layout is tested in `tests/cases/rtriple_layout.test`, which also holds the three cells' centroids, values, ports and ring. The quad is tested in `tests/cases/rquad_layout.test`: every resistor's centroid on the row's centre for four count sets, two with two odd counts round a centre dummy, each resistor's netlist value in units with D's ports, and five counts refused. The quads are signed off for DRC, LVS and extraction only; no bench measures them, because the amplifier's degeneration group sets a drop of 60 mV, on which a ratio error of 0.1 % is 0.06 mV, far under the threshold spread of the devices it degenerates.

## 6 MIM capacitor pair

`cpair` holds two cap_cmim capacitors, A and B, each made of `units` equal square units of side `unit`. The units stand on a grid of rows in exact common-centroid order, placed as in the mirrors, and a ring of dummy units surrounds them. Each unit's bottom plate is Metal5 and its top plate is the MIM's TopVia1 area under TopMetal1, which leaves through a TopMetal1 tongue and a TopVia1 down to Metal5. Both plates run down on Metal5 stubs into a channel under the row, and every stub crosses all five Metal4 trunks of the channel (TA, BA, the dummies' net, BB and TB, in that order from the row), so every unit carries the same wiring and only its two Via4 cuts differ. The trunk order swaps A and B from row to row, and the Metal3 straps at the two ends of the rows are stacked in mirrored orders, so that the trunks and straps of A and B have the same length. In both, the dummies' trunk and strap lie between A's and B's, so that no wire of A runs beside one of B: in the amplifier's compensation pair that cut the coupling between its top plates from 36.3 fF to 8.7 fF (Magic's extraction of `fdamp_cc` alone, f2b3246 against 13d10af). The dummy units have both plates on the ring. No pblock is drawn, which keeps the units cap_cmim rather than cap_rfcmim.

The parameters are given in the table below.

| parameter | values | default |
|---|---|---|
| `unit` | side of a square unit, 2 µm to 75 µm on the 10 nm grid (MIM.g limits a MIM to 5625 µm²) | |
| `units` | units a side, 2 or more | |
| `rows` | rows of active units, 1 to 8 | 2, or 1 for an odd count |
| `dummies` | 1 for a ring of dummy units, 0 for none | 1 |
| `ring_width`, `ring_pitch` | guard ring width and contact pitch, µm | 0.36, 0.34 |

The ports are listed below. Every port is labelled on metal in the top cell.

| port | net |
|---|---|
| `TA`, `TB` | top plates of A and B (Metal3 strap) |
| `BA`, `BB` | bottom plates of A and B (Metal3 strap) |
| `B` | guard ring, the substrate, and both plates of the dummy units (Metal1) |

The cells signed off in `signoff/prims.toml` are these three.

| cell | size |
|---|---|
| `cpair_ref` | 4 units a side of 10 µm × 10 µm in two rows, a ring of dummy units |
| `cpair_min` | 2 units a side of 2 µm × 2 µm in two rows, a ring of dummy units |
| `cpair_max` | 8 units a side of 10 µm × 10 µm in four rows, a ring of dummy units |

The cpair bench (`xschem/tb_cpair.sch`) drives each half's top plate in turn at 1 MHz with every other terminal at AC ground and reads the current in that half's bottom-plate source. Wiring between a half's two terminals therefore counts, and capacitance to anything else does not. The bench prints `ca_ff`, `cb_ff` and `ratio_err_pct`, the error of C(A)/C(B) against 1. In `signoff run signoff/prims.toml -v` on 0146758, on the extracted `cpair_ref`, `ratio_err_pct` lies between +0.00036 % and +0.00044 % (ff_cold, 1.08 V) over the five corners at 1.08 V and 1.2 V, against a limit of ±0.2 %. The measurement is tested in `tests/cases/cpair_bench.test`: each half of the schematic reads the hand figure from the kit's area and perimeter terms within 0.1 %, planted errors of +0.5 % on A and −0.3 % on B read back, capacitance to ground or between the halves leaves the figure unchanged, and a missing source, an unconnected half or a missing bench fails.

The area of each passive pair and triple per kΩ or per pF, dummies and ring included, is given in [Area of the passive pairs and triples](doc/area_table.md), which `make area-table` last wrote on 484e735 from the sign-off run.

## 7 Structure check

DRC and LVS do not judge the guard rings or the dummies: a ring tap is a wire in LVS, and a dummy gate finger left out at a row end passes both. `make check-structure` (part of `make test`) runs the project's own check, `checks/structure.py` in KLayout, on every primitive in `build/gds` against its parameters from `cells/prims.tcl`, which `checks/cells_json.tcl` writes out as JSON. The check requires the rules below, and prints each failure with the cell, the rule and the place in µm.

| rule | requirement |
|---|---|
| guard ring | one closed active ring encloses every MOS row, rppd segment or MIM unit; P+ (pSD, outside any n-well) round nmos and passive cells, N+ (no pSD, in the n-well) round pmos |
| rows | the drawn number of MOS rows, each the active of one band of y, which with separate sources is an island a unit |
| fingers | each pair row holds 2·⌈fingers/rows⌉ + 2·dummies gate fingers, the spare units of four and six rows being tied; a mirror's rows hold one count; the untied fingers are exactly the drawn active ones |
| dummy fingers | the first and last `dummies` fingers of each row are tied, their gate poly reaching a diffusion contact of the rows through a poly contact and Metal1 |
| units | an rpair holds the segments of its resistors and the end dummies, and a dummy at the centre where two counts are odd; a cpair holds a full grid of MIM units inside its dummy ring |
| unclassified | no active region that is neither a row nor the ring, and no layer that the library does not draw |

A missing or unreadable GDS, a cell missing from the cell file, or parameters the check cannot read fail. The tests in `tests/cases/structure.test` draw the five pairs with deliberate-test-bug patches applied to a copy of the drawing code, and require the check to fail each: the ring left out, a 1 µm gap in one side of the ring, one dummy finger left out at the left end and at the right end, an nmos pair with an N+ ring, and, in a pair of four rows only, the end dummy of one row left out. Two more patches draw other cells: a four-resistor row without its centre dummy, which fails `rquad_ref` and passes `rquad_min`, whose counts need none; and a mirror on separate sources without its left end dummies, whose end bar then ties the first unit's fingers, which fails `mirror3_deg` on its count of active fingers while `mirror3_ref` passes.

The same run judges the amplifier as drawn in `build/gds/fdamp.gds` against its drawing record `build/layout/fdamp.tcl`, which `checks/cells_json.tcl -block` writes out as `build/check/fdamp.json`. Each group of the record is judged as a cell of its own, on its own shapes only, by the rules above, so the ring of a neighbouring group never counts for it. The block adds the rules below, with the groups' places and the lanes taken from the record in nm.

| rule | requirement |
|---|---|
| instance | each group of the record is placed exactly once in the top cell, and the top cell places no cell the record lacks |
| placement | each instance stands at its recorded origin, unrotated and unmirrored |
| axis | the bbox centre of each group lies within 5 nm of the axis in x, except fdamp_m5m8 and fdamp_rd |
| lanes | each recorded lane is drawn on Metal3 (30/0) in the top cell over x ± 0.15 µm and its full height |
| twins | each lane of a twin net has a lane of the other net at the mirror image of its x about the axis, over the same heights |

A missing or unreadable block GDS or record, a record line that is not a key and its value, and a record value that the conversion cannot read fail. The tests in `tests/cases/structure_block.test` make faulty copies of the drawn block with `tests/cases/block_gds.py` and require each to fail on its own rule: an instance deleted, placed twice or mirrored, a group moved 1 µm off the axis, a group 6 nm off the axis while 5 nm passes, a B lane moved 0.6 µm off the image of its A lane, a lane not drawn, and fdamp_m3 without its own ring, also with that ring drawn in the top cell instead. `signoff run signoff/fdamp.toml` plants `guard_ring_deleted`, which draws fdamp_m3 without its ring tie and must fail `make check-structure`.

`signoff run signoff/prims.toml` plants three faults on a copy of the project: `pair_spacing_cut` draws the gate-to-gate spacing across a contacted strip 10 nm below the kit's 0.38 µm and must fail DRC, and `guard_ring_deleted` and `dummy_finger_deleted` draw pair_ref without its ring tie and without one dummy finger, and must fail `make check-structure`.

## 8 Device tables and sizing

`make lut` (part of `make`) runs one ngspice operating-point sweep for each device type, gate length and finger width into `build/lut`: sg13_lv_nmos and sg13_lv_pmos at tt and 27 °C, L of 0.13, 0.3, 0.5, 1, 2 and 4 µm, and fingers of 1, 2 and 4 µm. Each table describes one unit of two fingers round one drain, as every primitive draws it, with VGS from 0 to 1.2 V in 10 mV steps, VDS from 0.05 to 1.2 V in 50 mV steps and VSB at 0. Every point holds id, vth, gm, gds, cgg, cgs, cgd, cdb and csb from PSP's operating-point variables, divided by the unit's width; a pmos table holds magnitudes. The sweep deck and its runner are in `sweeps/`, and each table's header names the kit, the corner and the generator.

The device level (`tcl/dashpair/device.tcl`) answers the three questions below, after its parameters are set with `dashpair::device::set_param` and before they are read back with `dashpair::device::get_param`. Values are interpolated linearly in VDS and by a monotone cubic in VGS. Widths come back on whole units of two fingers, and VGS is then found again for the current asked at that width. Every search is a bisection of a fixed count of steps. A question outside a table (VGS, VDS, a length or finger width not tabulated, VBS other than 0, or a current or overdrive that needs a VGS past the table) stops with an error that names the parameter and its range. In `tests/cases/device_sim.test`, W(IDS,VEG) answers for 20 µA at L = 1 µm, at each finger width and for both types, and W(IDS,VGS) answers at L = 0.13 µm and 4 µm, are compared with fresh ngspice operating points of the drawn width and finger count, which the current and VGS must meet within 2 % and 5 mV.

| question | given | returns |
|---|---|---|
| `w_ids_veg` | type, l, finger_w, vds, ids, veg | w, fingers, vgs, veg, vth, ids, gm, gds, cgg, cgs, cgd, cdb, csb |
| `w_ids_vgs` | type, l, finger_w, vds, ids, vgs | the same set |
| `op_w_vgs` | type, l, finger_w, vds, w, vgs | the same set for the width given |

The sizing procedures (`tcl/dashpair/sizing.tcl`) return the dictionary that each drawing procedure takes, so a sized primitive is drawn and signed off as it is. They are listed below.

| procedure | given | sizes |
|---|---|---|
| `dashpair::sizing::pair` | current a side, veg or vgs, vds, finger width, l | fingers a side, up to a multiple of 4 |
| `dashpair::sizing::mirror2`, `mirror3` | current of one ratio unit, veg or vgs, vds, finger width, l, ratio; optional diode, gates, sources | drawn units for each ratio unit, and the rows that place them |
| `dashpair::sizing::rpair` | segment w and l, resistance of A, and the ratio to A of B (a pair), of B and C (a triple) or of B, C and D (a quad), each 1, 2, 1/2, 3/2 or 2/3 | segments of each resistor, all in series, from one segment simulated in ngspice; A's count is taken up to a multiple of every denominator |
| `dashpair::sizing::cpair` | unit side, capacitance a side | an even count of units, from the kit's area and perimeter capacitance |

## 9 Transfer-function model

`tcl/dashpair/model.tcl` codes equations (1) to (17) of "Design Space Exploration for Analog IPs using CAIRO+" (section III.A) for the differential half-circuit, with GM = 1/RM. The terms where the English and French texts differ, and the reading of the operating point, are settled in [Terms of the transfer-function model](doc/model_terms.md). M2B's output conductance is taken as gds/(1 + (gm + gmb + gds)·RS2B) where M2B stands on a source resistor RS2B, and as gds where it does not. The model returns the DC gain, the zero gm1B/Cdg1B, the two zeros of A2·s² + A1·s − gm3B, the three poles of B3·s³ + B2·s² + B1·s + D, the unity-gain frequency by bisection and the phase margin. A missing or non-numeric input stops it with an error that names the input.

`make check-model` (part of `make test`) runs one ngspice operating point and one AC sweep of the amplifier at tt, 27 °C and 1.2 V with 2 pF on each output, feeds the model from the operating point, fits the AC response with the model's own form of three poles and three zeros by reweighted linearised least squares (`tcl/dashpair/acfit.tcl`), and prints one line a compared figure. It fails past 2 dB of DC gain, 5° of phase margin, or 30 % on a pole or zero below ten times the unity-gain frequency; roots above that and the unity-gain frequency are printed only. It runs on `build/netlist/fdamp.spice` of the last good sizing run, after `make size`, and refuses to run without that netlist. Its run on 7fa4dc0 printed the figures below.

| figure | model | AC | difference | limit |
|---|---|---|---|---|
| DC gain | 61.90 dB | 61.90 dB | 0.00 dB | 2 dB |
| pole 1 | −21.65 kHz | −21.65 kHz | 0.0 % | 30 % |
| poles 2 and 3 | −73.9 ± 29.0j MHz | −70.5 ± 35.5j MHz | 9.3 % | 30 % |
| zero 1 | −64.4 MHz | −61.8 MHz | 4.0 % | 30 % |
| zero 2, gm1B/Cdg1B | 272.0 MHz | 271.8 MHz | 0.1 % | 30 % |
| unity-gain frequency | 27.0 MHz | 27.56 MHz | 2.0 % | printed |
| phase margin | 71.25° | 69.92° | 1.34° | 5° |

How the operating point feeds the model, and the three readings tried before this one passed, are recorded in the same document. Before the model took RS2B, the degenerated netlist of 1085b69 read 57.81 dB in the model against 61.90 dB in AC at tt, 1.2 V, because RS2B raises M2B's output resistance; `model-op-4` in `tests/cases/model.test` checks the division against a hand calculation, and a missing or negative RS2B fails. The tests in `tests/cases/model.test` compare the coded Ad(jω) with a numerical solution of the half-circuit's nodal matrix at three frequencies within 0.1 %, show that each text's doubtful term misses it, check the DC gain against gm1B·gm3B/(G01·G03), fit synthetic responses of the model at RC = 0, 1/gm3 and 1.5/gm3 within 1 %, and make a missing device, a garbled value and a response without a unity-gain crossing fail. The `model_pole_x2` fault of `signoff run signoff/prims.toml` doubles C03 in a copy of the model and is caught on the pole lines.

## 10 Sizing plan

`make size` (part of `make`) sizes the amplifier from `fdamp/params.tcl` as the reference does. The branch currents are fixed first, and a fixed-point loop on VGS of the input pair sizes M5 and M8, M4 at the gate voltage of M5, M3 at its overdrive and M1 at its own with its drain at VGS of M3, until VGS(M1A) moves by less than 0.1 mV, for at most 50 passes. The M6 group is then sized at 2:1:1 at its own overdrive, M7 and M2 at 2:3:3 for I1/2 at the M3 gate voltage with their drains at that voltage less the degeneration drop VR (below), and RC, CC, RM, CM, the divider and the degeneration group from their unit segments and capacitors. RMA, RMB and the reference's half-value leg RDH are sized as one triple of the RM unit (30:30:15 segments), so that RDH is drawn matched to RMA and RMB. Every device is answered by the device level and every matched group by its primitive's sizing procedure (`tcl/dashpair/plan.tcl`). The plan writes `build/sizes/fdamp.tcl`, one primitive dictionary a matched group in the cell file's form, and `build/netlist/fdamp.spice`, the schematic netlist of every device with the common-mode loop, from kit devices only.

It then runs one operating point and one AC analysis of that netlist at each CI corner and each crossing corner at 1.08 V and 1.2 V, with the variants of CC halved and RC = 0, and the common-mode loop's return ratio by double injection at the M6C drain and at the M6C gate (`tcl/dashpair/corners.tcl`), and the Pelgrom sums of offset and output common mode from the kit's mismatch coefficients (`tcl/dashpair/pelgrom.tcl`). Every budget line of the plan is held at its worst corner, and a line past its limit stops `make size` unless its row is pending (section 1). The generated report `doc/fdamp_sizes.md` gives the sizes, every corner's figures beside the model's, and every budget line with its worst corner. On a72ebb0 every line holds. The closest are the group footprints, 11,997 µm² against 12,000 µm², the phase margin, 61.34° against 60° at ff 85 °C and 1.2 V, the DC gain, 58.98 dB against 57 dB at ff 85 °C and 1.08 V, and the output common-mode margin, 10.25 mV against 12 mV at ss −40 °C and 1.2 V. The 40-sample mismatch run of the closed-loop bench at tt, 1.08 V that `make size` prints gives σ of offset 0.67 mV and of output common mode 2.59 mV against the printed 0.78 mV and 2.64 mV, and `plan-mismatch-1` in `tests/cases/plan.test` holds the printed sums at tt, 1.2 V within 30 % of 40 samples at that supply.

The plan also holds the output common-mode error to a margin line, abs(systematic error) + 3.5σ ≤ 12 mV at every corner and supply. The sizes before 1085b69 read 15.21 mV on that line in the study's run of 1085b69. M7, M2A and M2B stand on source resistors, RX7 matches M7's drain to M2's, M7 and M2 are drawn at L = 2 µm and the M6 group at L = 1 µm and 0.08 V, and the line then reads 10.25 mV at worst (ss −40 °C, 1.2 V) on 1085b69. [fdamp output common-mode margin](doc/fdamp_ocm_margin.md) gives the three changes, the split of the systematic error by cause, and the attempts of `make study-ocm`.

Every matched group is then folded to the block's core width, `core_w` in the parameter file (90 µm, which leaves 5 µm a side for the channels and pins of a 100 µm block). Each group takes the fewest rows whose drawing, ring included, fits that width: 1, 2, 4 or 6 rows for a pair, 1 to 6 for a mirror and 1 to 8 for a capacitor pair, passing over counts the primitive cannot place. Fewest rows is chosen because the twin groups are centred on the axis and stack in bands whose heights add up. `cc_rows` and `m4_rows` can hold CC and M4 to one count instead, and 0 leaves them to the fold. `m4_gap` (0.3 µm, 0 µm to 1 µm) is M4's `drain_gap`, the extra space between the OUTP and OUTN drain tracks of each of its rows, which the layout's phase margin asks for (section 11.3); it adds 1.8 µm to M4's four rows and is counted in the footprint line. A resistor pair, triple or quad is one row, and it must fit as it is. A group that fits no allowed count stops `make size` with its name, its narrowest width and the core width. The rows are written into the sizes file, and `doc/fdamp_sizes.md` lists each group's rows, width, height and footprint. The table below gives the groups that fold on 7fa4dc0, and every other group is one row.

| group | rows | width × height (µm) | one row, width (µm) |
|---|---|---|---|
| `fdamp_m4` (M4A, M4B) | 4 | 64.52 × 28.40 | 202.22 |
| `fdamp_cc` (CCA, CCB) | 2 | 71.02 × 42.45 | 135.02 |

The widest one-row group is the triple `fdamp_rm`, 86.42 µm.

The footprints of every group, each with its dummies and ring, are held to a line of 12,000 µm². A review had raised that line to 13,000 µm² when the sum stood at 12,895 µm² (1085b69), and since a gate is never eased it is back at 12,000 µm². `make study-footprints` sizes and runs the attempts of `fdamp/footprint_attempts.tcl` at every corner and judges every budget line on each, and its tables are copied into section 6 of the sizes report. Its run on 7fa4dc0 gives the sums below. Every other budget line holds on every attempt.

| attempt | footprints (µm²) |
|---|---|
| before: CC of 10 µm units, eight a side in three rows with two spare units | 12,895 |
| CC of the same units in four rows of four, no spare unit | 12,598 |
| M4 in six rows | 13,162 |
| RM, RDH and the divider of 0.5 µm × 40 µm segments | 12,657 |
| CC of 14.2 µm units with RM of 0.5 µm × 40 µm segments | 11,735 |
| chosen: CC of 14.2 µm units, four a side in two rows | 11,973 |

CC is the largest group. Every unit carries the same spacing and every row its own wiring channel whatever the unit's size, so larger units lose a smaller share to them, and three rows of 10 µm units held two spare units. At 14.2 µm four units a side give 1.219 pF against 1.213 pF, in two rows of four with no spare unit, and the phase margin moves from 61.15° to 61.34° at its worst (ff 85 °C, 1.2 V). The longer RM segments save a further 238 µm² but raise RM to 327 kΩ and the output common-mode margin from 10.25 mV to 10.56 mV, so the chosen sizing changes CC alone. Its footprints sum to 11,973 µm², 27 µm² inside the line, so `unbuilt:budget:footprints` is dropped from `signoff/pending`, and a sizing past the line now stops `make size`. Since 18e08db the mirror (M7, M2A, M2B) is drawn without M7's diode, because RX7 parts M7's drain from its gate and the diode would short it in the layout; its group is 1.5 µm narrower, and the footprints sum to 11,960 µm² (`make size` on 18e08db). f2b3246 put the dummies' trunk and strap of each MIM pair between A's and B's (section 6), which made both MIM pairs 0.65 µm lower, and the footprints sum to 11,881 µm² (`make size` on ff38b69). a72ebb0 sets M4's drain tracks 0.3 µm further apart (`m4_gap`), which makes M4 1.8 µm higher, and the footprints sum to 11,997 µm² (`make size` on a72ebb0), 3 µm² inside the line.

## 11 Amplifier layout

`make block` (part of `make`) draws the amplifier whole from its sizes into `build/gds/fdamp.gds`, so a change of size changes the netlist and the layout together. `tcl/dashpair/draw/fdamp.tcl` places the groups and draws the routes, rails and pins, and `scripts/block.tcl` paints them in Magic. Each matched group is one instance of its primitive's cell, drawn by the primitive's own procedure inside its own guard ring, and the top cell `fdamp` holds only those instances, the routing, the rails and the pin labels. `make png` adds its picture, `build/png/fdamp.png`, and the generated [fdamp layout](doc/fdamp_layout.md) gives the band stack, each group's rows and drawn size, and the outline against its budgets.

### 11.1 Floorplan

The groups are stacked in eleven bands about the vertical axis. The PMOS groups sit under the VDD rail at the top, the NMOS groups over the VSS rail at the bottom, and the passive pairs between them. Every group that holds an A and a B device is centred on the axis. (M5, M8) has the first band to itself, and (RDS, RDR) stands to the left of the source resistors in their band. The bands are listed below from the top.

| band | groups | well or ring |
|---|---|---|
| 1 | (M5, M8) | n-well on VDD |
| 2 | (M4A, M4B), four rows | n-well on VDD |
| 3 | (M1A, M1B) | n-well on t1 |
| 4 | (M6C, M6A, M6B) | n-well on t6 |
| 5 | (CMA, CMB) | P+ ring on VSS |
| 6 | (RMA, RMB, RDH) | P+ ring on VSS |
| 7 | (RS7, RS2A, RS2B, RX7) and (RDS, RDR) | P+ rings on VSS |
| 8 | (M7, M2A, M2B) | P+ ring on VSS |
| 9 | (CCA, CCB), two rows | P+ ring on VSS |
| 10 | (RCA, RCB) | P+ ring on VSS |
| 11 | (M3A, M3B) | P+ ring on VSS |

Neighbouring n-wells are kept 2 µm apart, past the kit's 1.8 µm between wells on different nets, and other bands 1 µm. With 0.89 µm from the widest group's ring to each side edge, the outline is 88.20 µm × 216.99 µm, 19,139 µm², and the footprints of the groups, 11,997 µm², fill 62.7 % of it (the layout report of a72ebb0).

### 11.2 Routing, supplies and pins

Signal nets run on vertical Metal3 lanes. A tap carries a group's Metal2 track along its own height to the lane and lands on it through a Via2, and a MIM pair's Metal3 strap is led out on a Metal2 stub. Over transistor and resistor groups the lanes pass above the groups' Metal2; beside the MIM pairs they run in the channels at the sides, so no route crosses a MIM plate. The drawing checks every tap's Metal2 against the Metal2 of its group and against the block's own wires of other nets, and every lane against the Metal3 and MIM plates of every group, and stops on a wire closer than 210 nm to a shape it may not touch. The taps of the two MIM pairs take heights of their own, so that the stubs of a top plate and a bottom plate never share a height. Each output lane is widened to 2 µm, outwards from its inner edge, from M3's tap to M4's, because it carries the second stage's current past the RM tap that senses the common mode; [fdamp layout costs](doc/fdamp_layout_costs.md) gives the drop it removes.

The A nets take the lanes left of the axis and the B nets those to its right. Each A lane is the mirror image of its B lane over the same heights: n1a and n1b, OUTP and OUTN, ca and cb, s2a and s2b, and INP and INN. The taps themselves are not all mirror images, because a pair puts its A and B tracks one track pitch apart in height and a resistor group brings its ends out at its own sides. The shared nets cms, t1 and t6 run in lanes on both sides. d7 runs as one route, from the M6C drain past RX7's end to the mirror's gate port, beside the sense capacitors.

The supplies are drawn as follows. VDD and VSS run as rails on Metal1 and Metal4 along the top and bottom edges, joined by a stair of Via1, Via2 and Via3 at each end. The source buses of (M5, M8), (M4A, M4B) and (M3A, M3B) reach their rails on Metal4 straps through Via2 and Via3. The guard rings of neighbouring bands are joined by Metal1 bars down to the rails. t1 and t6 tie the source buses of the input pair and of the M6 group to their own n-rings. The ends of RS7, RS2A, RS2B, RDS and RDR on VSS reach the rings of their own groups. The resistance of the supply wiring, which section 6.4 of the plan holds under 1 Ω, is not computed yet.

The pins are labelled on metal just inside the block's edge, as the table below gives, so that identical blocks abut side by side and share their rails and bias lines. Magic's resistance extraction leaves a label that lies on the edge itself off its net (the first extraction of the block split OUTP and OUTN from their devices that way), so each label sits 0.1 µm inside. INP and INN drop to Metal2 under the bias lines.

| pin | place | layer |
|---|---|---|
| INP, INN | top edge, 5 µm either side of the axis | Metal3 |
| OUTP, OUTN | bottom edge, in the outermost lanes | Metal3 |
| VDD | top rail, at both side edges | Metal4 |
| VSS | bottom rail, at both side edges | Metal4 |
| VOCM, VBP | lines across the whole width under the VDD rail, at both side edges | Metal3 |

VOCM is not a gate input. It is the top of the reference divider, RDH and RDR in series to VSS (154.4 kΩ and 123.6 kΩ, 278 kΩ in all), which draws 2.16 µA at 0.6 V at tt (the budget line divider_leg), from `make size` on a72ebb0 in sections 1 and 3 of the sizes report. The common-mode loop holds the output common mode to the voltage at the pin, not to the source behind it. The drop across the source of a VOCM line, 2.16 µA for each block on it times the source's resistance, therefore adds to the output common-mode error. A source of 10 kΩ, or ten blocks sharing one of 1 kΩ, drops about 21 mV by hand (2.16 µA × 10 kΩ, not simulated), past the ±15 mV of ocm_error, so a VOCM line must be driven from a source whose drop fits the error budget of the blocks on it. Every bench drives VOCM from an ideal source, so the pin current shows in none of the project's figures, and the supply_current row, which reads the current from VDD, does not include it.

### 11.3 Sign-off of the layout

`signoff/fdamp.toml` names the layout beside the schematic netlist the plan writes. DRC is clean on the kit's deck, whose density rules signoff leaves to finished tiles, LVS matches 145 devices and the 8 ports with their bulk nets and sizes, and the extraction adds 1,393 fF and 3,691 resistors of wiring (the sign-off of `.ci/run` on a fresh clone of a72ebb0). `make check-antenna` runs the kit's antenna deck on the block and every primitive and finds no violation. Two goals hold the outline, 19,139 µm² against 20,000 µm² and 88.2 µm of width against 100 µm; the width is printed by a stretch row of the project's own, `block_width`, because the run measures a cell's width only for a row that names it.

The table below gives the binding figures of the ac and dc benches at every corner and supply, schematic before the slash and extracted after it, with the extracted figure's difference from the schematic's in brackets, and the plan's budget lines for the layout (section 6.4 of the plan). The schematic figures are from `signoff sim signoff/fdamp.toml BENCH --schematic` on f2b3246, whose schematic netlist a72ebb0 leaves as it is, and the extracted ones from the sign-off of `.ci/run` on a fresh clone of a72ebb0 under `taskset -c 0,1`. The offset is the extracted block's systematic offset, from `signoff sim signoff/fdamp.toml offset --samples 0` on a72ebb0, which runs each corner at 1.2 V; the schematic's is under 2 nV at every corner. The margin line is abs(extracted OCM error) + 3.5σ, with the plan's Pelgrom σ of the output common mode at that corner and supply (section 2 of the sizes report).

| corner | gain (dB) | UGF (MHz) | PM (°) | OCM error (mV) | offset (mV) | margin line (mV) | IDD (µA) |
|---|---|---|---|---|---|---|---|
| tt, 1.08 V | 61.21 / 61.21 | 27.30 / 26.62 (−2.5 %) | 70.05 / 67.34 (−2.71) | −0.23 / −1.15 (−0.92) |  | 10.39 | 250.1 / 249.0 |
| tt, 1.2 V | 61.90 / 61.91 | 27.56 / 26.89 (−2.5 %) | 69.92 / 67.14 (−2.77) | −0.47 / −1.41 (−0.94) | 0.0071 | 10.79 | 250.9 / 249.8 |
| ss_hot, 1.08 V | 59.87 / 59.86 | 21.08 / 20.52 (−2.7 %) | 72.43 / 70.11 (−2.32) | −0.12 / −1.03 (−0.91) |  | 10.48 | 249.7 / 248.8 |
| ss_hot, 1.2 V | 60.59 / 60.58 | 21.28 / 20.72 (−2.6 %) | 72.29 / 69.94 (−2.35) | −0.32 / −1.24 (−0.92) | 0.0072 | 10.83 | 250.5 / 249.5 |
| ff_cold, 1.08 V | 62.61 / 62.62 | 37.93 / 37.14 (−2.1 %) | 66.31 / 62.74 (−3.57) | −0.44 / −1.37 (−0.93) |  | 10.33 | 250.7 / 249.5 |
| ff_cold, 1.2 V | 63.30 / 63.31 | 38.34 / 37.55 (−2.0 %) | 66.15 / 62.48 (−3.67) | −0.69 / −1.64 (−0.95) | 0.0068 | 10.74 | 251.7 / 250.4 |
| sf, 1.08 V | 60.61 / 60.60 | 27.30 / 26.61 (−2.5 %) | 69.93 / 67.23 (−2.70) | −0.57 / −1.50 (−0.93) |  | 10.74 | 250.5 / 249.4 |
| sf, 1.2 V | 61.36 / 61.36 | 27.57 / 26.87 (−2.5 %) | 69.80 / 67.04 (−2.76) | −0.73 / −1.67 (−0.94) | 0.0071 | 11.01 | 251.3 / 250.2 |
| fs, 1.08 V | 61.61 / 61.62 | 27.29 / 26.62 (−2.4 %) | 70.19 / 67.47 (−2.71) | −0.02 / −0.94 (−0.91) |  | 10.21 | 249.7 / 248.6 |
| fs, 1.2 V | 62.27 / 62.28 | 27.56 / 26.90 (−2.4 %) | 70.06 / 67.28 (−2.78) | −0.30 / −1.24 (−0.93) | 0.0071 | 10.65 | 250.6 / 249.5 |

The budgets of section 6.4 against these figures:

| budget | limit | extracted block | state |
|---|---|---|---|
| gain, extracted against schematic, at tt, 1.2 V | within 1 dB | +0.003 dB (0.011 dB at most over every corner) | holds |
| unity-gain frequency, at tt, 1.2 V | within 10 % | −2.5 % (−2.0 % to −2.7 % over every corner) | holds |
| phase margin, at tt, 1.2 V | within 3° | −2.77° (−2.32° to −3.67° over every corner) | holds |
| systematic offset | ≤ 0.5 mV | 0.0072 mV at worst (ss_hot) | holds |
| output common-mode error, against the schematic's | within 1 mV at every corner and supply | −0.91 mV to −0.95 mV | holds |
| margin line, abs(systematic) + 3.5σ | ≤ 12 mV | 11.01 mV at worst (sf, 1.2 V); 11.13 mV at the crossings (ss_cold, 1.2 V) | holds |

Every budget line holds. The phase margin took four attempts: [fdamp layout costs](doc/fdamp_layout_costs.md) gives where the layout spends it (the wiring capacitance across the differential nodes, n1a to n1b and OUTP to OUTN, and to VSS, not the wiring resistance) and each attempt with its figure. The MIM pairs' trunks and straps reordered left 3.37° under the schematic, the output lanes widened for the common-mode line 3.44°, and M4's drain tracks set apart alone 3.11°. The fourth, on a72ebb0, orders M4's four rows A, A, B, B, so that each drain face holds two borders of OUTP beside OUTN instead of three, and sets the two remaining borders of each face 0.3 µm further apart (`m4_gap`); the coupling between the outputs falls from 69.7 fF to 32.7 fF, and the margin at tt, 1.2 V reads 67.14°, 2.77° under the schematic's. At ff −40 °C it lies 3.67° under the schematic's, and the phase_margin row holds there at 62.48° at worst against its limit of 55°. The line is held at tt, 1.2 V only, so the other corners are given for the record. The drain gap costs 1.8 µm of M4's height and brings the footprints to 11,997 µm², 3 µm² inside their line.

The σ in the margin line is the plan's. The extracted block's own mismatch runs read a little less: the 200-sample yield runs of `make yield` on a72ebb0 gave σ of the output common-mode error of 2.54 mV at 1.08 V and 2.56 mV at 1.2 V, against the plan's 2.64 mV and 2.68 mV at tt, so the line as printed is the larger of the two.

The differences in the table are differences of two sign-off figures, one of the schematic and one of the extracted netlist, each simulated by signoff. At one point, tt and 1.2 V, the extracted figures were taken again from a second simulation: the wiring study of a72ebb0 runs the benches on the pex netlist in ngspice through the project's own runner (`dashpair::corners::execute`), and reads 61.907 dB, 26.887 MHz, 67.143° and −1.4073 mV there. Against the schematic's figures those give +0.003 dB, −2.5 %, −2.77° and −0.94 mV, the differences in the table.

### 11.4 Wiring study of the block

`make study-wiring` (outside CI) runs the offset, dc and ac benches at tt, 27 °C and 1.2 V on the extracted netlist of the sign-off's pex check and on copies in which the wiring of one net group is joined into one node, and writes the generated [fdamp wiring study](doc/fdamp_wiring_study.md) (`scripts/fdamp_wiring_study.tcl`, `tcl/dashpair/wiring.tcl`). The study of the reference cells sets the wiring to 1 mΩ; on the block that value left the ac bench's operating point of the n1a and n1b copy unsolved, so each group's wiring resistors are taken out and their pieces joined, which sets that wiring to exactly zero. The study's run on a72ebb0 gives the table below, each figure's shift from the as-extracted line after it.

| copy | offset (mV) | shift | OCM error (mV) | shift | gain (dB) | shift | UGF (MHz) | shift | PM (°) | shift |
|---|---|---|---|---|---|---|---|---|---|---|
| as extracted | 0.0071 | | −1.407 | | 61.907 | | 26.887 | | 67.143 | |
| VSS | −0.0003 | −0.0074 | −1.147 | +0.261 | 61.900 | −0.007 | 26.890 | +0.003 | 67.149 | +0.006 |
| VDD | 0.0071 | +0.0000 | −1.407 | +0.000 | 61.909 | +0.002 | 26.997 | +0.110 | 67.160 | +0.017 |
| t1 | 0.0068 | −0.0003 | −1.410 | −0.003 | 61.907 | +0.000 | 26.888 | +0.001 | 67.142 | −0.001 |
| t6 | 0.0071 | +0.0000 | −1.399 | +0.008 | 61.907 | −0.000 | 26.887 | +0.000 | 67.143 | +0.000 |
| n1a and n1b | 0.0071 | +0.0000 | −1.400 | +0.008 | 61.916 | +0.009 | 26.753 | −0.134 | 67.069 | −0.074 |
| OUTP and OUTN | 0.0071 | −0.0000 | −1.029 | +0.378 | 61.929 | +0.022 | 26.792 | −0.095 | 67.059 | −0.083 |
| d7 | 0.0071 | −0.0000 | −1.413 | −0.006 | 61.907 | +0.000 | 26.887 | +0.000 | 67.143 | +0.000 |
| cms | 0.0071 | +0.0000 | −1.285 | +0.123 | 61.907 | +0.000 | 26.889 | +0.002 | 67.139 | −0.003 |
| every net | 0.0000 | −0.0071 | −0.461 | +0.947 | 61.892 | −0.014 | 26.177 | −0.710 | 66.289 | −0.853 |

The nets behind each shift are these:

- **Offset.** No group moves it by more than 0.1 mV, the layout budget's line for redrawing a net; the largest shift, −0.0074 mV, is VSS's, and the whole systematic offset of the extracted block is 0.0071 mV. No net was redrawn, so there is no before and after.
- **Output common-mode error.** The outputs' own wiring sets most of it (+0.378 mV), then VSS (+0.261 mV) and cms (+0.123 mV); with every net joined it moves by +0.947 mV to the schematic's −0.46 mV. Before the output lanes were widened, the outputs' wiring alone moved it by +2.77 mV (a run of the study on 13d10af before it was committed; [fdamp layout costs](doc/fdamp_layout_costs.md), section 3, gives the widening).
- **Gain.** No group moves it by more than 0.03 dB.
- **Unity-gain frequency and phase margin.** The wiring resistance costs neither: joining every net lowers both (by 0.71 MHz and 0.85°), and the largest single shifts are those of n1a and n1b (−0.134 MHz, −0.074°) and of the outputs (−0.083°). What the layout costs in phase margin is its wiring capacitance, which the study leaves in place; [fdamp layout costs](doc/fdamp_layout_costs.md), section 2, lays it to n1a and n1b, the outputs and the compensation nodes.

The study checks its as-extracted line against a second simulation, `signoff sim signoff/fdamp.toml offset dc ac --corner tt --at vdd=1.2 --samples 0`, which extracts the layout again: each figure agreed within 1e-4 relative in the run of a72ebb0, where the study stops on 1e-3 (`fdamp-wiring-signoff-1` in `tests/cases/fdamp_wiring.test` runs the same comparison in CI). The copies themselves are tested in the same file: a group takes out exactly its resistors and joins its pieces, `t1` leaves the pieces of a net `t10` alone, a group with no resistor or a resistor that joins two nets stops the study, and a missing or garbled figure fails.

## 12 Amplifier testbenches and sign-off

The amplifier's symbol `xschem/fdamp.sym` carries the eight pins VDD, VSS, INP, INN, OUTP, OUTN, VOCM and VBP. Four testbenches, netlisted by `make benches`, each draw the VBP diode from an sg13_lv_pmos of the size the plan prints, fed by 10 µA, put 2 pF from each output to VSS, hold the input common mode at 0.3 V and VOCM at VDD/2, and print each figure once. They are listed below.

| bench | figures | measurement |
|---|---|---|
| `tb_ac.sch` | `gain_db`, `ugf_mhz`, `pm_deg` | AC from 1 Hz to 10 GHz; gain at 10 Hz, the first fall through 0 dB in log f, and 180° plus the phase unwrapped from DC; a response that never falls through 0 dB, or starts below it, stops the run |
| `tb_dc.sch` | `vocm_err_mv`, `idd_ua` | one operating point with the differential output fed back to the input at unity gain, as in the offset bench, so that a mismatch sample is read at balance; output common mode less VOCM, and every current from VDD, the VBP leg included |
| `tb_offset.sch` | `vos_mv` | the differential output fed back to the input in closed loop, so one operating point gives the input offset |
| `tb_cmloop.sch` | `pm_deg` | AC from VOCM to the sense node cms; the gain where its phase reaches −90° gives ζ of a second-order loop, and the margin follows from ζ |

The measurements are tested in `tests/cases/fdamp_*_bench.test` on linear networks with answers from the formula (within 1 % and 0.5° for the unity-gain frequency and margin, within 2° for the common-mode relation), on planted offsets of both signs, and on a response that never crosses 0 dB, which must fail. The common-mode bench reads the sense node because the sense capacitors add a zero to the output common mode; on the sized netlist of 5f55da9 it read 8° to 10° above the return ratio broken at the M6C gate, and the comparison of finding R12 at tt, 1.2 V lay within 10°.

Open loop, a mismatch sample's offset times the gain drives the outputs apart, and the output common mode read there is not the one the amplifier holds in its column, where it works at balance. The dc bench therefore closes the differential loop. `fdamp-dc-bench-9` in `tests/cases/fdamp_dc_bench.test` reads sample 7 at 1.08 V at balance, then opens the loop with the input trimmed by the offset the balanced run settled at: the two OCM errors agree within 0.1 mV (−1.268 mV both on 1085b69), where the untrimmed open loop reads −1.664 mV. `fdamp-dc-bench-10` plants ±5 mV in series with INP and reads the same OCM error as without it, within 0.1 mV, where the same 5 mV open loop moves it by more than 1 mV. The supply current and the tt figure come from the same balanced operating point.

`signoff run signoff/fdamp.toml` (part of `make test`) runs DRC, LVS and the extraction of the layout (section 11.3), then holds every binding row to the extracted netlist at the five corners, both supplies, and 40 mismatch samples where the row asks for them. Its run in `.ci/run` on a fresh clone of a72ebb0 meets every row, with the worst figures of section 2, and none of the amplifier's rows is pending.

Before the margin work, on 5f55da9, the schematic sign-off read −3.75 mV of ocm_error, −10.18 mV of ocm_error_mismatch on the open-loop bench, −1.93 mV of input offset and 73.18° of common-mode margin; the offset grows with M2's smaller area at L = 2 µm, and the margin's fall follows the faster common-mode loop.

The faults of the block are patches in `tests/faults/`, which signoff applies to a copy of the project. Those on the sizes rebuild the netlist with `make fdamp-netlist`, which writes it without the plan's budget, and the layout from those sizes with `make fdamp-layout`; those on the drawing rebuild the layout alone. They are listed below with the check each must fail.

| fault | planted by | must fail |
|---|---|---|
| `cc_halved` | the plan sizes CCA and CCB for half their capacitance, in the netlist and the layout | phase_margin |
| `rc_shorted` | RCA and RCB left out of the netlist, and the capacitors' bottom plates wired to the outputs in the layout | phase_margin |
| `input_double_width` | M1A drawn with a second row of A units and netlisted with twice its fingers | input_offset |
| `mirror_net_open` | the one route of d7 stopped over the sense resistors, between the M6C drain and the mirror's gate port | LVS |
| `pair_spacing_cut` | the gate-to-gate spacing across a contacted strip 10 nm under the kit's 0.38 µm in every MOS group | DRC |
| `guard_ring_deleted` | the ring tie of the M3 pair's own cell left out | `make check-structure` |

A fault check of 18e08db (`signoff run signoff/fdamp.toml --only faults`, stopped before it had finished) read 38.95° of phase margin at worst under `rc_shorted` (ff −40 °C, 1.2 V). Its `cc_halved` copy draws the halved CC in one row, whose straps are under 1 µm long, and the taps of 18e08db missed them, so that copy failed LVS and its operating point did not converge. A tap now falls back to the middle of a strap too short for the height asked (`block-draw-2` in `tests/cases/block_draw.test`). The `cc_halved` copy then matches 141 devices in LVS and reads 34.85° of phase margin at tt, 1.2 V, on its extracted netlist (`signoff sim signoff/fdamp.toml ac --corner tt`, on 18e08db with that change).

In the fault check of `.ci/run` on a fresh clone of a72ebb0, every fault was caught by the check it names: `cc_halved` read 32.21° of phase margin at worst (ff −40 °C, 1.2 V), `rc_shorted` 41.31°, `input_double_width` 30.62 mV of offset (tt, 1.2 V, mean and 3σ of 40 samples), `mirror_net_open` split d7 in LVS into the net of RX7's end and the mirror's gates and the net of M6C's drain, `pair_spacing_cut` failed DRC on the kit's rule Cnt.f, and `make check-structure` printed `fdamp_m3: guard ring` for `guard_ring_deleted`. The faults took 176 s of the run. In the fault check of `.ci/run` on a fresh clone of 4dd59d6, every fault was caught by the check it names as well: `cc_halved` read 30.13° of phase margin at worst (ff −40 °C, 1.2 V), `rc_shorted` 38.95°, `input_double_width` 30.83 mV of offset (tt, 1.2 V, mean and 3σ of 40 samples), `mirror_net_open` split d7 in LVS, `pair_spacing_cut` failed DRC on the kit's rule Cnt.f, and `make check-structure` printed `fdamp_m3: guard ring` for `guard_ring_deleted`.

The faulty copy of `input_double_width`, built on its own from 18e08db with the patch applied (`make fdamp-netlist`, `make fdamp-layout`), passes DRC and LVS, with 145 devices and the 8 ports matching, and `signoff sim signoff/fdamp.toml offset --corner tt --samples 0` reads 28.83 mV of offset on its extracted netlist at 1.2 V, so only the offset row can catch it.

## 13 Stretch benches

Six more benches measure the stretch rows of the specification, which are printed and gate nothing. Each one draws the same VBP diode, loads and references as the benches of section 12, and their worst figures on the sized schematic are those of section 2. They are listed below.

| bench | row | figure | measurement |
|---|---|---|---|
| `tb_swing.sch` | output_swing | `vout_pp` | the loop closed at unity through ideal sources and swept by a differential reference past both rails; the range of OUTP − OUTN about balance over which the incremental gain stays within 6 dB of its value at balance |
| `tb_noise.sch` | input_noise | `vn_uvrms` | `.noise` of OUTP − OUTN from one differential source in series with the inputs of the unity-gain loop, integrated from 1 kHz to 10 MHz |
| `tb_cmrr.sch` | cmrr | `cmrr_db` | gain of OUTP − OUTN at 1 mHz from the differential source and from VICM, in two AC runs with the loop closed at unity, whose ratio is the open-loop ratio |
| `tb_psrr.sch` | psrr | `psrr_db` | as for CMRR, from VDD |
| `tb_cds.sch` | cds_settling | `settle_ns` | Cs of 2 pF and Cf of 0.5 pF a side, the inputs reset to VICM by switches, then a step from −0.5 V to +0.5 V differential at the output; time from the input edge to the last exit from a 1 mV band about the final value |
| `scripts/yield.tcl` | parametric_yield | `pass` | every binding row on one mismatch sample, from the ac, dc and offset decks |

The CMRR and PSRR benches print 200 dB when the unwanted gain lies below 10⁻¹⁰ of the wanted one, as it does for the matched schematic without mismatch. Every closed-loop bench refuses a loop gain of 1 or more from the source, because a block with swapped inputs or outputs still finds a balanced DC point under positive feedback. The CDS step is placed about balance because the swing row asks for ±0.6 V only. A step from balance to +1 V drives the output past its 6 dB range, and at tt, 1.08 V it settles in 523 ns (a run of the bench with its two input sources changed, outside CI, recorded in a46f42a).

The yield bench is a command that signoff runs once for each sample, from the ac, dc and offset decks on the sample's own header. Section 4 of [fdamp crossing corners and parametric yield](doc/fdamp_crossings.md) describes it and the 200-sample run of `make yield`.

The measurements are tested in `tests/cases/fdamp_{swing,noise,cmrr,psrr,cds}_bench.test` on behavioural stand-ins with closed-form answers, each given in a comment beside its test: a tanh saturation and unequal saturation levels in both orders for the swing, 4kTR of a series resistor for the noise, known common-mode and supply gains of both signs for CMRR and PSRR, and single-pole amplifiers in the CDS network. Each file also holds cases that must fail, such as a gain that never falls, an inverted loop, a step of the wrong size and a missing DUT. The CMRR test also compares the bench with an open-loop AC computation on a copy of the netlist with M2A 1 % wide, and both read 88.30 dB in the run recorded in a46f42a.

## 14 Runs outside CI and CI stage times

The targets below run outside CI.

| target | what it runs |
|---|---|
| `make png` | a picture of each reference cell (`pair_ref`, `pair_rows4`, `mirror2_ref`, `mirror3_ref`, `rpair_ref`, `rtriple_ref`, `cpair_ref`) and of the amplifier (`fdamp`) into `build/png` with `klayout -zz` |
| `make study-wiring` | the [Wiring study of the reference cells](doc/wiring_study.md) and the generated [fdamp wiring study](doc/fdamp_wiring_study.md) |
| `make area-table` | [Area of the passive pairs and triples](doc/area_table.md), from the sign-off run |
| `make study-ocm` | the attempts at the output common-mode margin line, into `doc/fdamp_ocm_attempts.md`, which `make size` copies into section 5 of the sizes report |
| `make study-footprints` | the attempts at the group footprint line, into `doc/fdamp_footprint_attempts.md`, which `make size` copies into section 6 of the sizes report |
| `make yield` | the 200-sample yields of the extracted amplifier at tt, at 1.08 V and at 1.2 V, into [fdamp parametric yield](doc/fdamp_yield.md) |
| `make crossings` | every block's benches at the four crossing corners of `signoff/crossings/`, every block extracted |

`.ci/run` is the CI script. It checks the tools, runs both commands with `-j2`, so that a race between targets cannot pass unseen, prints `signoff/pending` and the time of each stage, and fails when a test or the sign-off fails.

The stage times below are from `.ci/run` on fresh clones of f2b3246 and of a72ebb0, each with an empty HOME and under `taskset -c 0,1`, while other runs (the yield, crossing and wiring runs of this section) used the other six cores. CI is held within 60 minutes on two cores, and the amplifier's sign-off within the plan's 28 minutes. On a72ebb0 the whole run took 30 minutes and ended green, and the amplifier's sign-off 1,461 s (24.4 minutes): DRC 18 s, LVS 8 s, extraction 12 s, the benches 1,284 s and the six faults 176 s. On f2b3246 it took 1,306 s; that run's Tcl tests failed on two figures of the footprint line that f2b3246 had changed, mended in aee68de, and both its sign-offs ended in `SIGNOFF PASS`. Both commands run with `-j2`, so the Tcl tests run beside the two sign-off runs and the parts of the test stage add up to more than the stage.

| stage | 18e08db | f2b3246 | a72ebb0 |
|---|---|---|---|
| install | 0 s | 0 s | 0 s |
| build, with the device tables, `make size` and `make block` | 40 s | 31 s | 42 s |
| `make size` within the build | 28 s | 21 s | 24 s |
| test | stopped at 2,266 s | 1,518 s | 1,725 s |
| Tcl tests within it | 523 s | 391 s | 493 s |
| `make check-structure` | 2 s | 3 s | 3 s |
| `make check-model` | 1 s | 1 s | 2 s |
| `make check-antenna` | 79 s | 65 s | 87 s |
| `signoff run signoff/prims.toml` | 190 s | 143 s | 172 s |
| `signoff run signoff/fdamp.toml` | stopped at 1,994 s | 1,306 s | 1,461 s |

The benches of the amplifier's sign-off took the times below on the two cores, each with two runs at a time, from the time stamps of their run folders (first file written to last). On 18e08db the two-core run was stopped in the swing bench; the times it did not reach are from the clone that ran on six cores beside it, where every CDS transient ran into signoff's limit of 30 minutes a run.

| bench | runs | 18e08db | f2b3246 | a72ebb0 |
|---|---|---|---|---|
| ac | 10 | 6.5 min | 47 s | 45 s |
| dc | 90 | 10.3 min | 86 s | 71 s |
| offset | 80 | 10.8 min | 58 s | 57 s |
| swing | 10 | 4 runs in 5.1 min, stopped | 172 s | 230 s |
| noise | 10 | not reached | 26 s | 32 s |
| cmrr | 80 | not reached | 50 s | 74 s |
| psrr | 80 | not reached | 47 s | 65 s |
| cds | 10 | every run past 30 min on six cores | 373 s | 342 s |
| cmloop | 10 | not reached | 55 s | 64 s |
| yield | 80 | not reached | 265 s | 313 s |

On 18e08db the extracted netlist's 3,679 wiring resistors made one operating point take 15 s to 40 s and one ac run about 70 s, against about 1 s on the schematic. f203a9f changed the benches, not what they measure:

- Every amplifier bench starts its operating point from `.nodeset` guesses of the bench nodes and of the block's inner nodes (the outputs at VDD/2, and n1a, n1b, t1, t6, d7, cms and the others at fixed values near their operating point at tt), with `pivtol=1e-18`, which lets the direct solve take the small pivots of the extracted resistor bodies instead of falling back to gmin and source stepping. A guess only starts the Newton iteration, and the comparisons below read the same figures with it.
- CMRR and PSRR take their two gains at 1 mHz from two AC runs of the same deck, with the wanted and then the unwanted source's AC magnitude set by `alter`, in place of `tf`, which crashed ngspice under `.nodeset`.
- The CDS step comes at 1.5 µs in a 3 µs window at 2 ns steps, in place of a 6.2 µs window at 0.5 ns: the bench must see the reset settle before the step and a settling of about 300 ns after it, and it checks the drift before the step and over the last 0.4 µs.
- AC runs at 25 points a decade in place of 50, and the common-mode loop bench drops an operating point that it did not read.

The figures before and after were compared in runs of 13d10af against f203a9f (before the layout of f2b3246): the schematic's ac, dc and offset figures at every corner and supply agreed to the last printed digit but one (70.057° against 70.056° of phase margin at tt, 1.08 V, for one), CMRR and PSRR on four mismatch samples within 0.002 dB, the CDS settling time on the schematic within 0.18 ns (243.32 ns against 243.39 ns, for one), and the extracted ac bench at tt, 1.2 V read 27.327 MHz and 63.075° at 50 points a decade against 27.326 MHz and 63.07° at 25. No bench, corner, supply or sample was dropped.

The KLU solver (`.options klu`) was tried on 18e08db and not taken: under KLU the operating point of the cmloop deck at ff −40 °C and 1.2 V ran for minutes without finishing, ngspice has no noise analysis under KLU, and the swing sweep at ff −40 °C and 1.08 V did not converge with it. On all eight cores, `.ci/run` on a fresh clone of 4dd59d6 had taken 119 minutes in all, with two of its ten CDS runs past the 30-minute limit.

## 15 Repository

The folders follow the flow.

| folder | contents |
|---|---|
| `tcl/dashpair/` | the Tcl package: netlist writer, cell list, pending-list reader, report helpers, ngspice runner, table reader, device level, primitive sizing, transfer-function model, AC fit, sizing plan, sizing studies, the yield sample and the layout report's band stack |
| `tcl/dashpair/draw/` | drawing procedures, one file a primitive, the rows, straps and common-centroid placement they share (`array.tcl`), the amplifier's floorplan and routing (`fdamp.tcl`), and the Magic painter |
| `cells/` | the parameter dictionaries of the signed-off cells |
| `fdamp/` | the amplifier's parameter file and the attempts of the output common-mode and footprint studies |
| `scripts/` | the Magic scripts of the primitives and the block, and the netlist, picture, EXTBlock, layout report, model-check, wiring-study, area-table, output common-mode and footprint study, yield and yield report scripts that `make` and signoff call |
| `sweeps/` | the operating-point sweep deck and its runner for `make lut` |
| `xschem/` | symbols and testbenches |
| `checks/` | the project's own structure check, and the antenna check that runs the kit's deck |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | the design review findings, the model's settled terms, the studies of the wiring, the output common-mode margin and the crossing corners, and the generated sizes report, layout report, output common-mode and footprint attempts, yield report and area table |
| `tests/` | `all.tcl`, cases in `cases/`, planted faults in `faults/` |
