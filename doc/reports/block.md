# dlc6 as drawn

dlc6 is drawn whole from designs/dlc6/sizing.json by DistLine: six LcSections in the chosen arrangement c_input, abutted at a pitch of 143 um with the P side above the axis and the N side mirrored below it. Each section holds one sg13_lv_nmos of 10 um (ten fingers of 1 um) per side at the input end of its line winding, and its drain winding lies 3 um from the next section's line winding, into which it couples (k = -0.104 in the drawn current senses). A TopMetal1 strap under the drain winding's leads joins each line winding's output lead to the next input lead. The bias, the two 2 kOhm rppd feeds and the VG decoupling sit past the output end. The block measures 897 um by 449 um (`roblen show dlc6 -o doc/images/dlc6.png --width 1800 --height 900` on commit f9bcc11).

![dlc6](../images/dlc6.png)

## Ports

The pins as drawn, from `DistLine.pins()` on the built GDS of commit f9bcc11, in um. VSS and VDDC are labelled at both ends of their rails, and either label names the whole rail.

| pin | layer | x | y | width | height | function |
|---|---|---|---|---|---|---|
| INP | TopMetal2 | 5.00 | 22.40 | 8.00 | 35.20 | differential input, AC-coupled off the block |
| INN | TopMetal2 | 5.00 | -22.40 | 8.00 | 35.20 | |
| OUTP | TopMetal2 | 768.00 | 29.45 | 8.00 | 21.11 | differential output into 100 Ohm |
| OUTN | TopMetal2 | 768.00 | -29.45 | 8.00 | 21.11 | |
| VDD | Metal2 | 889.62 | 25.38 | 3.00 | 3.00 | 1.2 V, the bias reference |
| VDDC | TopMetal2 | 442.68 | 0.00 | 897.35 | 29.00 | 1.2 V, compensation drains; 0 V gives the uncompensated line |
| VSS | TopMetal1 | 442.68 | 0.00 | 897.35 | 29.00 | substrate, shields and sources |

## Bias

The line is biased from its output end. A diode-connected sg13_lv_nmos of 2 um (two 1 um fingers, drawn by Mirror with dummies and its guard ring) takes its current from VDD through a 2414 Ohm rppd, and its VG reaches the line's gates through the two feeds and the line windings. The reference is a fifth of a line device, so each line device carries five times its current.

The plain and the long-channel replicas were compared at equal power at fast_hot, 19 mW with the reference branch included, with a fixed VG of 0.7882 V as the reference point, which gives the design's 0.918 mA at tt (doc/reports/bias-comparison.md, `python -m roblen.bias --jobs 3 --out build/bias --table doc/reports/bias-comparison.md` on commit 813f2f2). The table below is taken from it, on the schematic-level line of the study.

| scheme | current per device at tt (mA) | power tt / fast_hot (mW) | bw slow_hot (GHz) | worth slow_hot (GHz) | ripple fast_cold / fast_hot (dB) | largest \|Sdd11\| fast_cold / fast_hot (dB) |
|---|---|---|---|---|---|---|
| fixed VG | 0.918 | 13.22 / 21.18 | 55.23 | +3.06 | 0.473 / 0.483 | -7.73 / -7.96 |
| plain, 1:5 | 0.918 | 13.42 / 19.00 | 55.20 | +2.95 | 0.474 / 0.475 | -7.73 / -8.01 |
| plain, 1:10 | 0.925 | 13.43 / 19.00 | 55.21 | +2.97 | 0.475 / 0.475 | -7.72 / -8.01 |
| long, 0.26 um | 0.737 | 10.82 / 19.00 | 55.11 | +2.67 | 0.448 / 0.475 | -7.90 / -8.01 |
| long, 0.5 um | 0.644 | 9.42 / 18.99 | 55.05 | +2.51 | 0.432 / 0.475 | -8.02 / -8.01 |
| long, 1 um | 0.586 | 8.61 / 18.99 | 55.00 | +2.39 | 0.421 / 0.475 | -8.10 / -8.01 |

