# Wiring study of the reference cells

Every matched primitive is drawn so that its devices see the same wiring, and the systematic error that its extracted reference cell still shows comes from the wiring that is not the same. The wiring study finds which nets carry that error, by shorting the wiring of chosen nets in the extracted netlist and running the cell's bench again. Every figure below names the commit of the run that made it.

## 1 Method

`make study-wiring` runs outside CI, after `make signoff`, and reads the extracted netlists that the sign-off leaves in `build/signoff/prims/netlists`. For each reference cell it runs the cell's bench at tt and 1.2 V on the extracted netlist as it is, and on copies in which every wiring resistor with an end on the named ports' nets is set to 1 mΩ (`scripts/wiring_study.tcl`). A group of ports that holds no wiring resistor stops the run. The same target then runs the amplifier's study, which writes its own document, the fdamp wiring study. The groups of each cell are given in the table below.

| cell | bench figure | groups shorted |
|---|---|---|
| `pair_ref` | `vos_uv` | S |
| `mirror2_ref` | `ratio_err_pct` | S, G, D1 and D2, all four |
| `mirror3_ref` | `ratio_err_pct` | S, G, D2 and D3, all four |
| `pair_rows4` | `vos_uv` | S, GA and GB, DA and DB, all five |
| `rpair_ref` | `ratio_err_pct` | A1 and A2, B1 and B2, every net |
| `rtriple_ref` | `ratio_err_pct` | A1 and A2, B1 and B2, C1 and C2, every net |

## 2 Transistor cells

The table below gives the bench figure of each transistor cell as extracted and with each group's wiring at 1 mΩ, with the commit of the run. The pair figures are in µV and the mirror figures in %.

| cell | as extracted | S wiring | G wiring | drain wiring | all nets | run |
|---|---|---|---|---|---|---|
| `pair_ref` | 11.5 | 0 | | | | 677a158 |
| `mirror2_ref` | −0.0049 | 0.00005 | −0.0049 | −0.0049 | 0.00001 | 677a158 |
| `mirror3_ref` | −0.045 | −0.013 | −0.037 | −0.040 | −0.0008 | 677a158 |
| `pair_rows4` | 0.1 | 0 | 0.1 | 0 | 0 | 484e735 |

In the pair and in `mirror2_ref` the residue is the source wiring's. The outer A fingers of `pair_ref` share their source strips with dummies that carry no current, so A sees less source resistance than B. In `mirror3_ref` the source wiring gives most of the residue and the gate wiring the rest, because the reference current reaches the diode's drains through the gate net, so that net carries current there. With every net's wiring shorted the error falls to the schematic's −0.0008 %.

The folded `pair_rows4` has no residue to find, and every copy reads within the bench's 0.1 µV. Each of its rows ends in an A unit at one end and a B unit at the other, so the strips shared with the dummies no longer favour one device.

## 3 Resistor cells

For `rpair_ref` and `rtriple_ref` the same run shorts each resistor's port leads and then every net. The table below gives `ratio_err_pct` in % for each copy, from the run on 484e735. For the triple it is the worse of B's and C's errors against A.

| copy | `rpair_ref` | `rtriple_ref` |
|---|---|---|
| as extracted | +0.0000005 | +0.0042 |
| A1 and A2 leads at 1 mΩ | −0.24 | +0.25 |
| B1 and B2 leads at 1 mΩ | +0.24 | −0.25 |
| C1 and C2 leads at 1 mΩ | | −0.48 |
| every net at 1 mΩ | 0.000001 | 0.000009 |

Each port lead holds about 25 Ω of head and contact (recorded in 0146758), the same on every resistor, and every segment's head carries the same, so these cancel in the ratios. What is left in the triple is C's longer links, less the shorter stubs that the track order gives it.

## 4 Track order of the resistors

The link and port tracks of `rpair` were ordered by the drawings below, each measured on its extracted netlist. The earlier drawings of a cell were measured while it was drawn, and their figures are those recorded in the commit that added the cell.

For `rpair_ref`, with A's and B's links on the same track order at both faces, a first drawing read −0.028 % (recorded in 0146758), because B's 14 link stubs were each 0.6 µm longer. With the links in turn and the ports nested, the cell of 0146758 read −0.0028 % at tt in this study. A string of eight segments has four links at the top, where A's track is nearer, and three at the bottom, where B's is, so B's stubs ran 1.2 µm longer in all. Ports of one value are therefore nested (A1 B1 B2 A2) or turned (B1 A1 B2 A2), whichever leaves their heads' track slots more even, which takes that up. On 484e735 the extracted `rpair_ref` reads +0.00000042 % (ss_hot) to +0.00000051 % (ff_cold) over the five corners and both supplies.

For `rtriple_ref`, with the ports nested A1 B1 C1 C2 B2 A2 and the link tracks in the order A B C at the top and C B A at the bottom, a first drawing read `err_c_pct` of +0.053 % at tt on a netlist from `signoff extract`. C's segments lie five pitches apart against A's two or three, so its links are longer, and its two port leads are a larger part of its value. Giving the resistor of lower value the nearer link and port tracks cut the figure to +0.0056 %, and turning A's and B's ports took `err_b_pct` from +0.0028 % to zero. These readings are recorded in 484e735, and its drawing reads +0.0042 % at tt (section 3).

The extreme triples were read the same way on 484e735, on netlists from `signoff extract` with a plain operating point at tt. The table below gives their errors against the drawn ratios. Both cells are signed off for DRC and LVS only, as the other extreme sizes are.

| cell | `err_b_pct` | `err_c_pct` | drawn C/A |
|---|---|---|---|
| `rtriple_max` | 0.0000 % | +0.0071 % | 0.5 |
| `rtriple_min` | 0.0000 % | +0.70 % | 0.25 |

The unit of `rtriple_min` is only 0.4 kΩ, so a few ohms of track weigh on its ratio. `tests/cases/rtriple_layout.test` lists its lead-share spread of 0.75 % (484e735) as a miss.
