# Area of the passive pairs and triples

This file is written by `make area-table` (scripts/area_table.tcl) from `signoff run signoff/prims.toml`. Each area is the sign-off figure `area_um2`, the outline of the cell's GDS with its dummies and guard ring, and each value comes from ngspice on the cell's schematic netlist at tt and 27 °C. The last column divides the area by the values of all the cell's resistors or capacitors together.

| cell | A | B | C | area, µm² | area per unit |
|---|---|---|---|---|---|
| `rpair_ref` | 21.43 kΩ | 21.43 kΩ |  | 281.4 | 6.56 µm² per kΩ |
| `rpair_min` | 0.7878 kΩ | 0.197 kΩ |  | 56.5 | 57.35 µm² per kΩ |
| `rpair_max` | 125 kΩ | 125 kΩ |  | 2382.8 | 9.53 µm² per kΩ |
| `rtriple_ref` | 21.43 kΩ | 21.43 kΩ | 10.72 kΩ | 401.1 | 7.49 µm² per kΩ |
| `rtriple_min` | 0.7878 kΩ | 0.7878 kΩ | 0.197 kΩ | 90.4 | 50.97 µm² per kΩ |
| `rtriple_max` | 156.2 kΩ | 156.2 kΩ | 78.13 kΩ | 3901.8 | 9.99 µm² per kΩ |
| `cpair_ref` | 0.6064 pF | 0.6064 pF |  | 5232.8 | 4314.61 µm² per pF |
| `cpair_min` | 0.01264 pF | 0.01264 pF |  | 784.0 | 31013.97 µm² per pF |
| `cpair_max` | 1.213 pF | 1.213 pF |  | 7809.0 | 3219.42 µm² per pF |