A longer reference narrows the spread of gm from fast_cold to slow_hot (1.74 to 1.30), but its current rises when hot, so at equal power at fast_hot it runs less current at every other corner and gives up 0.3 to 0.6 GHz of worth at slow_hot. Its gains at fast_cold, 0.05 dB less ripple and 0.4 dB less reflection, are small, and at fast_hot the schemes are equal. We therefore build the plain replica. Every replica holds every binding row, and the study's rule would take 1:10 by 0.02 GHz of worth, which lies below what the schematic model resolves. We build 1:5, because a reference of one 1 um finger is the worst matched and cannot be drawn in common centroid. Its rppd of 2414 Ohm and the resulting 0.918 mA at tt are the inputs of `make sizing`. The fixed VG that gives the same current at tt draws 21.18 mW at fast_hot and would fail the power row.

The VG decoupling is 0.2 pF, which with the rppd gives a time constant of about 0.5 ns. With 10 pF the reference node charges through the rppd in about 24 ns, and in a sign-off run before the change the start-up bench found VG 347 mV from its operating point at the 5 ns kick, so the line it kicked was not yet biased. With 0.2 pF every gate lies within 0.3 uV of its operating point at the kick.

## Supply rails

VSS runs on TopMetal1 and VDDC on TopMetal2 along the axis, under and over each other, and both are taken at both ends of the block. The spine of each is as wide as the gate stacks allow (6.3 um and 5.6 um), and VSS widens to 29 um wherever no stack is near. Every section has a VSS stack beside its device ring and a VDDC stack on its Metal3 riser, and the reference has its own VSS stack. `roblen extract --rails` puts each section's sources and terminations on a node of their own and inserts the drawn rail's resistance between them, at tt with the metal's temperature coefficient. The table is `DistLine.rails()` of the block of commit f9bcc11.

| rail | between | resistance at tt (mOhm) |
|---|---|---|
| VSS | input end to section 1 | 5.7 |
| VSS | section 1 to 2, and 2 to 6 each | 119.4, 107.5 |
| VSS | section 6 to the reference, the reference to the output end | 134.1, 53.7 |
| VDDC | input end to section 1 | 169.3 |
| VDDC | section to section | 189.0 |
| VDDC | section 6 to the output end | 92.0 |
| VG feed | each feed resistor to the bias, Metal4 | 3520 |

## Node capacitance

Each line node's capacitance in the extracted netlist of commit f9bcc11 (`make extract`), counted as the sizing counts it: every capacitor to another net, the trims by their area and edge, and the gates at 1.5 fF per um. tests/test_block.py holds every node within 5 % of its target.

| node | wiring (fF) | trims (fF) | gates (fF) | total (fF) | target (fF) | error (%) |
|---|---|---|---|---|---|---|
| INP | 33.3 | 12.3 | 15.0 | 60.6 | 57.9 | +4.6 |
| NP1 to NP5 | 74.4 | 27.6 | 15.0 | 117.0 | 115.7 | +1.1 |
| OUTP | 28.4 | 29.4 | 0.0 | 57.8 | 57.9 | -0.1 |

The N side is the same to 0.1 fF. The first extraction put the output ports at +9.2 % and the inputs at +5.4 %. Two causes were mended: the trims were sized by area alone, though cap_cmim adds 40 aF per um of edge, and the feed resistors' route and contact add 4.7 fF to each output lead, which the study's capacitance model now holds (FEED_WIRING_F).

## The specification at four corners

Every row on the extracted block, from `signoff run signoff/dlc6.toml` in `.ci/run` on a clean clone of commit 2c0ee4f (two cores, empty HOME): drc, lvs, pex, lef and every binding row pass, and the run ends SIGNOFF OPEN on the two lvs rows of signoff/pending that signoff cannot judge (guardring and shield, which hold no device). The margin is the distance from the limit at the worst corner.

| row | limit | tt | slow_hot | fast_cold | fast_hot | worst margin |
|---|---|---|---|---|---|---|
| passband_gain | at least -3 dB | -0.54 | -0.84 | -0.36 | -0.52 | 2.16 dB |
| bandwidth | at least 20 GHz | 45.77 | 39.75 | 51.14 | 46.37 | 19.75 GHz |
| ripple | at most 1.5 dB | 0.76 | 0.75 | 0.74 | 0.74 | 0.74 dB |
| input_match | at least 10 dB | 24.48 | 22.73 | 24.19 | 25.85 | 12.73 dB |
| output_match | at least 10 dB | 20.09 | 19.84 | 19.29 | 20.68 | 9.29 dB |
| input_passive | at least 0 dB | 1.40 | 1.50 | 1.32 | 1.57 | 1.32 dB |
| output_passive | at least 0 dB | 3.17 | 3.17 | 3.15 | 3.60 | 3.15 dB |
| startup | at most 1 mV | 7.5e-06 | 1.3e-05 | 2.3e-05 | 1.1e-05 | 1.00 mV |
| noise_figure | at most 10 dB | 1.23 | 1.93 | 0.82 | 1.53 | 8.07 dB |
| power | at most 20 mW | 13.37 | 9.85 | 17.94 | 18.88 | 1.12 mW |
| bandwidth_1db (stretch) | at least 35 GHz | 29.14 | 27.47 | 37.47 | 29.72 | -7.53 GHz |
| rise_time (stretch) | at most 24 ps | 13.39 | 13.67 | 13.02 | 13.20 | 10.33 ps |
| area (stretch) | at most 450000 um2 | 403099 | | | | 46901 um2 |

