# Arrangement study

dlc6 compensates the loss of its line only where the voltage that the drain current induces in the line has a part in phase with the line current. The coupling inside a section does not give that, because the drain current follows the mid-section voltage. The coupling from the drain winding of section i into the line winding of section i+1 can give it. This study ran the six-section differential line in every candidate arrangement, at five Bragg frequencies and the four locked corners, and chose the arrangement and size that `roblen size` wrote as designs/dlc6/sizing.json.

## The line in the study

`roblen study` writes the six-section line as one flat subcircuit and runs it through the project's own sp and op benches, as `signoff sim` starts them. Each run has the corner's header (the kit's cornerMOSlv, cornerRES and cornerCAP sections, temperature, supply, rsh_tm2 and rsh_tm1), a folder of its own and one ngspice thread. The line holds:

- the kit's sg13_lv_nmos, rppd and cap_cmim, in 1 um fingers so that the mirror ratio holds;
- every winding as our inductor2 model with its skin-effect ladder, its lval from the Greenhouse sum over the drawn path;
- a K line for every pair of windings across sections and sides with \|k\| above 0.01, from the drawn paths with their current senses (the bench refuses a deck whose count of K lines differs from the table's);
- a TopMetal1 strap, 8 um wide, from the output lead of Lm(i) to the input lead of Lm(i+1) under Ls(i), as series L (Grover's bar) and R (rsh_tm1, 3700 ppm/K);
- the wiring capacitance of the extracted windings and section: 11.34 aF/um2 of TopMetal2 to the shield (the outer halves of ind_pair_a and ind_pair_c), the capacitance between facing arms at 3, 4 and 24 um (34.5, 29.9 and 0.86 aF/um of arm), of which each facing half loses 0.8 to VSS, and from lcsection_c 4.1 fF of trim wiring on each lead, 5.9 fF of gate wiring and 1.0 fF to the drain per device end, 16.6 fF on each drain and 4.0 fF on each termination;
- the strap's 23 aF/um2 to Metal1, twice the TopMetal2 figure because TopMetal1 lies 4.57 um over Metal1 where TopMetal2 lies 9.37 um (Process Specification, section 2.16). No extracted cell holds a strap yet, so this is an estimate;
- trim capacitors that bring each lead to half a section's C, with the gates counted at 1.5 fF per um;
- the replica bias: VDD through an rppd into a diode-connected reference of one fifth of the line device's width, 2 kOhm rppd feeds to both outputs and 10 pF of cap_cmim on VG. The reference rppd sets 0.85 mA per section and side at tt.

tests/test_study.py holds this capacitance model of one section to `roblen extract` of lcsection_c within 5 % on each of the line, drain and termination nets. The section is sized as in `roblen size`. L = 2 Z0/wc for Z0 = 50 Ohm is the line winding and its strap together, and the hairpin's arm is solved for it with a span of 40 um and a width of 8 um. W is 10 um per section and side, and Rt is 150 Ohm.

## Candidates

| name | placement of W | Lm(i) to Ls(i) | Ls(i) to Lm(i+1) | winding pair cell |
|---|---|---|---|---|
| a | half at each end of Lm(i) | 4 um | 4.6 um, as two abutted LcSections | ind_pair_a |
| a_reversed | as (a), Ls(i) reversed | 4 um | 4.6 um | ind_pair_a_reversed |
| b | all at the input end of Lm(i) | 4 um | 4.6 um | ind_pair_a |
| c | half at each end | 24 um | 3 um | ind_pair_c |
| c_input | all at the input end | 24 um | 3 um | ind_pair_c |

Each name with `_nolast` is the same line without the last section's drain winding, device and termination. Its current is moved to sections 1 to 5 (12 um each), and the trims restore the node capacitance (design review, finding 16). c_input is the study's own suggestion, (b)'s placement with (c)'s winding order. Every candidate uses edge-coupled TopMetal2 hairpins, each in its own IND region.

The winding pairs ind_pair_a, ind_pair_a_reversed and ind_pair_c, at the hairpins of the chosen size, and lcsection_c, a section of the chosen arrangement, are cells of signoff/dlc6.toml. In CI they pass drc, lvs and pex with every other cell, and the kit's deck extracts one inductor2 for each of their windings.

## Runs

`roblen study --arrangements a,a_reversed,b,c,c_input,a_nolast,a_reversed_nolast,b_nolast,c_nolast,c_input_nolast --fc 30e9,45e9,55e9,60e9,75e9 --jobs 8 --out build/study --tables doc/reports/arrangement-study-tables.md --detail 55` on commit c81f2a7 (`make study CORES=8`) made 624 runs and every figure below. doc/reports/arrangement-study-tables.md was written by that command. It holds a line for each candidate and size, and every figure of every candidate at 55 GHz for the drains on, the couplings zeroed, VDDC at 0 V and W halved.

Eleven lines could not be drawn, one at 55 GHz, three at 60 GHz and seven at 75 GHz. In each, a lead already holds more than half a section's capacitance without any trim. With the whole device at the input end, that lead carries 15 fF of gates, so c_input reaches 55 GHz but not 60 GHz. At 75 GHz only a, a_reversed and c remain.

## What the study shows

The Bragg frequency decides the 60 GHz rows before any arrangement does. The largest \|Sdd11\| or \|Sdd22\| to 60 GHz, over the four corners, lies between -0.19 and +0.41 dB for the lines at 30 GHz, and b and b_nolast exceed 0 dB there. At 45 GHz it lies between -0.72 and -0.38 dB. At 55 GHz it lies between -7.6 and -4.5 dB, at 60 GHz between -12.2 and -10.0 dB, and at 75 GHz between -15.8 and -13.8 dB. The architecture note predicted this. Above fc the line reflects, and the compensation's negative resistance pushes the reflection toward 0 dB.

The coupling inside a section costs bandwidth in every arrangement that keeps it strong. At 55 GHz, (a) loses 7.11 GHz at slow_hot against the same netlist with every coupling zeroed, (a_reversed) 2.23 GHz and (b) 2.33 GHz. Moving Ls(i) next to Lm(i+1), as (c) does, makes k(Ls(i), Lm(i+1)) -0.131 and leaves -0.049 inside the section. With half of W at each end (c), that still costs 1.50 GHz. With the whole device at the input end (c_input), the drain current leads by half a section more, and the cross-section coupling adds 2.79 GHz.

Leaving out the last drain winding helped b, whose couplings' worth rose by 2.70 GHz at 55 GHz, and c (0.36 GHz). It changed the worth of a and a_reversed by 0.16 GHz or less. c_input_nolast cannot be drawn at 55 GHz, because its 12 um devices overload the input leads.

At 55 GHz and above, the worst margin of every line with the drains on is the power row at fast_hot, 17.77 to 17.90 mW against 20 mW. The bias is the same in every candidate, so these margins differ by a tenth of a milliwatt. The _nolast lines draw 0.12 mW less. Each of their five devices drops more across its Rt, which lowers its VDS, and we take that to be the cause, though no run separated it.

## The choice

The rule is the architecture's. A candidate must hold every binding row that the sp and op benches print, at every corner, with the drains on. The largest worst margin wins, and the worth of the compensation at slow_hot decides between equal margins, then the stretch rows. Margins are in units of each row's limit, and the 0 dB limit of the 60 GHz return-loss rows counts on the 10 dB of their 15 GHz rows, so that a line a fraction of a dB from reflecting everything has little margin. Margins within 0.02 of the best one are equal (0.4 mW of power, 0.2 dB of return loss to 60 GHz), because the study's capacitance and strap estimates move the figures by more than that. study.choose applies the rule, and tests/test_study.py holds it with unequal values in both orders and just inside and outside the tolerance.

The best worst margin was 0.112, the power of the _nolast lines at fast_hot. Within 0.02 of it lay every line at 55, 60 and 75 GHz that could be drawn, and of these c_input at 55 GHz gained the most from its couplings. The figures of the chosen line with the drains on, from the study's run:

| figure | tt | slow_hot | fast_cold | fast_hot | row |
|---|---|---|---|---|---|
| \|Sdd21\| at 1 GHz (dB) | -0.504 | -0.768 | -0.345 | -0.507 | at least -3 |
| bandwidth (GHz) | 58.15 | 54.91 | 62.97 | 58.88 | at least 20 |
| \|Sdd21\| at 20 GHz (dB) | -1.485 | -1.744 | -1.280 | -1.448 | |
| ripple (dB) | 0.491 | 0.488 | 0.467 | 0.470 | at most 1.5 |
| return loss to 15 GHz, in / out (dB) | 24.65 / 23.87 | 23.89 / 22.75 | 25.17 / 23.23 | 25.21 / 24.97 | at least 10 |
| return loss to 60 GHz, in / out (dB) | 7.64 / 7.76 | 8.04 / 7.64 | 7.60 / 8.29 | 7.89 / 8.55 | above 0 |
| bandwidth within 2 dB (GHz) | 49.92 | 45.13 | 58.16 | 50.64 | at least 35, stretch |
| power (mW) | 12.62 | 9.33 | 16.91 | 17.89 | at most 20 |

The worst margin is 0.105 of the limit, the power at fast_hot. Every binding row that the study ran holds at every corner. The stability figure asked for, the largest \|Sdd11\| and \|Sdd22\| to 60 GHz at fast_cold, is -7.60 dB. The study did not run the noise and start-up rows, the eye or the mismatch samples, which need the block's own extraction.

## The compensation's worth

At slow_hot the chosen line reaches 54.91 GHz with the table's couplings and 52.12 GHz with every coupling zeroed, a gain of 2.79 GHz, or 5.4 %. \|Sdd21\| at 20 GHz rises by 0.006 dB. No candidate comes near the aim of 20 % more bandwidth inside the binding rows. The largest gain of any line that holds them was 8.1 %, c_input_nolast at 30 GHz, which held the 60 GHz output row by 0.18 dB at slow_hot.

The reason is the line's size. A line that holds the 60 GHz rows by more than 1 dB has fc of 55 GHz or more, and its -3 dB point then lies near fc (52.1 to 63.0 GHz for the chosen line, with and without the couplings). Such a line is limited by its Bragg frequency, not by its loss, so compensating the loss cannot move the -3 dB point by a fifth. At 20 GHz the six sections lose only 1.7 dB at slow_hot, and the coupling, with \|k\| = 0.131 between hairpins of 223 pH, gives almost none of it back. The ideal-winding sketch of the architecture note found 1.4 to 2.8 dB on a 28 GHz line of 0.57 nH sections with \|k\| of 0.15 to 0.3. That line had about twice the mutual inductance and a much larger loss to recover. At 30 GHz here, the same coupling adds 0.30 dB at 20 GHz (c_input), but that line holds the 60 GHz rows by less than 0.2 dB. What the compensation buys at 55 GHz is flatness near the band edge. The bandwidth within 2 dB at slow_hot is 45.13 GHz with the couplings and 41.98 GHz without.

The reference's equation (7) does not describe this. For the chosen section (L = 289 pH, gm = 5.79 mS, k = -0.131, Z0 = 50 Ohm), `roblen size` prints \|Ac\| = 0.809 at 20 GHz, with the zero at 5.6 THz and the pole at 27.5 GHz. The equation's pole is the line winding against Z0, and its gain term needs k^2 gm Z0 > 1, here 0.0049 (design review, finding 1).

## The uncompensated states

With VDDC at 0 V, the state that a user can measure, the chosen line reaches 47.47 GHz at slow_hot. That is 4.65 GHz below the couplings-zeroed line, because the channels in triode load the line (design review, finding 13). The study never ranks by it.

With W halved, the line reaches 56.65 GHz at slow_hot, more than with the full device. The trims stay as designed, so halving W takes gate capacitance and the channels' loss off the line. The W-halved fault therefore cannot fail the bandwidth row of 20 GHz, and it stands as a listed miss with this analysis (design review, finding 8). The line was not made lossier to catch it.

## The ends of the line

Lm(1) receives no injection, because no section lies before it. Ls(6) has no next line winding to couple into, so its device only loads n(5) and draws a sixth of the power, about 3.0 mW at fast_hot. The study's _nolast variants move that current into sections 1 to 5, and the chosen arrangement could not take them at 55 GHz. The chosen line's input return loss to 15 GHz is 0.2 to 1.9 dB better than its output return loss at every corner. Both ends keep more than 12 dB of margin on the 10 dB rows.

## The termination

`make sizing CORES=8` on commit 35696a4 (`roblen size --sections 6 --z0 50 --bw 20e9 --sweep`) ran the chosen line with Rt of 100, 150 and 200 Ohm at slow_hot, fast_cold and fast_hot, and kept 150 Ohm by the same rule. 100 Ohm fell just outside the tolerance on power (18.10 mW at fast_hot against 17.69 mW for 200 Ohm). Of 150 and 200 Ohm, 150 Ohm gained more from the couplings at slow_hot (2.79 against 2.74 GHz). Rt = 100 Ohm gave the lowest ripple at every corner (0.318 dB against 0.467 dB at fast_cold) and 2.0 GHz less bandwidth at slow_hot. The sweep printed 54.91 GHz at slow_hot, 52.12 GHz with the couplings zeroed, 47.47 GHz with VDDC at 0 V and 56.65 GHz with W halved.

## What the study did not do

- It ran a schematic line with capacitance coefficients taken from extracted cells. It did not extract each candidate's whole line. The strap's inductance is Grover's free-space bar, without the shield's image, and its capacitance is an estimate. The block's extraction replaces both.
- It did not try hairpins nested inside each other, which would give \|k\| near 0.3 but put one IND region inside another. It did not try a gap below 3 um or a larger gm, which the power row leaves no room for.
- The proof that the cross-section coupling reaches `signoff sim` on two abutted sections in the chosen arrangement, and the bias comparison, were run with the block (doc/reports/block.md).
