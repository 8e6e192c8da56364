# Arrangement study

dlc6 compensates the loss of its line only where the voltage that the drain current induces in the line has a part in phase with the line current. The coupling inside a section does not give that, because the drain current follows the mid-section voltage. The coupling from the drain winding of section i into the line winding of section i+1 can give it. This study ran the six-section differential line in every candidate arrangement, at four Bragg frequencies and the four locked corners, and chose the arrangement and size that `roblen size` wrote as designs/dlc6/sizing.json.

## The line in the study

`roblen study` writes the six-section line as one flat subcircuit and runs it through the project's own sp and op benches, as `signoff sim` starts them. Each run has the corner's header (the kit's cornerMOSlv, cornerRES and cornerCAP sections, temperature, supply, rsh_tm2 and rsh_tm1), a folder of its own and one ngspice thread. The line holds:

- the kit's sg13_lv_nmos, rppd and cap_cmim, in 1 um fingers so that the mirror ratio holds;
- every winding as our inductor2 model with its skin-effect ladder, its lval from the Greenhouse sum over the drawn path;
- a K line for every pair of windings across sections and sides with \|k\| above 0.01, from the drawn paths with their current senses (the bench refuses a deck whose count of K lines differs from the table's);
- a TopMetal1 strap, 8 um wide, from the output lead of Lm(i) to the input lead of Lm(i+1) under Ls(i), as series L (Grover's bar) and R (rsh_tm1, 3700 ppm/K);
- winding capacitance from the extracted windings: 11.6 aF/um2 of TopMetal2 to the shield (ind_pair and lcsection give 11.4 and 11.9 aF/um2 on the outer halves), 30 aF/um between facing arms 4 um apart scaled as the gap to the power -0.8, 5 fF of gate wiring per device end, 10 fF on each drain and 3 fF on each termination. The strap's 23 aF/um2 to Metal1 is an estimate, not an extraction;
- trim capacitors that bring each lead to half a section's C, with the gates counted at 1.5 fF per um;
- the replica bias: VDD through an rppd into a diode-connected reference of one fifth of the line device's width, 2 kOhm rppd feeds to both outputs and 10 pF of cap_cmim on VG. The reference rppd sets 0.85 mA per section and side at tt.

The section is sized as in `roblen size`: L = 2 Z0/wc for Z0 = 50 Ohm is the line winding and its strap together, and the hairpin's arm is solved for it with a span of 40 um and a width of 8 um. W is 10 um per section and side, Rt is 150 Ohm.

## Candidates

| name | placement of W | Lm(i) to Ls(i) | Ls(i) to Lm(i+1) | winding pair cell |
|---|---|---|---|---|
| a | half at each end of Lm(i) | 4 um | 4.6 um, as two abutted LcSections | ind_pair_a |
| a_reversed | as (a), Ls(i) reversed | 4 um | 4.6 um | ind_pair_a_reversed |
| b | all at the input end of Lm(i) | 4 um | 4.6 um | ind_pair_a |
| c | half at each end | 24 um | 3 um | ind_pair_c |
| c_input | all at the input end | 24 um | 3 um | ind_pair_c |

Each name with `_nolast` is the same line without the last section's drain winding, device and termination. Its current is moved to sections 1 to 5 (12 um each), and the trims restore the node capacitance (design review, finding 16). c_input is the study's own suggestion, (b)'s placement with (c)'s winding order. Every candidate uses edge-coupled TopMetal2 hairpins, each in its own IND region.

The winding pairs ind_pair_a, ind_pair_a_reversed and ind_pair_c, at the hairpin of the chosen size, and the chosen arrangement's sections lcsection_c and lcsection_last are cells of signoff/dlc6.toml. `signoff run signoff/dlc6.toml --only drc,lvs,pex`, run on the built views of commit 3bdbae7 with these cells added, passed drc and pex for all 16 cells and lvs for 14. The two cells that failed lvs are guardring and shield, which stand in signoff/pending as 'tool:' rows. The kit's deck extracted one inductor2 for every winding of the new cells. CI runs the same checks on every commit.

## Runs

`roblen study --arrangements a,a_reversed,b,c,c_input,a_nolast,a_reversed_nolast,b_nolast,c_nolast,c_input_nolast --fc 30e9,45e9,60e9,75e9 --jobs 8 --out build/study` on commit 3bdbae7 (`make study CORES=8`) made 592 runs and every figure below. doc/reports/arrangement-study-tables.md was generated from them, with a line for each candidate and size and every figure of every candidate at 60 GHz, for the drains on, the couplings zeroed, VDDC at 0 V and W halved. Three lines could not be drawn at 75 GHz, c_input, b_nolast and c_input_nolast. With the whole device at one end, the input lead already holds 42.7 to 45.7 fF without a trim, above half a section's 42.4 fF.

## What the study shows

The Bragg frequency decides the 60 GHz rows before any arrangement does. At 30 and 45 GHz, the largest \|Sdd11\| or \|Sdd22\| to 60 GHz at fast_cold lies between -0.5 and +0.7 dB for every candidate. b, c_input and their _nolast variants exceed 0 dB at 30 GHz (up to +0.71 dB for b_nolast). At 60 GHz, the worst of them is -7.4 dB, and at 75 GHz it is -15.0 dB. The architecture note predicted this: above fc the line reflects, and the compensation's negative resistance pushes the reflection past 0 dB.

The coupling inside a section costs bandwidth in every arrangement that keeps it strong. At 60 GHz, (a) loses 3.57 GHz at slow_hot against the same line with every coupling zeroed, and (a_reversed) loses 2.54 GHz. Moving Ls(i) next to Lm(i+1), as (c) does, makes k(Ls(i), Lm(i+1)) -0.126 and leaves -0.046 inside the section. With half of W at each end (c), that still adds nothing (-0.26 GHz). With the whole device at the input end (c_input), the drain current leads by half a section more, and the cross-section coupling adds 1.55 GHz. Leaving out the last drain winding adds 0.5 GHz more (c_input_nolast, +2.03 GHz).

At 60 and 75 GHz, the worst margin of every line with the drains on is the power row at fast_hot, 17.77 to 17.90 mW against 20 mW. The bias is the same in every candidate, so these margins differ by a tenth of a milliwatt. The _nolast lines draw 0.13 mW less. Each of their five devices drops more across its Rt, which lowers its VDS, and we take that to be the cause, though no run separated it.

## The choice

The rule is the architecture's. A candidate must hold every binding row that the sp and op benches print at every corner with the drains on. The largest worst margin wins, counted in steps of 1 % of the limit (0.01 dB where the limit is 0 dB). Among equal margins, the one with the largest bandwidth gain at slow_hot wins, and the stretch rows decide between equals. study.choose applies the rule, and tests/test_study.py holds it with unequal values in both orders.

The study chose c_input_nolast at fc = 60 GHz. It was also the largest compensation of all lines that hold the binding rows. The figures of the chosen line, drains on, from the study's run:

| figure | tt | slow_hot | fast_cold | fast_hot | row |
|---|---|---|---|---|---|
| \|Sdd21\| at 1 GHz (dB) | -0.476 | -0.718 | -0.329 | -0.480 | at least -3 |
| bandwidth (GHz) | 66.93 | 60.94 | 69.27 | 68.25 | at least 20 |
| \|Sdd21\| at 20 GHz (dB) | -1.410 | -1.667 | -1.202 | -1.359 | |
| ripple (dB) | 0.467 | 0.474 | 0.436 | 0.439 | at most 1.5 |
| return loss to 15 GHz, in / out (dB) | 24.50 / 20.61 | 22.97 / 20.45 | 25.24 / 19.92 | 26.01 / 21.58 | at least 10 |
| largest \|Sdd11\| / \|Sdd22\| to 60 GHz (dB) | -13.60 / -13.53 | -13.55 / -13.82 | -12.73 / -12.61 | -13.09 / -13.20 | below 0 |
| bandwidth within 2 dB (GHz) | 62.19 | 53.81 | 68.62 | 63.82 | at least 35, stretch |
| power (mW) | 12.55 | 9.28 | 16.80 | 17.77 | at most 20 |

The worst margin is 0.111 of the limit, the power at fast_hot. Every binding row that the study ran holds at every corner. The stability figure asked for, the largest \|Sdd11\| and \|Sdd22\| to 60 GHz at fast_cold, is -12.61 dB. The study did not run the noise and start-up rows, the eye or the mismatch samples, which need the block's own extraction.

## The compensation's worth

At slow_hot the chosen line reaches 60.94 GHz with the table's couplings and 58.91 GHz with every coupling zeroed, a gain of 2.03 GHz, or 3.4 %. \|Sdd21\| at 20 GHz rises by 0.050 dB, from -1.717 to -1.667 dB. No candidate comes near the aim of 20 % more bandwidth inside the binding rows. The largest gain among the lines that hold them is this one. Among all lines, it is +0.95 GHz (3.8 %) for b at 30 GHz, which fails input_passive at fast_cold.

The reason is the line's size. Every line that holds the 60 GHz rows has fc of 60 GHz or more, and its -3 dB point lies near fc at every corner (58.9 to 69.3 GHz for the chosen line at a nominal 60 GHz). The realised Bragg frequency lies somewhat above the nominal one, because the trims are sized on estimated gate and winding capacitance. The line is limited by its Bragg frequency, not by its loss, so compensating the loss cannot move the -3 dB point by a fifth. At 20 GHz the six sections lose only 1.7 dB at slow_hot, and the coupling, with \|k\| = 0.126 between hairpins of 199 pH, adds 0.05 dB of it back. The ideal-winding sketch of the architecture note found 1.4 to 2.8 dB on a 28 GHz line of 0.57 nH sections with \|k\| of 0.15 to 0.3. That line had about twice the mutual inductance and a much larger loss to recover. At 30 GHz here, the same cross-section coupling adds 0.58 dB (c_input_nolast), but that line fails the 60 GHz passive row at fast_cold. What the compensation does buy at 60 GHz is flatness: the bandwidth within 2 dB at slow_hot is 53.81 GHz with the couplings and 48.61 GHz without, and the ripple drops from 0.499 to 0.474 dB.

The reference's equation (7) does not describe this. For the chosen section (L = 265 pH, gm = 6.95 mS, k = -0.126, Z0 = 50 Ohm), `roblen size` prints \|Ac\| = 0.832 at 20 GHz, with the zero at 6.5 THz and the pole at 30 GHz. The equation's pole is the line winding against Z0, and its gain term needs k^2 gm Z0 > 1, here 0.0055. ngspice shows a small gain from the coupling where the equation shows a loss (design review, finding 1).

## The uncompensated states

With VDDC at 0 V, the state that a user can measure, the chosen line reaches 51.78 GHz at slow_hot. That is 7.1 GHz below the couplings-zeroed line, because the channels in triode load the line (design review, finding 13). The study never ranks by it.

With W halved, the line reaches 61.25 GHz at slow_hot, more than with the full device. The trims stay as designed, so halving W takes gate capacitance and the channels' loss off the line. The W-halved fault therefore cannot fail the bandwidth row of 20 GHz, and it stands as a listed miss with this analysis (design review, finding 8). The line was not made lossier to catch it.

## The ends of the line

Lm(1) receives no injection, because no section lies before it. Ls(6) has no next line winding to couple into, so its device only loads n(5) and draws a sixth of the power, about 2.9 mW at fast_hot. At 60 GHz, leaving out the last drain winding and moving its current to sections 1 to 5 raised the slow_hot bandwidth with the drains on for b, c and c_input (by 0.08 to 0.37 GHz), and lowered it for a and a_reversed (by 0.02 and 0.34 GHz). The couplings' worth rose for every arrangement but (a_reversed), by 0.16 to 0.75 GHz. The chosen line's input return loss to 15 GHz is 2.5 to 5.3 dB better than its output return loss at every corner. The output end carries the feed resistors, the last trim of 34.9 fF and no injection from a drain winding beyond it. Both ends keep more than 9 dB of margin.

## The termination

`make sizing CORES=8` on commits a782cd7 and 79ebc93 (`roblen size --sections 6 --z0 50 --bw 20e9 --sweep`), which wrote the same sweep, ran the chosen line with Rt of 100, 150 and 200 Ohm at slow_hot, fast_cold and fast_hot. It kept 200 Ohm by the same rule, because the power at fast_hot is the worst margin and the larger drop over Rt lowers it from 17.77 to 17.52 mW. The bandwidth moved by less than 0.06 GHz over the three. Rt = 100 Ohm gave the lowest ripple at every corner (0.271 dB against 0.541 dB at fast_cold), so it is the choice if the power margin is ever not the worst. With Rt = 200 Ohm the sweep printed 60.92 GHz at slow_hot, 58.95 GHz with the couplings zeroed, 53.12 GHz with VDDC at 0 V and 61.36 GHz with W halved.

## What the study did not do

- It ran a schematic line with capacitance coefficients taken from extracted windings. It did not extract each candidate's full geometry. The strap's inductance is Grover's free-space bar, without the shield's image, and its capacitance is an estimate. The block's extraction replaces both.
- It did not try hairpins nested inside each other, which would give \|k\| near 0.3 but put one IND region inside another. It did not try a gap below 3 um or a larger gm, which the power row leaves no room for.
- The proof that the cross-section coupling reaches `signoff sim` on two abutted sections in the chosen arrangement comes with the block, as does the bias comparison.
