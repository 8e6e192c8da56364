# Benches

The specification's figures come from six command benches in benches/, which signoff starts once per corner and sample. Each writes an ngspice deck, includes the corner's header and the cell's netlist, adds a K line for every pair of the cell's coupling table at the top of the deck, and prints its figures. Before the block was drawn, the benches held one section, lcsection, whose line the bench biases at VG = 0.6 V through 1 mH feeds at the output ends, with VDDC at the corner's supply. A single section is not the block. Its figures show that the benches run on an extracted netlist with kit devices and windings at every corner, and they say nothing yet about whether dlc6 meets its specification.

The inductor model in these runs holds the skin-effect ladder of doc/reports/inductance.md. The first runs of these benches, on commit ee24f02, held the DC resistance only. Against those, the ladder lowered |Sdd21| at 20 GHz by 0.14 to 0.18 dB and raised the bandwidth by 0.4 to 1.0 GHz. The one section is limited by its cut-off, and in the ladder each winding's inductance falls with frequency as the current leaves the middle of the strip, by 6 % at 30 GHz for lcsection's windings (roblen.ladder.impedance), which raises the cut-off by about 3 %. No run separated the two effects.

## One section at four corners

After `bash .ci/run` on a clean clone of commit 875c8fa, each bench ran through `signoff sim signoff/dlc6.toml BENCH -D line=lcsection -D vg=0.6 -j 2 --out build/benches/BENCH`, as `make section` does. The decks and logs are in build/benches/BENCH/spec/BENCH/CORNER/.

| figure | row | tt | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| gain_1g_db (dB) | at least -3 | -0.086 | -0.149 | -0.048 | -0.081 |
| bw_ghz (GHz) | at least 20 | 32.26 | 31.36 | 33.15 | 32.83 |
| ripple_db (dB) | at most 1.5 | 0.227 | 0.242 | 0.220 | 0.256 |
| rl_in_15g_db (dB) | at least 10 | 17.88 | 17.13 | 18.62 | 18.89 |
| rl_out_15g_db (dB) | at least 10 | 16.99 | 16.54 | 17.32 | 17.34 |
| rl_in_60g_db (dB) | at least 0 | 0.354 | 0.309 | 0.413 | 0.432 |
| rl_out_60g_db (dB) | at least 0 | 0.247 | 0.211 | 0.299 | 0.331 |
| bw_1db_ghz (GHz) | at least 35, stretch | 29.90 | 29.05 | 30.71 | 30.30 |
| conversion_db (dB) | at least 20, stretch | 66.0 | 65.8 | 66.4 | 66.8 |
| sdd21_20g_db (dB) | | -0.541 | -0.634 | -0.488 | -0.593 |
| nf_db (dB) | at most 10 | 0.260 | 0.427 | 0.173 | 0.362 |
| late_pp_mv (mV) | at most 1 | 6.4e-6 | 6.3e-6 | 5.7e-6 | 6.3e-6 |
| kick_offset_mv (mV) | at most 5, the bench's own | 0.0076 | 0.0076 | 0.0075 | 0.0075 |
| power_mw (mW) | at most 20 | 1.328 | 1.145 | 1.731 | 3.040 |
| rise_ps (ps), 2^7-1 | at most 24, stretch | 12.44 | 12.77 | 12.10 | 12.23 |
| eye_height_mv (mV) | | 99.07 | 98.36 | 99.50 | 99.12 |
| eye_width_ps (ps) | | 99.99 | 99.99 | 99.99 | 100.00 |

That run was of one section in one whole ngspice run. `make eye` now runs the block, cut into runs of 1024 bits that go side by side (doc/reports/eye.md). The 2^15-1 eye ran by `signoff sim signoff/dlc6.toml eye_long -D line=lcsection -D vg=0.6 -j 4 --out build/benches/eye_long` on another clean clone of 875c8fa after `make setup build extract` (as `make eye` does), with VDDC on and at 0 V:

| figure | tt | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|
| rise_ps (ps) | 12.439 | 12.772 | 12.105 | 12.226 |
| eye_height_mv (mV) | 99.04 | 98.34 | 99.47 | 99.10 |
| eye_width_ps (ps) | 99.99 | 99.99 | 99.99 | 99.99 |
| rise_off_ps (ps), VDDC at 0 V | 12.420 | 12.756 | 12.107 | 12.140 |
| eye_height_off_mv (mV), VDDC at 0 V | 99.05 | 98.34 | 99.48 | 99.10 |

