# ==============================================================================
# prims.tcl : primitive cells signed off at reference and extreme sizes
# ==============================================================================

# ------------------------------------------------------------------------------
# Common-centroid pair
# ------------------------------------------------------------------------------
cell pair_ref pair {
    type      pmos
    w         2
    l         1
    fingers   4
    pattern   ABBA
    rows      1
    dummies   2
    gates     separate
}

cell pair_min pair {
    type      nmos
    w         1
    l         0.13
    fingers   4
    rows      1
    dummies   1
    gates     separate
}

cell pair_max pair {
    type      nmos
    w         4
    l         2
    fingers   8
    rows      2
    dummies   2
    gates     joined
}
