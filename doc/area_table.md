# Area of the passive pairs

This file is written by `make area-table` (scripts/area_table.tcl) from `signoff run signoff/prims.toml`. Each area is the sign-off figure `area_um2`, the outline of the cell's GDS with its dummies and guard ring, and each value a side comes from ngspice on the cell's schematic netlist at tt and 27 °C. The last column divides the area by the two sides' values together.

| cell | side A | side B | area, µm² | area per unit |
|---|---|---|---|---|
| `rpair_ref` | 21.43 kΩ | 21.43 kΩ | 281.4 | 6.56 µm² per kΩ |
| `rpair_min` | 0.7878 kΩ | 0.197 kΩ | 56.5 | 57.35 µm² per kΩ |
| `rpair_max` | 125 kΩ | 125 kΩ | 2382.8 | 9.53 µm² per kΩ |
| `cpair_ref` | 0.6064 pF | 0.6064 pF | 5232.8 | 4314.61 µm² per pF |
| `cpair_min` | 0.01264 pF | 0.01264 pF | 784.0 | 31013.97 µm² per pF |
| `cpair_max` | 1.213 pF | 1.213 pF | 7809.0 | 3219.42 µm² per pF |
