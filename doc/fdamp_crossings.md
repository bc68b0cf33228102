# fdamp crossing corners and parametric yield

CI signs off every block at the five corners of the locked specification, in which ss devices at 85 °C meet resistors and capacitors at wcs and ff devices at −40 °C meet them at bcs. Two runs outside CI look past them. `make crossings` runs each block's benches at four corners that swap the temperature or the passives of those two, and `make yield` runs the amplifier's yield bench on 200 mismatch samples at each supply. The amplifier runs on its sized schematic in both, because its layout is still to be drawn. Every figure below names the commit of the run that made it.

## 1 Crossing corners

The four crossing corners of `signoff/crossings/` are given in the table below. Each runs at 1.08 V and 1.2 V, and the sizing plan runs the same corners in `make size`.

| corner | devices | temperature | resistors and capacitors |
|---|---|---|---|
| ss_cold | ss | −40 °C | wcs |
| ff_hot | ff | 85 °C | bcs |
| ss_hot_bcs | ss | 85 °C | bcs |
| ff_cold_wcs | ff | −40 °C | wcs |

`make crossings` runs each block's benches once at these corners. The primitives run extracted and the amplifier on its schematic. The mismatch benches (cmrr, psrr and yield) are not run there, so the mismatch rows stay at tt. `mirror3_deg`, `rquad_ref` and `rquad_min` have no bench, so the crossings do not run them.

## 2 Amplifier at the crossings

The run of `make crossings` on a fresh clone of 7fa4dc0 met every row it measures. The table below gives the worst crossing figure of each amplifier row from that run.

| row | worst at the crossings | limit |
|---|---|---|
| dc_gain | 58.98 dB (ff_hot, 1.08 V) | ≥ 55 dB |
| unity_gain_freq | 23.63 MHz (ss_hot_bcs, 1.08 V) | ≥ 15 MHz |
| phase_margin | 61.34° (ff_hot, 1.2 V) | ≥ 55° |
| ocm_error | −1.16 mV (ss_cold, 1.2 V) | ±15 mV |
| supply_current | 251.9 µA (ff_hot, 1.2 V) | ≤ 300 µA |
| cm_phase_margin, stretch | 68.14° (ff_hot, 1.2 V) | ≥ 55° |
| output_swing, stretch | 1.303 V (ss_hot_bcs, 1.08 V) | ≥ 1.2 V |
| input_noise, stretch | 72.25 µV (ss_hot_bcs, 1.08 V) | ≤ 100 µV |
| cds_settling, stretch | 245.3 ns (ss_hot_bcs, 1.08 V) | ≤ 500 ns |

## 3 Primitives at the crossings

The primitives' rows hold at the crossings as well. The table below gives each row of the same run of 7fa4dc0, on the extracted cells.

| row | cell | worst at the crossings | limit |
|---|---|---|---|
| pair_offset | `pair_ref` | 11.6 µV (ff_hot, 1.08 V) | ±100 µV |
| mirror2_ratio_error | `mirror2_ref` | −0.0056 % (ff_cold_wcs, 1.2 V) | ±0.5 % |
| mirror3_ratio_error | `mirror3_ref` | −0.056 % (ff_cold_wcs, 1.08 V) | ±0.5 % |
| rpair_ratio_error | `rpair_ref` | +0.00000050 % (ff_hot, 1.2 V) | ±0.1 % |
| cpair_ratio_error | `cpair_ref` | +0.00044 % (ff_hot, 1.08 V) | ±0.2 % |
| pair_rows4_offset, the project's own | `pair_rows4` | 0.1 µV (ff_hot, 1.08 V) | ±100 µV |
| rtriple_ratio_error, the project's own | `rtriple_ref` | +0.0046 % (ff_hot, 1.08 V) | ±0.1 % |

## 4 Parametric yield

The yield bench is a command that signoff runs once for each sample (`scripts/yield.tcl`). It takes the binding rows from `signoff/fdamp.limits.toml`, runs the ac, dc and offset decks of `build/benches` on the sample's own header, so that all three see the same mismatch, and prints `pass = 1` when the sample meets every row. Open loop, the ac bench would see the sample's offset times the gain at its outputs and read a collapsed gain. It therefore runs with its input trimmed by the offset that the offset bench finds for the same sample (`.param vtrim` of `tb_ac.sch`, zero in sign-off). The dc bench runs untrimmed, as the ocm_error_mismatch row measures it, with its own loop closed, so that each sample is read at balance. The yield run's offset and output common-mode figures of a sample are exactly those of the offset and dc benches at the same seed. `yield-sample-4` in `tests/cases/yield.test` shows it, and so do samples 1 to 3 of a `signoff sim` run recorded in a46f42a.

In `signoff run signoff/fdamp.toml` the parametric_yield row takes 40 samples at tt at each supply, and read 1.0 at both on 7fa4dc0. `make yield` runs 200 samples at tt at 1.08 V and again at 1.2 V and writes [fdamp parametric yield](fdamp_yield.md), with the worst figure of every binding row and its sample. Its run on a fresh clone of 7fa4dc0 took 77 s on eight cores for both supplies, and the table below gives the output common-mode error from it.

| supply | samples | passing | output common-mode error | σ of output common-mode error |
|---|---|---|---|---|
| 1.08 V | 200 | 200 | −9.15 mV to +6.25 mV | 2.52 mV |
| 1.2 V | 200 | 200 | −9.49 mV to +6.16 mV | 2.56 mV |

The output common-mode error stays inside the ±12 mV that the margin line aims at, which [fdamp output common-mode margin](fdamp_ocm_margin.md) describes. The run of 1085b69, with CC of 10 µm units, read −9.42 mV to +6.48 mV at 1.08 V and −9.69 mV to +6.39 mV at 1.2 V. CC carries no current, and the nominal output common-mode error of the sizes report is the same for both sizings at every corner, so the two runs differ in their mismatch draws rather than in the circuit's DC behaviour. Before the margin work, with the dc bench open loop, the run recorded in a46f42a took 200 samples at tt and 1.08 V only, in 46 s on eight cores. All 200 passed there, and the output common-mode error reached −14.32 mV against ±15 mV.
