# fdamp crossing corners and parametric yield

CI signs off every block at the five corners of the locked specification, in which ss devices at 85 °C meet resistors and capacitors at wcs and ff devices at −40 °C meet them at bcs. Two runs outside CI look past them. `make crossings` runs each block's benches at four corners that swap the temperature or the passives of those two, and `make yield` runs the amplifier's yield bench on 200 mismatch samples at each supply. Since f2b3246 both run the amplifier's extracted layout, as the sign-off does; the runs before it, whose figures are kept below for comparison, ran its sized schematic. Every figure below names the commit of the run that made it.

## 1 Crossing corners

The four crossing corners of `signoff/crossings/` are given in the table below. Each runs at 1.08 V and 1.2 V, and the sizing plan runs the same corners in `make size`.

| corner | devices | temperature | resistors and capacitors |
|---|---|---|---|
| ss_cold | ss | −40 °C | wcs |
| ff_hot | ff | 85 °C | bcs |
| ss_hot_bcs | ss | 85 °C | bcs |
| ff_cold_wcs | ff | −40 °C | wcs |

`make crossings` runs each block's benches once at these corners, every block on its extracted layout. The mismatch benches (cmrr, psrr and yield) are not run there, so the mismatch rows stay at tt. `mirror3_deg`, `rquad_ref` and `rquad_min` have no bench, so the crossings do not run them.

## 2 Amplifier at the crossings

