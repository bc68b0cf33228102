# ==============================================================================
# footprint_attempts.tcl : attempts at the group footprint line
# ==============================================================================

attempt before {the sizing of the output common-mode margin work: CC of 10 um units, eight a side in three rows with two spare units} {
    cc_unit 10
}

attempt cc_four_rows {CC of the same 10 um units in four rows of four, which leave no spare unit} {
    cc_unit 10  cc_rows 4
}

attempt m4_six_rows {M4 in six rows, a narrower band} {
    cc_unit 10  m4_rows 6
}

attempt long_rm_unit {RM, RDH and the divider of 0.5 x 40 um segments, half the heads and links for about the same values} {
    cc_unit 10  rm_l 40
}

attempt large_cc_long_rm {CC of 14.2 um units and RM of 0.5 x 40 um segments together} {
    rm_l 40
}

attempt chosen {CC of 14.2 um units, four a side in two rows: about the same capacitance on half the units, with no spare unit; the parameters of fdamp/params.tcl} {
}
