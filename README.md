# dashpair-cells

dashpair-cells is a Tcl library of Magic 8.3 layout primitives for the IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim). It will also size and draw `fdamp`, the fully differential two-stage amplifier of a pixel-array column readout. Each primitive is drawn from a parameter dictionary by the project's own procedures, which paint Magic's layer types directly, and the same dictionary writes the cell's SPICE subcircuit. No kit device generator is called and no kit cell is copied.

The common-centroid pair and its guard ring are built so far. The mirrors, the resistor and capacitor pairs, the sizing levels and the amplifier are listed in `signoff/pending` until they exist.

## 1 Commands

Two commands do all the work on a fresh machine. Both need `PDK_ROOT` to hold `ihp-sg13g2`, and the Makefile sets `PDK=ihp-sg13g2` for every tool.

| command | what it does |
|---|---|
| `make` | draws every layout in `cells/prims.tcl` with Magic into `build/gds` and `build/mag`, writes their netlists into `build/netlist`, and netlists the xschem testbenches into `build/benches` |
| `make test` | runs the Tcl tests (`tests/all.tcl`, closing line `N passed, N failed`) and `signoff run signoff/prims.toml` |

`make png` draws `build/png/pair_ref.png` with `klayout -zz`. `.ci/run` is the CI script: it checks the tools, runs both commands, prints `signoff/pending` and the time of each stage, and fails when a test or the sign-off fails.

## 2 Tools

The project needs Magic 8.3, xschem, ngspice with the kit's OSDI models, KLayout, Tcl 8.6 with tcltest, and `signoff`, the sign-off command of the machine. `signoff` runs the kit's KLayout DRC deck, extracts each layout with Magic, compares it with its netlist, extracts its parasitics and simulates the benches at every corner of the locked specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list, which is the state of the library today.

## 3 Pair primitive

The pair holds two sg13_lv_nmos or sg13_lv_pmos devices with a common source. Fingers are grouped in units of two round one drain, and the units are interleaved ABBA in one row, or in two rows where the second row swaps A and B. Each row ends in dummy fingers whose gate, source and drain are on the source. Drains leave upwards on Metal1 to Metal2 tracks, gates leave downwards through poly bars to Metal2 tracks, and the sources meet a Metal2 bus laid over the active. Every drain and gate stub runs to the farthest track, so both devices see the same stub length. With two rows, Metal3 straps at both ends join the rows. A P+ ring in the substrate (nmos) or an N+ ring in its n-well (pmos) encloses the pair.

The parameters are given in the table below.

| parameter | values | default |
|---|---|---|
| `type` | `nmos`, `pmos` | |
| `w` | finger width, 1, 2 or 4 µm | |
| `l` | gate length, 0.13 µm to 10 µm on the 5 nm grid | |
| `fingers` | fingers a side, a multiple of 4 | |
| `pattern` | `ABBA` | `ABBA` |
| `rows` | 1 or 2 | 1 |
| `dummies` | dummy fingers at each row end, 1 or more | 2 |
| `gates` | `separate` or `joined` | `separate` |
| `ring_width`, `ring_pitch` | guard ring width and contact pitch, µm | 0.36, 0.34 |

The ports are listed below. Every port is labelled on metal in the top cell.

| port | net |
|---|---|
| `DA`, `DB` | drains (Metal2) |
| `GA`, `GB`, or `G` when joined | gates (Metal2) |
| `S` | common source (Metal2 bus) |
| `B` | guard ring, which is the substrate or the n-well (Metal1) |

The cells signed off in `signoff/prims.toml` are these three.

| cell | size |
|---|---|
| `pair_ref` | pmos, 4 fingers a side of 2 µm × 1 µm, one row, 2 dummies a row end |
| `pair_min` | nmos, 4 fingers a side of 1 µm × 0.13 µm, one row, 1 dummy a row end |
| `pair_max` | nmos, 8 fingers a side of 4 µm × 2 µm, two rows, joined gates |

The pair bench (`xschem/tb_pair.sch`) holds both drains at VDD/2 and the source at VDD, sweeps the common gate, and prints `vos_uv`, the gate voltage difference at which each side carries 10 µA. In `signoff run signoff/prims.toml` on the extracted `pair_ref`, `vos_uv` lies between 11.4 µV and 11.6 µV over the five corners at 1.08 V and 1.2 V, against a limit of ±100 µV. The residue comes from the source strips. The outer A fingers share their strips with dummies that carry no current, so A sees less source resistance than B. `make study-pair-source` runs the bench at tt and 1.2 V on the extracted netlist as it is (11.5 µV) and with every resistor on the source net set to 1 mΩ (0 µV).

## 4 Repository

The folders follow the flow.

| folder | contents |
|---|---|
| `tcl/dashpair/` | the Tcl package: netlist writer, cell list, ngspice runner |
| `tcl/dashpair/draw/` | drawing procedures, one file a primitive, and the Magic painter |
| `cells/` | the parameter dictionaries of the signed-off cells |
| `scripts/` | the Magic, netlist and picture scripts that `make` calls |
| `xschem/` | symbols and testbenches |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | the design review table |
| `tests/` | `all.tcl`, cases in `cases/` |
