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

cell pair_rows4 pair {
    type      pmos
    w         4
    l         2
    fingers   8
    rows      4
    dummies   2
    gates     separate
}

cell pair_rows6 pair {
    type      nmos
    w         2
    l         0.5
    fingers   16
    rows      6
    dummies   1
    gates     joined
}

# ------------------------------------------------------------------------------
# Two-device mirror
# ------------------------------------------------------------------------------
cell mirror2_ref mirror2 {
    type      pmos
    w         2
    l         1
    units     {4 4}
    rows      1
    dummies   2
    diode     0
}

cell mirror2_min mirror2 {
    type      nmos
    w         1
    l         0.13
    units     {1 2}
    rows      1
    dummies   1
    diode     1
}

cell mirror2_max mirror2 {
    type      pmos
    w         4
    l         10
    units     {4 4}
    rows      2
    dummies   2
    diode     1
}

# ------------------------------------------------------------------------------
# Three-device mirror
# ------------------------------------------------------------------------------
# The amplifier's degenerated mirror: M7, M2A and M2B on sources of their
# own, each unit on an active island, for the source resistors outside.
cell mirror3_deg mirror3 {
    type      nmos
    w         2
    l         2
    units     {2 3 3}
    rows      1
    dummies   2
    diode     1
    sources   separate
}

cell mirror3_ref mirror3 {
    type      nmos
    w         2
    l         4
    units     {2 3 3}
    rows      3
    dummies   2
    diode     1
    gates     common
}

cell mirror3_min mirror3 {
    type      pmos
    w         1
    l         0.13
    units     {4 2 2}
    rows      1
    dummies   1
    diode     0
    gates     separate
}

cell mirror3_max mirror3 {
    type      nmos
    w         4
    l         6
    units     {4 6 6}
    rows      2
    dummies   2
    diode     1
    gates     common
}

# ------------------------------------------------------------------------------
# Resistor pair
# ------------------------------------------------------------------------------
cell rpair_ref rpair {
    w         0.5
    l         5
    segments  {8 8}
    dummies   1
}

cell rpair_min rpair {
    w         0.5
    l         0.5
    segments  {2 2}
    parallel  {1 2}
    dummies   1
}

cell rpair_max rpair {
    w         1
    l         20
    segments  {24 24}
    dummies   2
}

# ------------------------------------------------------------------------------
# Resistor triple
# ------------------------------------------------------------------------------
cell rtriple_ref rpair {
    w         0.5
    l         5
    segments  {8 8 4}
    dummies   1
}

cell rtriple_min rpair {
    w         0.5
    l         0.5
    segments  {2 2 2}
    parallel  {1 1 2}
    dummies   1
}

cell rtriple_max rpair {
    w         1
    l         20
    segments  {30 30 15}
    dummies   2
}

# ------------------------------------------------------------------------------
# Resistor quad
# ------------------------------------------------------------------------------
# The amplifier's degeneration group: RS7, RS2A, RS2B and RX7 at 3:2:2:3,
# two odd counts in one row round a dummy at the centre; and a quad of
# 1:1:1:1 strings in the smallest segments, with halves and doubles.
cell rquad_ref rpair {
    w         1
    l         7.5
    segments  {3 2 2 3}
    dummies   1
}

cell rquad_min rpair {
    w         0.5
    l         0.5
    segments  {2 2 4 2}
    parallel  {1 2 1 1}
    dummies   1
}

# ------------------------------------------------------------------------------
# MIM capacitor pair
# ------------------------------------------------------------------------------
cell cpair_ref cpair {
    unit      10
    units     4
    rows      2
    dummies   1
}

cell cpair_min cpair {
    unit      2
    units     2
    rows      2
    dummies   1
}

cell cpair_max cpair {
    unit      10
    units     8
    rows      4
    dummies   1
}