The power at tt, 13.37 mW, lies within the 14 mW budget. The return loss to 60 GHz binds: 1.32 dB at the input at fast_cold, which is the reflection near the line's Bragg frequency discussed under Compensation. The one stretch row that is missed, the +/-1 dB bandwidth, stands in signoff/pending with its figure.

## Mismatch

The sp bench on the 40 fixed-seed mismatch samples at tt, in the same run.

| row | limit | least | mean | greatest | standard deviation |
|---|---|---|---|---|---|
| bandwidth_mc | at least 20 GHz | 45.69 | 45.81 | 45.94 | 0.064 |
| ripple_mc | at most 1.5 dB | 0.758 | 0.765 | 0.772 | 0.0038 |
| input_match_mc | at least 10 dB | 24.33 | 24.45 | 24.59 | 0.065 |
| output_match_mc | at least 10 dB | 19.98 | 20.10 | 20.20 | 0.055 |
| mode_conversion_mc (stretch) | at least 20 dB | 57.30 | 66.16 | 81.26 | 5.53 |

## Compensation

The compensation's worth is the extracted block with its drains biased against the same netlist with every coupling of the table set to zero (the sp bench's `--scale 0`). VDDC at 0 V is the state that a user can measure (`--vddc off`); there the channels are on and the drain loops close through Rt, so it is no passive line. Every run is `benches/sp.py dlc6` on the extracted block of commit f9bcc11 with the corner's header.

| corner | bw on (GHz) | bw zeroed (GHz) | worth (GHz) | bw 1 dB on (GHz) | bw 1 dB zeroed (GHz) | bw VDDC 0 V (GHz) | bw 1 dB VDDC 0 V (GHz) |
|---|---|---|---|---|---|---|---|
| tt | 45.77 | 41.41 | +4.36 | 29.14 | 27.43 | 39.36 | 30.71 |
| slow_hot | 39.75 | 38.44 | +1.31 | 27.47 | 27.38 | 37.32 | 28.87 |
| fast_cold | 51.14 | 46.85 | +4.29 | 37.47 | 29.14 | 41.70 | 33.55 |
| fast_hot | 46.37 | 41.90 | +4.47 | 29.72 | 27.89 | 39.43 | 30.69 |

At slow_hot, where the bandwidth row binds, the coupling adds 1.31 GHz to the -3 dB bandwidth and 0.09 GHz to the +/-1 dB one. The coupling also lifts the return loss to 60 GHz, from 1.11 to 1.50 dB at the input at slow_hot. Against VDDC at 0 V the drains-on line gains 2.42 GHz of -3 dB bandwidth at slow_hot, but its +/-1 dB bandwidth is 1.40 GHz lower. We have not analysed why.

### The study's line and the drawn one

The sizing's sweep (`make sizing` on the tree of commit f9bcc11, whose result is the committed designs/dlc6/sizing.json) gave this line 55.2 GHz at slow_hot and a return loss to 60 GHz of 7.7 dB at fast_cold. The extracted block reaches 39.75 GHz and 1.32 dB in the CI run of commit 2c0ee4f. Its node capacitances match the sizing within 5 %, and its line windings carry 299.4 pH with the strap against the sizing's 289.4 pH, so the difference lies in where the capacitance sits. In the study the strap is a series inductance between two nodes, the output lead of Lm(i) with its trim and the input lead of Lm(i+1) with the device, each holding half of the node's capacitance. In the extracted netlist the strap is a wire, so both halves share one node and the strap's inductance lies in the line winding's model ahead of it. That ladder has a Bragg frequency of 1/(pi sqrt(LC)) = 53.8 GHz with L = 299.4 pH and C = 117.0 fF, while the study's line of split sections held 7.7 dB of return loss up to 60 GHz. The layout has the split of the study, so we expect the drawn line to do better than its extracted figures. That is reasoned from the two netlists and was not simulated. An extraction that keeps the strap's inductance between the two leads needs an element there that the schematic and signoff's pex can both hold, and no kit device serves.