One section barely shapes a 10 Gb/s eye, so the long sequence agrees with the 2^7-1 run within 0.03 mV and 0.001 ps, and turning the drains off moves the rise time by 0.09 ps at most.

The sp bench also ran its 40 mismatch samples at tt. Over the samples the bandwidth lies between 32.24 and 32.28 GHz, the ripple between 0.226 and 0.231 dB, the input return loss to 15 GHz between 17.86 and 17.91 dB, and the output return loss between 16.96 and 17.04 dB. The mode conversion is the only figure that mismatch moves much, from 55.2 to 82.6 dB. At the nominal corners the extracted P and N sides differ slightly, which gives 65 to 66 dB.

Every binding row holds for the one section. The flat bandwidth of 29 to 31 GHz misses the stretch row of 35 GHz, and a single section has no ripple of a line to speak of. The return loss to 60 GHz stays between 0.21 and 0.43 dB, so the one section is passive up to 60 GHz with the drains on, but with little margin. The start-up offsets of about 7.5 uV at the kick come from the 1 mH feeds, which carry about 0.3 uA while the supplies ramp, through the 50 Ohm terminations. The power is that of the two drain pairs at VG = 0.6 V, without the block's mirror.

## Coupling in the simulation

The coupling bench drives the P side of the section between 50 Ohm ports and prints |S21| at 20 GHz three times: with the table's k (-0.148 between Lm and Ls of each side), with k = 0 and with every k reversed. It fails unless the three figures differ by more than 1e-4 dB. From the same clean clone of 875c8fa, `signoff sim signoff/dlc6.toml coupling --out build/benches/coupling` (as `make coupling` does):

| corner | table's k (dB) | k = 0 (dB) | k reversed (dB) |
|---|---|---|---|
| tt | -0.54165 | -0.46614 | -0.45420 |
| slow_hot | -0.63432 | -0.57444 | -0.57652 |
| fast_cold | -0.48935 | -0.39199 | -0.36015 |
| fast_hot | -0.59442 | -0.48191 | -0.43686 |

The three differ at every corner, so the K lines reach the simulation. The order that we expect is that the drawn sense loses against the reversed one, because the term of |S21| that is linear in k is negative for this coupling inside a section. That holds at every corner, and tests/test_bench_section.py holds it at tt on a section that the test draws and extracts. k = 0 need not lie between the two senses, because the term in k squared is negative too, and at slow_hot it outweighs the linear term (the reversed sense is 0.002 dB below k = 0). This agrees with the architecture note's finding that the coupling inside a section does not compensate. The coupling that does, from Ls(i) into Lm(i+1), needs two abutted sections and is the arrangement study's proof.

## Checks against results found another way

Each figure that signoff takes from our benches was compared once with an independent result. The figures below come from the benches run by hand on the test cells, on a clean clone of ee24f02. Most of these cells use an ideal winding, and the pad, the tank and the RC hold none, so the ladder does not move them. The tests named hold the comparisons in CI.

| figure | case | bench | independent result | test |
|---|---|---|---|---|
| bw_ghz | ideal four-section differential ladder, half-section ends, 50 fF between the sides | 24.9607 GHz | 24.9616 GHz from the ABCD cascade of the differential half circuit | test_ladder_against_closed_form |
| rl_in_15g_db | the same ladder | 14.7609 dB | 14.7609 dB from the same cascade; every mixed-mode term within 1e-7 | test_ladder_against_closed_form |
| Sdd11 | the same ladder at 15.005 GHz, where Zpi = Z0/sqrt(1 - (w/wc)^2) equals 50 Ohm | \|Sdd11\| = 1.7e-4 at 15 GHz | zero at 15.005 GHz | test_ladder_matched_where_zpi_meets_the_ports |
| nf_db | matched T pad per side, voltage ratio 2, at 16.85 C | 6.0206 dB | the loss, 6.0206 dB | test_pad_at_290_k_has_its_loss_as_noise_figure |
| nf_db | the same pad at 125 C, source at 290 K | 7.09168 dB | 1 + (L - 1) T/290 K gives 7.09168 dB | test_hot_pad_over_a_source_at_290_k |
| late_pp_mv | 5 GHz tank, -30 mS saturating against 21.5 mS of load | 269.5 mV | 268.8 mV, limit cycle by the describing function | test_growing_tank_fails_the_row |
| late_pp_mv | the same tank at -10 mS | 5.6e-6 mV | below the 1 mV row | test_damped_tank_passes_the_row |
| power_mw | resistors on VDDC and on the fed bias | 1.380 mW | V^2/R, 1.380 mW, and V times I read from the .op output | tests/test_op.py |
| rise_ps | single-pole RC low-pass, RC = 20 ps | 43.955 ps | ln 9 RC = 43.944 ps (2.2 RC = 44 ps) | test_rc_rise_is_2_2_rc |

