======================
Design review findings
======================

1 Scope
=======

The first plan of dashpair-cells was reviewed before any design work for
ordinary operation, limits and mode changes, and budgets, again once the
first primitive had landed, and a third time before the amplifier's
layout. The thirteen findings of the first two rounds (R1 to R13), one of
them from a random layout fault draw, the five of the third (L1 to L5) and
one on the documents after the layout's sign-off (D1) are carried here in
the project's terms, each with the case that fails, its severity, the
change made to the plan, and the test or run that covers it.
Figures in the failing cases are the review's estimates from single-device
probes and hand evaluation, not the project's own runs, and are replaced by
the runs named in the last column as these are built.

2 Findings
==========

The table below gives the state of each finding, and each figure of a run
in it names the commit of that run. "Not built yet" means that the covering
test or run does not exist, and the finding is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 24 15

   * - id
     - failing case
     - severity
     - fix in the plan, or the reason for none
     - test or run that covers it
     - state
   * - R1
     - DC gain closes below 55 dB at ss 85 °C and ff 85 °C with 1.08 V: with
       L = 1 µm for M2, M3 and M4 and RM near 190 kΩ the estimate is 52 dB
       at tt and 50 dB to 51 dB hot, and M2 at VGS3 sets most of G01
     - serious
     - The sizing plan aims at 57 dB predicted at those corners, with M2 and
       M7 at L ≥ 2 µm, M3 and M4 near 2 µm, gm1/ID ≥ 18 and RM ≥ 200 kΩ.
       A cascoded load needs a new review.
     - stage gains printed by the sizing plan at every corner; the
       ``fdamp:spec:dc_gain`` row on the extracted amplifier at every CI
       corner and both supplies; the crossing run at ff 85 °C, 1.08 V.
       ``make size`` holds 57 dB at every corner and supply of
       ``doc/fdamp_sizes.md``: on 1085b69 the worst is 58.98 dB at
       ff 85 °C, 1.08 V, with M2 and M7 at L = 2 µm, M3 and M4 at 2 µm,
       gm1/ID ≥ 19.1 and RM of 309 kΩ. On 1085b69 ``signoff run
       signoff/fdamp.toml`` meets dc_gain on the schematic with 59.87 dB
       at ss_hot, 1.08 V, and ``make crossings`` with 58.98 dB at
       ff 85 °C, 1.08 V. On the extracted block, ``.ci/run`` of a72ebb0
       meets dc_gain with 59.86 dB at ss_hot, 1.08 V, and ``make
       crossings`` of a72ebb0 with 58.97 dB at ff 85 °C, 1.08 V.
     - built and met on the extracted block
   * - R2
     - unity-gain frequency of 20 MHz at tt falls to 14.9 MHz at ss 85 °C,
       wcs, 1.08 V (gm1 12 % lower, CC 10 % higher, second pole)
     - serious
     - The plan predicts at least 18 MHz at ss_hot and 1.08 V (about
       23.5 MHz at tt) from an ngspice operating point of the sized netlist
       at each corner, not from tt tables alone.
     - sizing-plan test predicting 18 MHz or more at ss_hot; the
       ``fdamp:spec:unity_gain_freq`` row at every corner, extracted.
       ``make size`` holds 18 MHz at ss 85 °C, 1.08 V on the AC of the
       sized netlist: 21.2 MHz on 1085b69, with the model's 20.8 MHz
       beside it. ``signoff run signoff/fdamp.toml`` on 1085b69 meets
       unity_gain_freq on the schematic with 21.17 MHz at ss_hot, 1.08 V,
       and ``.ci/run`` of a72ebb0 on the extracted block with 20.52 MHz
       there.
     - built and met on the extracted block
   * - R3
     - the offset and output common-mode budgets leave out the (M7, M2A,
       M2B) mirror: M2 of 1 µm² to 4 µm² gives a 3σ offset of 10 mV to
       18 mV, and M7 against M2 gives 8 mV to 12 mV σ of output common mode
     - serious
     - The plan prints a Pelgrom budget of every contributor (M1, M2, M6A
       and M6B, M7, β and ΔL terms) with σ of offset ≤ 2.3 mV and σ of
       output common mode ≤ 5 mV, M2 and M7 ≥ 16 µm² each, and mirror3_ref
       is enlarged to 2:3:3 units of 2 µm × 4 µm.
     - a test comparing the printed Pelgrom σ with a 40-sample ngspice run
       within 30 %; the ``input_offset`` and ``ocm_error_mismatch`` rows at
       40 samples and both supplies. The enlarged mirror3_ref (2:3:3 units
       of 2 µm × 4 µm, 32 µm² of gate for M7 and 48 µm² for each M2) is
       drawn and passes drc, lvs, pex and ``mirror3_ratio_error`` in
       ``signoff run signoff/prims.toml``.
     - mirror sizing built and signed off. On 1085b69 ``make size``
       prints the Pelgrom sums at every corner, with the source resistors
       of M7 and M2 (σ of offset 0.78 mV, σ of output common mode 2.68 mV
       at tt, 1.2 V), and compares them with the 40 closed-loop samples it runs
       at tt, 1.08 V (0.67 mV and 2.59 mV against 0.78 mV and 2.64 mV);
       ``plan-mismatch-1`` in ``tests/cases/plan.test`` holds the sums
       within 30 % of 40 samples at 1.2 V. On the schematic, the
       ``signoff run signoff/fdamp.toml`` of 1085b69 meets input_offset
       with −2.33 mV (mean and 3σ of 40 samples, tt, 1.08 V) and
       ocm_error_mismatch with −4.62 mV (tt, 1.2 V, sample 2), read at
       balance. Over 200 samples at tt (``make yield`` on 1085b69) the
       output common-mode error lies within −9.42 mV to +6.48 mV at
       1.08 V and −9.69 mV to +6.39 mV at 1.2 V (finding L4). On the
       extracted block, ``.ci/run`` of a72ebb0 meets input_offset with
       +2.18 mV and ocm_error_mismatch with −7.25 mV (tt, 1.2 V,
       sample 31), and ``make yield`` of a72ebb0 reads σ of 0.72 mV and
       2.56 mV over 200 samples at 1.2 V.
   * - R4
     - the phase-margin row passes the rc_shorted and cc_halved faults: with
       p2 ≥ 2.5 × UGF, RC = 0 leaves about 60° to 63° and CC halved 56° to
       60°
     - serious
     - Compensation is sized from the true second pole with C1 included,
       p2 near 1.6 to 2 × UGF, RC near 1/gm3 to 2/gm3, nominal margin ≥ 60°
       at every corner. The plan prints the margin with CC halved and with
       RC = 0. A fault that a design meeting its budgets does not catch
       stays as a listed miss; the design is not weakened to catch it.
     - the ``cc_halved`` and ``rc_shorted`` fault entries of
       ``signoff/fdamp.toml``; the three margins printed at every corner.
       ``doc/fdamp_sizes.md`` gives them from AC with the model's beside.
       On 1085b69 the margin is at least 61.2° nominal, at most 44.0° with
       CC halved and at most 48.2° with RC = 0, so both faults would fail
       a 55° row.
     - built on the schematic: in ``signoff run signoff/fdamp.toml`` on
       1085b69 the cc_halved fault reaches 33.9° and rc_shorted 42.3° on
       the phase_margin row, and both are caught
   * - R5
     - the model and ngspice compare unlike quantities: the 135° phase
       frequency is 0.57 × p2 at RC = 0 and 11 × p2 at RC = 1.5/gm3, so a
       right model fails the 30 % pole rule and the doubled C03 is caught by
       the margin rule instead
     - serious
     - The AC data is fitted with the model's own rational form (three
       poles, three zeros) and fitted roots are compared with the model's,
       one quantity a line. The model_pole_x2 fault expects the pole line.
     - fit tests on synthetic transfer functions with known roots at RC = 0,
       1/gm3 and 1.5/gm3 (``model-fit-1`` in ``tests/cases/model.test``);
       ``make check-model`` passing on the sized netlist of ``make size``
       (on 1085b69 poles within 9.3 %, phase margins 1.35° apart, after
       the three readings of the operating point recorded in
       ``doc/model_terms.md``) and failing on the pole lines with C03
       doubled, the ``model_pole_x2`` fault of ``signoff run signoff/prims.toml``
     - built
   * - R6
     - CI does not fit 60 minutes on a 2-core machine: 27 minutes on 8 cores
       becomes 75 to 99 minutes on 2
     - serious
     - The budget is stated on 2 cores at 50 minutes or less. CACE over all
       conditions and long size sweeps are make targets outside CI, which
       keeps the reference and the two extreme sizes of each primitive, and
       mismatch benches are DC or operating-point runs where possible.
     - ``.ci/run`` prints the time of each stage; the run under
       ``taskset -c 0,1`` recorded in section 3
     - built for every stage built so far, the amplifier's schematic
       sign-off included; the layout stages are not built yet
   * - R7
     - tables of one-finger devices do not describe drawn devices: at
       L = 1 µm and VGS = 0.32 V, ID/W is 1.44 µA/µm for 1 µm fingers, 1.55
       for 2 µm and 2.42 for one 10 µm finger
     - moderate
     - Primitives draw fingers of 1, 2 or 4 µm only and the tables are
       indexed by finger width. Every device in the plan has VSB = 0, so the
       tables hold that value only.
     - the pair and both mirrors refuse any other finger width
       (``pair-input-1`` in ``tests/cases/pair_layout.test``,
       ``mirror-input-1`` in ``tests/cases/mirror_layout.test``); the
       tables of ``make lut`` are indexed by finger width, and the device
       level refuses any other (``device-edge-1`` in
       ``tests/cases/device.test``). ``device-sim-1`` in
       ``tests/cases/device_sim.test`` compares W(IDS,VEG) answers at 1, 2
       and 4 µm fingers, both types, with fresh ngspice operating points of
       the drawn width and finger count, within 2 % and 5 mV.
     - built
   * - R8
     - the guard_ring_deleted fault has no check that can fail: ptap is a
       wire in LVS, the substrate stays one net through the other rings,
       and every N+ point stays within 20 µm of a neighbour's ring, so LU.b
       passes
     - moderate
     - The project's own ring check reads the GDS and requires a closed ring
       of the right type round every primitive, and the fault is a command
       fault on that check.
     - ring-check tests (clean passes, deleted ring fails, 1 µm gap fails,
       missing GDS fails) in ``tests/cases/structure.test``, run on GDS
       drawn from patched copies of the drawing code; the
       ``guard_ring_deleted`` fault of ``signoff run
       signoff/prims.toml``, caught by ``make check-structure``
     - built for the primitives; the amplifier's copy comes with its
       layout
   * - R9
     - the block does not close at 80 µm × 80 µm: 1.2 pF a side of 10 µm
       MIM units with a dummy ring takes about 4,700 µm², and the rppd pairs
       1,200 µm² to 2,400 µm²
     - moderate
     - The area is budgeted bottom-up from units and dummies at about
       110 µm × 110 µm (12,000 µm² or less), with resistors under the MIM
       array where the rules allow.
     - a ``[[goal]]`` on ``fdamp.area_um2``; the area table of the resistor
       and capacitor pairs, ``doc/area_table.md``, written by ``make
       area-table`` from ``signoff run signoff/prims.toml``. Its run on
       484e735 gives 6.56 µm² per kΩ for rpair_ref (0.5 µm × 5 µm
       segments) and 3,219 µm² per pF for cpair_max, whose 1.21 pF a side
       of 10 µm units takes 7,809 µm², 1.66 times the 4,700 µm² estimated
       above. Each row of units carries its own 4.7 µm wiring channel.
     - area table built; the MIM pair is larger than the plan's estimate,
       and the goal on the block's area is not built yet; the 12,000 µm²
       line became the footprint line of L3
   * - R10
     - a dummy gate finger left out at a row end of pair_ref passes DRC
       and LVS, because LVS drops shorted dummies; the random layout fault
       draw at review (seed 1225, six single-shape edits of pair_ref's GDS)
       found it, so no check judged the dummies
     - moderate
     - The structure check counts the gate fingers of every row and
       requires the declared dummies, tied to the rows' diffusion through
       Metal1, at both row ends.
     - ``structure-fault-3`` and ``structure-fault-4`` in
       ``tests/cases/structure.test`` (left and right end); the
       ``dummy_finger_deleted`` fault of ``signoff run
       signoff/prims.toml``, caught by ``make check-structure``
     - built
   * - R11
     - gain and phase margin trade against each other at 85 °C and
       1.08 V: a probe sizing reached 55.8 dB to 56.1 dB and 54.8° to
       55.4°, and a narrow M2 sat in triode at ff 85 °C, because its VDS
       is VGS3
     - serious
     - The I2 window is 45 µA to 110 µA with at most 280 µA in all, and
       the budgets are held on AC at every corner.
     - ``make size`` on 1085b69: at every corner and supply of
       ``doc/fdamp_sizes.md`` the gain is at least 58.98 dB and the margin
       at least 61.2° with I2 = 100 µA, and every device keeps
       VDS − VDSsat of 48 mV or more (the line ``saturation``).
       ``signoff run signoff/fdamp.toml`` on 1085b69 meets dc_gain
       (59.87 dB, ss_hot, 1.08 V) and phase_margin (65.95°, ff_cold,
       1.2 V) on the schematic
     - sizing plan built
   * - R12
     - the common-mode loop of a probe sizing had about 28° of phase
       margin, because the M7 gate node put a pole below the crossover
     - serious
     - The plan holds the loop's margin at 55° or more from a return ratio
       broken at the M6C drain, with the M7-node pole at least 3 × the
       crossover. The break at the drain leaves the path through M6A and
       M6B closed, so its return ratio is the M7 path's alone (9.3 dB at
       DC on c8f69a0); the plan also holds the whole loop, broken at the
       M6C gate, at 55°.
     - ``make size`` on 1085b69: at the drain break at least 85.5°, the
       M7-node pole at least 5.82 × the crossover, and at the gate break at
       least 65.0° (ff −40 °C, 1.2 V), with M7 and M2 degenerated and at
       L = 2 µm and the M6 group at L = 1 µm (finding L4); before that
       change, 80.3°, 3.74 × and 62.4° (ff 85 °C, 1.2 V) in the before
       attempt of ``make study-ocm`` on 1085b69. ``corners-loop-3`` in
       ``tests/cases/corners.test`` compares the gate break's margin with
       the overshoot of a VOCM step on the trial sizing; ``corners-loop-4``
       shows the drain break's 15° gap there (c8f69a0) and is a listed
       miss. No remedy was needed, so none that costs gain or common-mode
       error was taken.
     - sizing plan built; the stretch row cm_phase_margin, from
       ``tb_cmloop.sch`` in ``signoff run signoff/fdamp.toml``, reads
       67.42° at worst (ff_cold, 1.2 V) on 1085b69
   * - R13
     - the M5 and M8 headroom line sat below their own saturation voltage
     - moderate
     - The line is VDS − VDSsat ≥ 50 mV at ss −40 °C, 1.08 V.
     - ``make size`` on 1085b69: 179 mV for M5 and 188 mV for M8 at
       ss −40 °C, 1.08 V; ``plan-budget-1`` in ``tests/cases/plan.test``
       tests a line just inside and just past its limit
     - built

   * - L1
     - the reference leg RDH (15 rppd segments, VOCM to cmr) belongs to no
       group, so no cell draws it and the block cannot pass LVS; drawn
       apart from the RM unit, a 0.3 % ratio error moves the output common
       mode by 1 mV
     - serious
     - RDH joins RMA and RMB in one resistor triple of the RM unit
       (30:30:15), and the rpair primitive takes a third resistor.
     - ``rtriple_ref``, ``rtriple_min`` and ``rtriple_max`` signed off in
       ``signoff/prims.toml``, with the triple bench held by a goal to
       ±0.1 % (+0.0046 % at worst, extracted, on 484e735); ``make size``
       sizes ``fdamp_rm`` as 30:30:15 and writes RDH as its third resistor
       (``plan-fold-5`` in ``tests/cases/plan.test``); LVS of the block on
       18e08db, which matches 145 devices and
       the 8 ports with RDH drawn as the triple's third resistor; on
       18e08db the extracted output common-mode error read −3.32 mV to
       −4.06 mV over the corners against −0.02 mV to −0.72 mV on the
       schematic, and the wiring of the outputs between M4 and M3 caused
       most of it; with the output lanes widened on f2b3246 it reads
       −0.94 mV to −1.67 mV, 0.91 mV to 0.95 mV from the schematic's
       (``.ci/run`` of a72ebb0; README section 11.3)
     - triple and block built; the extracted output common mode within
       the 1 mV of section 6.4 at every corner and supply
   * - L2
     - the M6 group's well was put on VDD, where its bulks are on t6
     - serious
     - Three well nets (t1, t6, VDD), each well on its group's bulk net, with
       1.8 µm of p-well between wells on different nets in the band stack.
     - LVS of the block with bulk pins on 18e08db (t1, t6 and VDD each
       a well of its own, 145 devices and 8 ports matching); the kit's
       full deck clean, NW.b1 included, with n-wells drawn 2 µm apart
     - built
   * - L3
     - an outline of 16,000 µm² at 70 % utilisation cannot hold twin groups
       that stack in bands on the axis
     - serious
     - Outline ≤ 20,000 µm² within 100 µm of width, utilisation ≥ 55 %,
       from the band stack; the 12,000 µm² block-area line becomes a
       footprint line. The review set that line at 13,000 µm², which eased
       a gate, so it stands at 12,000 µm² again. The plan folds every group
       into the fewest rows that fit the core width, and the pair takes
       four and six rows.
     - ``make size``: each group folded to the 90 µm core width, and the
       footprints at 11,997 µm² against 12,000 µm² on a72ebb0, with M4's
       drain tracks 0.3 µm further apart (11,881 µm² on ff38b69, 11,960 µm²
       on 18e08db, before the MIM pairs' trunks were reordered), where the
       mirror is drawn without M7's diode (11,973 µm² on 7fa4dc0), with CC of
       14.2 µm units in two rows (12,895 µm² on 1085b69, 12,944 µm² on
       484e735); the attempts of ``make study-footprints`` in
       ``doc/fdamp_footprint_attempts.md``
       (``plan-fold-1`` to ``plan-fold-7`` in ``tests/cases/plan.test``,
       and the footprint line with and without its pending row in
       ``tests/cases/budget.test``); ``pair_rows4`` and ``pair_rows6``
       signed off in ``signoff/prims.toml``; the band stack in the generated ``doc/fdamp_layout.md``
       (``tests/cases/layout_report.test``), and on a72ebb0 an outline
       of 88.20 µm × 216.99 µm, 19,139 µm², at 62.7 % utilisation, held by
       goals on the block's area and width in ``signoff/fdamp.toml``
     - built
   * - L4
     - σ ≤ 3 mV with a systematic error within ±2 mV of output common mode
       fails at all 18 corner and supply points, and cutting the mirror term
       by area drops the M7-node pole ratio to about 2 against 3
     - serious
     - A margin line abs(systematic) + 3.5σ ≤ 12 mV beside σ ≤ 5 mV, met by
       degenerating M7 and M2 and matching VGS7 to VGS3 rather than by area.
       Built as: RS7, RS2A and RS2B of 6, 4 and 4 kΩ (60 mV each) under M7,
       M2A and M2B; RX7, equal to RS7, between the M7 gate and drain, so
       that M7's drain sits as far under its gate as M2's sit under VGS3;
       the four as one quad of 3:2:2:3 units, and the mirror on separate
       sources; M7 and M2 at L = 2 µm, and the M6 group at L = 1 µm and
       0.08 V, whose faster loop spends the pole's room.
     - ``make size`` holding the margin line, σ ≤ 5 mV and the loop's lines
       at all 18 points on 1085b69: margin 10.25 mV at worst (ss −40 °C,
       1.2 V), σ 2.56 mV to 2.74 mV, systematic −1.16 mV to +0.55 mV
       split by cause (``tests/cases/systematic.test``, which also
       compares the mirror and tail shares with ideal-drain simulations);
       ``make study-ocm`` with five attempts besides the chosen one;
       ``make yield`` on the schematic, 200 samples at each supply, all passing, the OCM error
       within −9.69 mV to +6.48 mV; the dc bench reads each sample at
       balance (``fdamp-dc-bench-9`` and ``-10``); on the extracted block
       of a72ebb0 the 40-sample row reads −7.25 mV at worst (tt, 1.2 V,
       sample 31), inside ±15 mV; the extracted systematic error of
       −0.94 mV to −1.67 mV with the plan's σ at each corner gives
       11.01 mV at worst on the margin line (sf, 1.2 V), and 11.13 mV at
       the crossings (ss −40 °C, 1.2 V); ``make yield`` on the extracted
       block of a72ebb0, 200 samples at each supply, all passing, the OCM
       error within −7.50 mV to +6.80 mV, σ 2.54 mV and 2.56 mV
     - met on the schematic and on the extracted block
   * - L5
     - input_double_width cannot be planted in a symmetric layout, because
       the pair has one finger count for both sides
     - moderate
     - The patch draws M1A with twice its fingers in the pair's drawing code
       and in its netlist writer of the copy, so that the faulty copy passes
       LVS.
     - the fault's patch adds a second row of A units, flanked by spare
       units, under the input pair in the copy's drawing code; on
       18e08db the faulty copy passes DRC and LVS (145 devices, 8
       ports) and its extracted offset reads 28.83 mV at tt, which the
       input_offset row catches in the sign-off's fault run
     - built
   * - D1
     - VOCM taken for a gate input: 2.16 µA through a 10 kΩ source moves
       the output common mode about 21 mV
     - moderate
     - README section 11.2 states the pin's load
     - none, documents only
     - documented

3 Runs
======

The latest stage times on two cores, from a72ebb0, are given in section 14
of the README: the whole run took 30 minutes and the amplifier's sign-off on
its extracted layout 1,461 s. 18e08db, the first run whose amplifier
sign-off simulated the extracted layout, was stopped in that sign-off after
38 minutes. d1a34ae, which splits the output common-mode attempts by cause,
took 517 s in all. 484e735, which adds the resistor triple and the folded pairs, took
477 s. The earlier runs follow.

The CI time of R6 was measured with ``.ci/run`` on a fresh clone under
``taskset -c 0,1`` at a46f42a, the README commit after the stretch benches
and the yield run of bb4fb09, and on all eight cores of this machine at
93721cc, which adds only the crossing runs outside CI. The stage times are
given in the table below. The whole run took 407 s on two cores and 232 s
on eight, against the budget of 50 minutes on two. The tests run one file
at a time, so that stage gains little from more cores. The amplifier's
sign-off grew from 50 s on two cores at 5f55da9 (recorded in e539613) to
180 s with the six stretch benches.

.. list-table::
   :header-rows: 1

   * - stage
     - two cores
     - eight cores
   * - install
     - 0 s
     - 0 s
   * - build, with ``make lut`` and ``make size``
     - 39 s
     - 23 s
   * - ``make size`` within the build
     - 27 s
     - 18 s
   * - tests
     - 146 s
     - 134 s
   * - ``make check-structure``
     - 2 s
     - 2 s
   * - ``make check-model``
     - 1 s
     - 2 s
   * - ``signoff run signoff/prims.toml``
     - 39 s
     - 21 s
   * - ``signoff run signoff/fdamp.toml``
     - 180 s
     - 50 s

Outside CI, on eight cores, ``make yield`` (200 samples at tt, 1.08 V)
took 46 s in the run recorded in a46f42a and ``make crossings`` 27 s on
93721cc. With the margin work, on 1085b69, ``make yield`` at both supplies
took 81 s and ``make crossings`` 33 s.