## Sources along the rails

The op bench prints each section's source from the reference's in the extracted block, in the same run. The largest distance is 1.60 mV at fast_hot, in section 4, against the 3 mV that the rails were sized for, and tests/test_block.py holds it.

| corner | tt | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|
| largest source offset (mV) | 0.87 | 0.92 | 0.84 | 1.60 |

## Coupling across sections

The coupling_two bench runs `benches/coupling.py --rows cross` on dlc6_two, the block's first and last sections abutted, through `signoff sim` in `make coupling` of the same CI run. It zeroes and then reverses only the rows between windings of different sections and fails unless |Sdd21| at 20 GHz falls in the order that the study predicts. We ran the same on the whole block by hand (`benches/coupling.py dlc6 --rows cross --vg block` on the extracted block of commit f9bcc11).

| corner | dlc6_two with the table (dB) | cross rows zeroed | cross rows reversed | dlc6 with the table (dB) | cross rows zeroed | cross rows reversed |
|---|---|---|---|---|---|---|
| tt | -0.5679 | -0.5758 | -0.5897 | -2.0645 | -2.1171 | -2.1939 |
| slow_hot | -0.6582 | -0.6601 | -0.6677 | -2.3441 | -2.3600 | -2.4009 |
| fast_cold | -0.4980 | -0.5119 | -0.5321 | -1.8354 | -1.9265 | -2.0398 |
| fast_hot | -0.5604 | -0.5714 | -0.5889 | -2.0087 | -2.0692 | -2.1542 |

The order holds at every corner. Two sections hold one row across sections a side (k = -0.104), so their margin is small: 0.0019 dB at slow_hot, against the bench's resolution of 1e-4 dB.

## Faults

| fault | patch | result |
|---|---|---|
| guard ring of section 3's pair dropped | tests/faults/ring_dropped.patch | caught by the own layout check ("has no closed guard ring") in every CI run |
| section 3's P line winding opened at its strap | tests/faults/line_open.patch | caught by passband_gain: -6.88 dB at slow_hot, -6.40 to -6.88 dB at the four corners |
| section 3's P termination shorted | tests/faults/rt_shorted.patch | listed miss: input_passive 1.45 dB and input_match 22.8 dB at their worst corners |
| every compensation device at half W | tests/faults/w_halved.patch | listed miss: 44.79 GHz at slow_hot against 39.75 GHz |

The shorted termination leaves eleven damped drain windings and the line's own loss, and even with every termination of one side or of both sides shorted in the netlist by hand, the return loss to 60 GHz stays at 1.33 dB or more. Halving W lightens the gates' load on the line more than it weakens the compensation, so the bandwidth rises. Neither design is made weaker to catch them, and both stand in signoff/pending with their figures. The figures of the two misses come from copies of the tree of commit f9bcc11 with the patch applied, built with `make build extract` and run through the sp bench under `signoff`, outside CI. The two caught faults are planted again in every `signoff run`, and the line_open figures are those of the CI run of commit 5415a5a.

## Budgets

Measured on an 8-core machine with nothing else running, on the extracted block of commit f9bcc11 at tt unless named, one ngspice thread a run.

| item | budget | measured |
|---|---|---|
| one sp run (the whole bench, 0.1 to 60 GHz and the sweep past it) | under 5 s | 2.7 s |
| one 20 ns start-up run | under 3 min | 82 s at tt, 99 s at slow_hot |
| one 2^7-1 eye run, drains on | under 4 min | 69 s at tt, 54 s at slow_hot |
| build of dlc6 from sizing.json (`roblen build --only dlc6`, a fresh process) | under 60 s | 7.0 s, and 7.3 s for `roblen build line` |
| the whole `.ci/run` on two cores | under 60 min | 16 min 9 s on commit 5415a5a, with the line_open fault planted and run again |
| area | 450000 um2 (stretch) | 403099 um2 |
| power | 20 mW at fast_hot, 14 mW at tt | 18.88 mW and 13.37 mW |

Every kit device is drawn by one KLayout run for every distinct set of parameters of the whole block, before any part is drawn, which brought the build from 48 s to 7 s.