The tolerances are tight enough that a factor of 2 fails by far: 0.01 GHz on the bandwidth, 1e-4 dB on the printed S-parameter figures, 0.01 dB on the noise figure (a factor of 2 in noise power is 3 dB), 2 % on the limit cycle and 1 % on the rise time. The sp test cell has a capacitor between its sides, so the differential and common modes differ by more than 0.5 in |S21| and a swapped mode index fails. A rise-time test on a waveform whose rise and fall differ catches a measurement of the wrong edge.

## Methods that the figures rest on

- sp reduces the four single-ended ports with scikit-rf's se2gmm. That function pairs neighbouring ports, so the bench orders them INP, INN, OUTP, OUTN before the reduction, and a test on a one-sided stage holds the direction of S21. A magnitude below 1e-6 reads as -120 dB, so a balanced netlist prints a conversion of 120 dB. A line that stays within 3 dB of its 1 GHz value up to 60 GHz fails the run, because its bandwidth lies beyond the sweep.
- noise holds each source resistor at 290 K with dtemp = 16.85 C less the corner's temperature. The resistor's temp parameter does not do this in ngspice 45 (temp = 16.85 gave 317 K at 27 C and at 125 C). The bench reads back the circuit's and each source's temperature and fails when they differ. The load is noiseless.
- startup runs an operating point with the supplies at their value, then the 20 ns transient with uic, supplies ramped from 0 V over 1 ns and the DC blocks started at their operating-point voltage. It probes each gate of the line (the four ports and every other sg13_lv_nmos gate net of the cell) at the 5 ns kick. Its transient runs with abstol = 100 pA. With ngspice's 1 pA the block at the kit's mos_ss section (27 C, 1.2 V, typical passives) cut its steps after about 12 ns, with the line settled to tens of nV, and the run passed the bench's 15-minute time-out (`make bench CORNER=mos_ss` on the uncommitted tree on top of 3e58f60). The same deck with abstol = 100 pA, run alone in ngspice, finished in 51 s. On a clean clone of 357e231 `make bench CORNER=mos_ss` then met every binding row, with a late swing of 6.46e-06 mV. 100 pA is 5 uV across a 50 Ohm port, against the row's 1 mV, and the growing and damped tanks of tests/test_startup.py still fail and pass the row.
- eye aligns the output to the input by cross-correlation, takes the settled one and zero levels from bits that end three equal bits, and averages the 10-90 % rise over every edge from three zeros to three ones. The eye height is the inner opening at the best phase and the width the span of phases over which it stays open.

## Run times

On the clean clone of ee24f02, with the machine shared by other runs and the DC-resistance model:

| run | time |
|---|---|
| one sp run on the extracted section, ngspice alone | 0.5 s |
| `signoff sim` of sp at one corner without samples | 4.1 s |
| sp at four corners and 40 samples, two cores | 36 s |
| startup at four corners, two cores | 18 s |
| 2^7-1 eye at four corners, two cores | 26 s |
| noise, op and coupling at four corners, two cores | 4 to 6 s each |

One sp run on the one-section netlist stays well under its 10 s budget. The block's budgets (sp under 5 s, start-up under 3 min, a 2^7-1 eye under 4 min) can only be measured on the block. The 2^15-1 eye on one section took 61 min for the four corners on four cores on the clean clone of 875c8fa, each corner running VDDC on and then off, 31 and 29 min a run (70 min on the DC-resistance model).

## Not run yet

- The benches on dlc6, whose figures are in doc/reports/block.md.
- The shortest bench at the crossing corners, which is not run yet.
