# ==============================================================================
# ocm_attempts.tcl : the output common-mode margin study's attempts
# ==============================================================================
# Each attempt is fdamp/params.tcl with the parameters it names changed.
# `make study-ocm` (scripts/ocm_study.tcl) sizes each one, runs it at every
# corner and supply, and writes doc/fdamp_ocm_attempts.md, which make size
# copies into doc/fdamp_sizes.md.

attempt before {the sizing before the margin line: no degeneration, M7 and M2 of L = 4 um, the M6 group of L = 2 um at 0.15 V overdrive} {
    rs 0  l2 4  l6 2  veg6 0.15
}

attempt larger_mirror {M7 and M2 twice the area by 4 um fingers, the cut of the mirror term by area that finding L4 weighs} {
    rs 0  l2 4  l6 2  veg6 0.15  fw2 4
}

attempt degenerated {M7, M2A and M2B on source resistors of 3:2:2 units, 60 mV each, drains left where they were} {
    rs 6e3  rx 0  l2 4  l6 2  veg6 0.15
}

attempt drain_matched {as degenerated, with RX7 equal to RS7 between the M7 gate and drain, so that VDS7 falls by VR as VDS2 does} {
    rs 6e3  rx 1  l2 4  l6 2  veg6 0.15
}

attempt fast_loop {as drain_matched, with the M6 group of L = 1 um at 0.08 V: a larger gm6 cuts every weight of the balance and raises the loop's crossover} {
    rs 6e3  rx 1  l2 4  l6 1  veg6 0.08
}

attempt chosen {as fast_loop, with M7 and M2 of L = 2 um at 16 and 24 um2, whose smaller gates raise the M7-node pole above the faster loop: the parameters of fdamp/params.tcl} {
}
