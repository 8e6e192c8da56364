Design review
=============

The dlc6 architecture was read before any design work by reviewers who had no part in it, and a probe of ``signoff`` on test cells with custom windings ran beside them. Each finding below has a failing case, the fix, and the test or run that covers it. Where the part is not built yet, the issue that will build it is named instead: the inductance model (issue 9), the arrangement study and the sizer (issue 10), and the whole block (a later issue). A second reading of the architecture, later, gave two more cases (C1 and C2), a second round of the review, after the first section was measured, gave findings 10 to 16, and a third round, before the block was drawn, gave findings 17 to 21 (all at the end).

Findings of the architecture review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 26 25 20

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - Equation (7) of the reference cannot set gm and k
     - high
     - At W = 20 um and 0.9 mA (gm 7 mS), L = 0.57 nH and k = 0.25 the pole is at 14 GHz and the zero at 644 GHz, so \|Ac\| falls to 0.57 at 20 GHz. Reaching 1 needs k\ :sup:`2` gm Z0 > 1, which is 80 mS per device at k = 0.5.
     - The sizer reports (7) as the reference's estimate. The arrangement and k come from the arrangement study of the six-section line, and Rt from the sizer's ngspice sweep, because a one-section sweep cannot see the coupling into the next section.
     - tests/test_sizing.py: test_nominal_command_prints_and_writes_in_under_ten_seconds, test_nominal_sweep_in_under_two_minutes and test_compensation_zero_and_pole_by_hand (this row's own case by hand). doc/reports/arrangement-study.md sets (7)'s \|Ac\| = 0.809 at 20 GHz beside the 0.006 dB that the couplings add in ngspice for the chosen line.
   * - 2
     - No half-section ends
     - high
     - A bare L at the input and a full C at the output give \|S11\| = \|S22\| = -8.1 dB at 11.2 GHz for fc = 28 GHz (lossless ideal ladder). With C/2 ends the same ladder gives -21 and -13 dB.
     - Pi sections with half the capacitance at each end. LcSection carries a trim capacitor and a half device at each end of its line winding.
     - The LcSection schematic test (one Ct and one W/2 device per end, per side). tests/test_sizing.py: test_ladder_s11_against_the_image_parameters (the sizer's ideal ladder with half-section ends against Zpi and the image phase) and test_ladder_figures_against_the_image_parameters (its S11 and ripple printout). tests/test_sp.py: test_ladder_against_closed_form (an ideal four-section ladder with half-section ends against its ABCD cascade) and test_ladder_matched_where_zpi_meets_the_ports (\|Sdd11\| vanishes where Zpi equals the ports' 50 Ohm). The sp bench runs at every corner on one section (doc/reports/benches.md) and on the extracted block at the four corners and the 40 samples in every ``signoff run`` (doc/reports/block.md).
   * - 3
     - Winding capacitance uncounted or counted twice
     - high
     - Magic extracts the winding metal (50 to 70 fF to the shield) and a model with its own capacitance would add it again. 60 fF extra moves fc from 28 to 25 GHz.
     - ``roblen extract`` runs Magic on a copy whose windings are cut at the middle, so each half's capacitance lands on its own end node, and inserts the inductor2 instance between the ends. The inductor model holds L and R only.
     - tests/test_extract.py: on a coupled pair the two halves' capacitance adds up to the uncut winding's within 2 %, and the model adds none. tests/test_study.py: test_wiring_capacitance_against_the_extracted_section holds the arrangement study's capacitance model to ``roblen extract`` of lcsection_c within 5 % on the line, drain and termination nets. tests/test_block.py holds each line node of the extracted block to designs/dlc6/sizing.json within 5 %, a section's capacitance on the interior nodes and half of it on the ports.
   * - 4
     - The extraction and the k hand-off cannot pass signoff
     - high
     - signoff cannot extract a cell with inductors, refuses a K line in any netlist it compares, and ngspice 45 misses the inductors of a K inside a subcircuit.
     - roblen writes its own extracted netlist. The benches add K lines at the top of the deck by flattened name, matched to the windings by their nets.
     - The first section through ``signoff run`` in CI (drc, lvs and pex of every listed cell), and the coupling bench, whose \|S21\| at 20 GHz differs between the table's k, k = 0 and k reversed or the bench fails (doc/reports/benches.md). tests/test_bench_section.py runs it on an extracted section.
   * - 5
     - The start-up bench never biases the line
     - high
     - With a 2 kOhm feed the DC blocks take 130 ns to 4 us to settle, so the gates sit 9 to 31 mV off at the 5 ns kick.
     - DC blocks start at their operating-point voltage, and the bench fails when any gate is more than 5 mV off at the kick.
     - tests/test_startup.py: test_growing_tank_fails_the_row and test_damped_tank_passes_the_row (the growing tank's late_pp_mv is above the row's 1 mV, the damped one's below), and test_gate_far_from_its_bias_fails_the_bench (the bench itself exits non-zero above 5 mV at the kick).
   * - 6
     - The opened-line fault cannot fail S21
     - high
     - With one side opened \|Sdd21\| drops 6 dB flat, and the relative bandwidth row still passes.
     - The locked row passband_gain holds \|Sdd21\| at 1 GHz. The open is planted in the generator.
     - The [[fault]] entry line_open (tests/faults/line_open.patch opens section 3's P line winding at its strap in the generator) with fails = spec:passband_gain, which every ``signoff run`` plants. The patched block reads -6.40 to -6.88 dB at 1 GHz at the four corners.
   * - 7
     - Worst power is at a corner that no run covered
     - medium
     - An rppd-fed mirror gives 14.0 mW at tt and 19.9 mW at ff, res bcs, 125 C, 1.26 V.
     - The locked corner fast_hot and a tt target of 14 mW at most.
     - The power row at fast_hot, read by the op bench (tests/test_op.py checks power_mw against V times I). The corner is in the locked limits, and the extracted block draws 18.88 mW there (doc/reports/block.md).
   * - 8
     - The W-halved fault may be uncatchable
     - medium
     - With half-section ends and fc = 28 GHz the uncompensated line reaches 21.5 GHz at slow_hot, so halving W keeps the bandwidth above 20 GHz.
     - The sizer prints the slow_hot bandwidth at VDDC = 0 V and at W/2. If it stays above 20 GHz the fault is a listed miss with that analysis. The line is never made lossier.
     - The sizer prints the slow_hot bandwidth with VDDC at 0 V and with W halved (tests/test_sizing.py: test_nominal_sweep_in_under_two_minutes). For the chosen line the W-halved bandwidth at slow_hot is 56.65 GHz, above the full device's 54.91 GHz (doc/reports/arrangement-study.md), so the fault cannot fail the bandwidth row. The patch tests/faults/w_halved.patch on the drawn block gives 44.79 GHz at slow_hot against 39.75 GHz with the full device (doc/reports/block.md), and its pending row states the listed miss.
   * - 9
     - k and winding capacitance have no independent check
     - medium
     - A sweep that compares the Greenhouse sum with a model built on the same mutual term would pass a wrong mutual term or sign.
     - k and its sign against a hand calculation on two straight parallel conductors, and the kit's inductor2 and inductor3 estimates as outside references.
     - tests/test_inductance.py (k by hand on a straight pair, the 45-degree mutual term against Grover and the Neumann integral, the bar against Hoer and Love) and tests/test_coupling.py (a reversed winding changes the sign). tests/test_layoutsum.py holds the model against a sum taken from each cell's GDS, and tests/test_kit_inductors.py records the kit's inductor2 and inductor3 estimates against ours (doc/reports/inductance.md).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 33

   * - #
     - case
     - what we did
     - covered by
   * - C1
     - Only a section's own line and drain windings were to be coupled in the benches, while Ls(i) is as close to Lm(i+1), and facing P and N windings couple too.
     - The case holds. With two LcSections abutted at the cell's 164.6 um width, the drawn paths give k = -0.144 between Ls(1) and Lm(2), against -0.148 between Lm(1) and Ls(1), and -0.017 between Lm(1) and Lm(2). The coupling table therefore holds every pair of windings in a cell whose \|k\| exceeds 0.01, across sections and sides, each with its sign from the drawn paths, and the benches write a K line for each. Facing P and N windings of one section stay below 0.01.
     - tests/test_coupling.py (a pair just over and just under the threshold) and tests/test_section.py (all six pairs of a section computed, and the pair across two abutted sections kept). The block's 24 windings use the same code once the block is drawn.
   * - C2
     - ngspice takes the polarity of K from each inductor's first node, and extraction may list a winding as t(1) d(1).
     - The case holds for any extraction that writes a winding's nets in the other order. The table stores each winding's from and to nets. The bench matches an instance by its nets and reverses k once for each winding listed the other way round.
     - tests/test_couplings.py: an instance with LA and LB swapped simulates the same \|S21\| as the original.

Findings of the second round
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 33

   * - #
     - finding
     - fix
     - covered by
   * - 10
     - The coupling inside a section does not compensate.
     - The arrangement study chooses placement, winding order and sense on a six-section line with every coupling of the table.
     - The arrangement study's 624 runs (doc/reports/arrangement-study.md and its tables). The chosen line, c_input at fc = 55 GHz, gains 2.79 GHz of bandwidth and 0.006 dB at 20 GHz at slow_hot over the same netlist with every coupling zeroed. On one section the coupling bench shows the drawn sense losing against the reversed one (tests/test_bench_section.py, doc/reports/benches.md).
   * - 11
     - DC resistance alone hides the loss that the compensation exists for.
     - A skin-effect ladder in the inductor model, checked at 20 GHz against R(f) of the drawn strip.
     - tests/test_ladder.py: test_ngspice_resistance_at_20_ghz_follows_the_strip (ngspice .ac on an 8 um winding at tt, slow_hot and fast_cold within 1.5 % of the strip solve) and test_wrong_decks_fail_the_20_ghz_check (a tt deck judged at slow_hot, a ladder that ignores the corner and one doubled). The strip solve itself is held to a round wire's Bessel solution in tests/test_inductance.py.
   * - 12
     - A broadside TopMetal1 drain winding cannot pass LVS.
     - Only edge-coupled TopMetal2 arrangements whose test cell has passed drc and lvs are candidates.
     - ind_pair_a, ind_pair_a_reversed and ind_pair_c (every candidate's winding pair) and lcsection_c, a section of the chosen arrangement, pass drc, lvs and pex in every ``signoff run`` of CI. tests/test_sizing.py holds the catalogue's cells to designs/dlc6/sizing.json.
   * - 13
     - VDDC = 0 V is no plain passive reference.
     - Rank by absolute figures with the drains on, and measure the compensation against the same netlist with every coupling zeroed.
     - tests/test_study.py: the choice and the worst margin with unequal values in both orders, and the worth as couplings less couplings zeroed. The study reports VDDC at 0 V beside them and never ranks by it. The sp bench's ``--vddc off`` and the eye bench's ``--vddc both`` give the state that a user can measure.
   * - 14
     - The one-section coupling proof can pass without the coupling that compensates.
     - Every bench fails when its count of K lines differs from the table's row count, and the proof is repeated on two abutted sections and on the block.
     - tests/test_bench_common.py: test_deck_with_one_row_missing_refused and test_write_deck_refuses_a_short_deck. Every bench writes its deck through that check. The study's decks go through the same check (tests/test_study.py: test_every_winding_of_the_netlist_is_in_the_table_and_one_row_missing_fails), and tests/test_study.py: test_study_and_drawing_agree_in_sense holds the sign of each coupling that the study uses to the coupling table of two abutted LcSections. The proof through ``signoff sim`` on two abutted sections of the chosen arrangement is the coupling_two bench on dlc6_two, which zeroes and reverses only the rows across sections and fails unless \|Sdd21\| at 20 GHz falls in that order (tests/test_coupling.py holds the order on an ideal pair of sections, and a table missing a row across sections fails).
   * - 15
     - A 60 s sp budget cannot fit CI.
     - sp under 5 s, start-up under 3 min and eye under 4 min on the extracted block, and the drains-off eye by make target only.
     - The run times of one section in doc/reports/benches.md, and of the extracted block in doc/reports/block.md.
   * - 16
     - Ls(6) has no next line winding and Lm(1) receives no injection.
     - A study variant without the last section's drain winding.
     - Every candidate of the study has a _nolast variant (doc/reports/arrangement-study.md, the ends of the line). The chosen arrangement's _nolast variant cannot be drawn at 55 GHz, because its larger devices overload the input leads, so the chosen line keeps its last drain winding. LcSection draws a section without one (``drain=False``), and tests/test_section.py holds its netlist and ports.

Findings of the third round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 33

   * - #
     - finding
     - fix
     - covered by
   * - 17
     - The long-channel reference can break the power row.
     - The plain and the long-channel replicas were compared at equal power at fast_hot, 19 mW with the reference branch, and the plain one was chosen.
     - doc/reports/bias-comparison.md (``python -m roblen.bias``) and the power row of the extracted block at the four corners in every ``signoff run`` (doc/reports/block.md).
   * - 18
     - A Bragg frequency just above 60 GHz does not hold the 60 GHz row, and the bandwidth can lie past the sweep.
     - The sp bench extends its sweep to 120 GHz to find the crossing, and the 60 GHz rows are read at fast_cold and fast_hot.
     - tests/test_sp.py (the ideal ladder whose crossing lies past 60 GHz, and a line that stays within 3 dB up to 120 GHz, which fails) and the input_passive and output_passive rows of the extracted block at the four corners.
   * - 19
     - The TopMetal sheet resistance was thought to stay at its typical value.
     - None needed. The locked corners set rsh_tm2 and rsh_tm1.
     - The corner table of signoff/dlc6.limits.toml.
   * - 20
     - One-ended supply rails grade the current along the line.
     - VSS on TopMetal1 and VDDC on TopMetal2 along the axis, widened between the stacks, taken at both ends of the block, with a tap at every section. ``roblen extract`` gives each section's sources and termination a node on the drawn rail and inserts the rail's resistance.
     - tests/test_block.py: the sections' sources lie within 3 mV of the reference's at fast_hot in an .op of the extracted block. The op bench prints source_spread_mv at every corner.
   * - 21
     - Running every bench on the mismatch samples breaks the CI budget.
     - Only sp runs on the 40 samples, and start-up, eye, noise and op at the four corners.
     - signoff/dlc6.limits.toml (the mismatch rows are sp rows) and CI's run time on a clean clone (doc/reports/block.md).