The run of `make crossings` on a clone of a72ebb0, under `taskset -c 6,7` and beside other runs, met every row it measures on the extracted amplifier, and took about 10 minutes with the build. The table below gives the worst crossing figure of each amplifier row from that run, beside the worst of the sized schematic at the same corners from the run of 7fa4dc0, whose sizes are those of a72ebb0 (a72ebb0 changed M4's drawing, not its netlist).

| row | extracted, a72ebb0 | schematic, 7fa4dc0 | limit |
|---|---|---|---|
| dc_gain | 58.97 dB (ff_hot, 1.08 V) | 58.98 dB (ff_hot, 1.08 V) | ≥ 55 dB |
| unity_gain_freq | 22.45 MHz (ss_hot_bcs, 1.08 V) | 23.63 MHz (ss_hot_bcs, 1.08 V) | ≥ 15 MHz |
| phase_margin | 59.31° (ff_hot, 1.2 V) | 61.34° (ff_hot, 1.2 V) | ≥ 55° |
| ocm_error | −2.03 mV (ss_cold, 1.2 V) | −1.16 mV (ss_cold, 1.2 V) | ±15 mV |
| supply_current | 250.9 µA (ff_hot, 1.2 V) | 251.9 µA (ff_hot, 1.2 V) | ≤ 300 µA |
| cm_phase_margin, stretch | 65.95° (ff_hot, 1.2 V) | 68.14° (ff_hot, 1.2 V) | ≥ 55° |
| output_swing, stretch | 1.293 V (ss_hot_bcs, 1.08 V) | 1.303 V (ss_hot_bcs, 1.08 V) | ≥ 1.2 V |
| input_noise, stretch | 72.66 µV (ss_hot_bcs, 1.08 V) | 72.25 µV (ss_hot_bcs, 1.08 V) | ≤ 100 µV |
| cds_settling, stretch | 256.4 ns (ss_hot_bcs, 1.08 V) | 245.3 ns (ss_hot_bcs, 1.08 V) | ≤ 500 ns |

The extracted figures at every crossing corner and supply of the same run are given below. The offset bench, which runs without mismatch there, read 0.0061 mV to 0.0079 mV.

| corner | gain (dB) | UGF (MHz) | PM (°) | OCM error (mV) | IDD (µA) | CM PM (°) | swing (V) | noise (µV) | CDS (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold, 1.08 V | 63.37 | 36.12 | 72.79 | −1.73 | 247.7 | 67.67 | 1.513 | 48.42 | 248.9 |
| ss_cold, 1.2 V | 64.08 | 36.73 | 72.33 | −2.03 | 248.8 | 67.35 | 1.740 | 48.21 | 246.1 |
| ff_hot, 1.08 V | 58.97 | 23.02 | 59.50 | −0.42 | 250.2 | 66.35 | 1.305 | 71.55 | 252.7 |
| ff_hot, 1.2 V | 59.67 | 23.19 | 59.31 | −0.65 | 250.9 | 65.95 | 1.530 | 71.38 | 250.0 |
| ss_hot_bcs, 1.08 V | 59.33 | 22.45 | 59.56 | −0.50 | 248.8 | 66.94 | 1.293 | 72.66 | 256.4 |
| ss_hot_bcs, 1.2 V | 60.04 | 22.64 | 59.33 | −0.78 | 249.5 | 66.56 | 1.518 | 72.44 | 253.2 |
| ff_cold_wcs, 1.08 V | 63.18 | 37.72 | 71.83 | −1.80 | 249.5 | 67.33 | 1.519 | 47.68 | 246.5 |
| ff_cold_wcs, 1.2 V | 63.89 | 38.30 | 71.42 | −2.01 | 250.4 | 67.03 | 1.746 | 47.52 | 244.1 |

The layout costs the least phase margin at the crossings, 59.31° at ff 85 °C with bcs passives and 1.2 V, 4.3° above the row's limit; the plan's budget line for the phase margin falls at the same corner on the schematic, with 61.34°. The run of f2b3246, before M4's drain tracks were set apart, read 58.70° there. The output common-mode error moves down by 0.87 mV to 0.99 mV from the plan's figures at the same corners (section 2 of the sizes report), the most at ff_hot, 1.2 V, where the schematic reads +0.34 mV. With the plan's σ of the output common mode at each corner, the margin line, abs(OCM error) + 3.5σ, reads 11.13 mV at worst on the extracted block (ss_cold, 1.2 V: 2.03 mV + 3.5 × 2.60 mV), against 12 mV.

## 3 Primitives at the crossings

The primitives' rows hold at the crossings as well. The table below gives each row of the run of a72ebb0, on the extracted cells.

| row | cell | worst at the crossings | limit |
|---|---|---|---|
| pair_offset | `pair_ref` | 11.6 µV (ff_hot, 1.08 V) | ±100 µV |
| mirror2_ratio_error | `mirror2_ref` | −0.0056 % (ff_cold_wcs, 1.2 V) | ±0.5 % |
| mirror3_ratio_error | `mirror3_ref` | −0.056 % (ff_cold_wcs, 1.08 V) | ±0.5 % |
| rpair_ratio_error | `rpair_ref` | +0.00000050 % (ff_hot, 1.2 V) | ±0.1 % |
| cpair_ratio_error | `cpair_ref` | +0.0097 % (ff_hot, 1.08 V) | ±0.2 % |
| pair_rows4_offset, the project's own | `pair_rows4` | 0.1 µV (ss_hot_bcs, 1.2 V) | ±100 µV |
| rtriple_ratio_error, the project's own | `rtriple_ref` | +0.0046 % (ff_hot, 1.08 V) | ±0.1 % |

The capacitor pair's ratio error was +0.00044 % at worst in the run of 7fa4dc0. It rose to +0.0097 % with the trunk and strap order that f2b3246 gave the MIM pairs, with the dummies' trunk between A's and B's, and stays a twentieth of its limit.

## 4 Parametric yield

The yield bench is a command that signoff runs once for each sample (`scripts/yield.tcl`). It takes the binding rows from `signoff/fdamp.limits.toml`, runs the ac, dc and offset decks of `build/benches` on the sample's own header, so that all three see the same mismatch, and prints `pass = 1` when the sample meets every row. Open loop, the ac bench would see the sample's offset times the gain at its outputs and read a collapsed gain. It therefore runs with its input trimmed by the offset that the offset bench finds for the same sample (`.param vtrim` of `tb_ac.sch`, zero in sign-off). The dc bench runs untrimmed, as the ocm_error_mismatch row measures it, with its own loop closed, so that each sample is read at balance. The yield run's offset and output common-mode figures of a sample are exactly those of the offset and dc benches at the same seed. `yield-sample-4` in `tests/cases/yield.test` shows it, and so do samples 1 to 3 of a `signoff sim` run recorded in a46f42a.

In `signoff run signoff/fdamp.toml` the parametric_yield row takes 40 samples at tt at each supply, and read 1.0 at both in the run of `.ci/run` on a fresh clone of a72ebb0. `make yield` runs 200 samples of the extracted amplifier at tt at 1.08 V and again at 1.2 V and writes [fdamp parametric yield](fdamp_yield.md), with the worst figure of every binding row and its sample. Its run on a fresh clone of a72ebb0 took 821 s for both supplies under `taskset -c 2-5`, four samples at a time, beside other runs, and the table below gives the output common-mode error and the offset from it, beside the run of ff38b69 (the layout of f2b3246, before M4's drain tracks were set apart) and the run of the sized schematic on 7fa4dc0 (77 s on eight cores).

| netlist | supply | samples | passing | output common-mode error | its σ | input offset, σ |
|---|---|---|---|---|---|---|
| extracted, a72ebb0 | 1.08 V | 200 | 200 | −7.19 mV to +6.80 mV | 2.54 mV | 0.72 mV |
| extracted, a72ebb0 | 1.2 V | 200 | 200 | −7.50 mV to +6.53 mV | 2.56 mV | 0.72 mV |
| extracted, ff38b69 | 1.08 V | 200 | 200 | −8.60 mV to +3.71 mV | 2.40 mV | 0.72 mV |
| extracted, ff38b69 | 1.2 V | 200 | 200 | −8.94 mV to +3.55 mV | 2.44 mV | 0.72 mV |
| schematic, 7fa4dc0 | 1.08 V | 200 | 200 | −9.15 mV to +6.25 mV | 2.52 mV | |
| schematic, 7fa4dc0 | 1.2 V | 200 | 200 | −9.49 mV to +6.16 mV | 2.56 mV | |

Without mismatch, the extracted error lies 0.91 mV to 0.95 mV below the schematic's at every corner (section 11.3 of the README). The runs of ff38b69 and a72ebb0 differ only in M4's drain tracks, which moves the systematic error by less than 0.01 mV, yet their ranges differ by up to 3 mV at the upper end. That points to a sample number drawing another mismatch on each extracted netlist, so the runs are compared here by their spread, not sample by sample. Every run stays inside the ±12 mV that the margin line aims at, which [fdamp output common-mode margin](fdamp_ocm_margin.md) describes; the worst extracted sample of a72ebb0, −7.50 mV (sample 46 at 1.2 V), has 4.50 mV to spare, and that of ff38b69, −8.94 mV, 3.06 mV. The run of 1085b69, with CC of 10 µm units, read −9.42 mV to +6.48 mV at 1.08 V and −9.69 mV to +6.39 mV at 1.2 V on the schematic. Before the margin work, with the dc bench open loop, the run recorded in a46f42a took 200 samples at tt and 1.08 V only, in 46 s on eight cores. All 200 passed there, and the output common-mode error reached −14.32 mV against ±15 mV.
