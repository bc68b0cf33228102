# ==============================================================================
# params.tcl : parameters of the fdamp amplifier
# ==============================================================================

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
param vdd        1.2      V
param vdd_low    1.08     V
param vicm       0.3      V
param vocm       0.6      V
param cload      2e-12    F
param iref       10e-6    A

# ------------------------------------------------------------------------------
# Branch currents
# ------------------------------------------------------------------------------
param i1         20e-6    A
param i2         100e-6   A

# ------------------------------------------------------------------------------
# Devices: overdrive, length and finger width of each group
# ------------------------------------------------------------------------------
param veg1       0.02     V
param l1         1        um
param fw1        4        um
param veg3       0.15     V
param l3         2        um
param fw3        4        um
param veg5       0.17     V
param l5         2        um
param fw5        4        um
param l4         2        um
param fw4        4        um
param l2         2        um
param fw2        2        um
param veg6       0.08     V
param l6         1        um
param fw6        2        um

# ------------------------------------------------------------------------------
# Passives: values, unit segments and unit capacitors
# ------------------------------------------------------------------------------
param rc         3e3      Ohm
param rc_w       1        um
param rc_l       2        um
param cc         1.1e-12  F
param cc_unit    14.2     um
param cc_ring    0        1
param rm         300e3    Ohm
param rm_w       0.5      um
param rm_l       20       um
param cm         0.18e-12 F
param cm_unit    7        um
param cm_ring    0        1
param k          0.45     1
param rs         6e3      Ohm
param rs_w       1        um
param rs_l       7.5      um
param rx         1        1

# ------------------------------------------------------------------------------
# Floorplan: width of the band in which every group is folded, and the rows
# of CC and M4 where they are not left to the fold (0), and the extra space
# between the A and B drain tracks of each M4 row
# ------------------------------------------------------------------------------
param core_w     90       um
param cc_rows    0        1
param m4_rows    0        1
param m4_gap     0.3      um
