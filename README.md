# roblen

roblen is a Python library of typed layout primitives for the IHP SG13G2 1.2 V NMOS devices, and the blocks that we build from them. The first block is dlc6, a differential NMOS-only distributed loss-compensation line with six sections for the front end of an ADC-based wireline receiver. Each section is a pi of a TopMetal2 line winding between two shunt capacitances, which are mostly the gates of common-source sg13_lv_nmos devices. The drains feed a second winding that is magnetically coupled to the line winding, so at high frequency the drain current is coupled back into the line and makes up for its loss. The review of the design, with every finding and the test or run that covers it, is doc/design_review.rst. The first section's sign-off and coupling runs are in doc/reports/first-section.md, and the inductance model with its checks in doc/reports/inductance.md.

This release holds the primitives and the block dlc6, drawn whole from its sizing with its own bias and supply rails and taken through layout, our own extraction and `signoff`. The arrangement study (doc/reports/arrangement-study.md) chose how the drain windings couple into the line, the bias comparison (doc/reports/bias-comparison.md) chose the replica bias, and `roblen size` wrote the result as designs/dlc6/sizing.json. The benches of the specification run on the extracted block at the four corners and the sp bench on the 40 mismatch samples. The block's design, figures and budgets are in doc/reports/block.md, and what is still open stands in signoff/pending.

## Cells

The ports are listed in their schematic order. Their layers and positions as drawn come from `cell.pins()`, and lcsection's are under [Ports as drawn](#ports-as-drawn).

| cell | what it is | ports |
|---|---|---|
| diffpair | two interdigitated sg13_lv_nmos with dummies in a guard ring, sources on VSS | DA GA DB GB VSS |
| diffpair_split | the same with a source of its own for each device | DA GA SA DB GB SB VSS |
| guardring | closed p+ substrate ring on Activ and Metal1 | VSS |
| ind_octagon, ind_hairpin | one-turn TopMetal2 winding in its own IND region | LA LB VSS |
| ind_pair | two edge-coupled hairpins with a Metal1 shield | A1 B1 A2 B2 VSS |
| ind_pair_a, ind_pair_a_reversed, ind_pair_c | the arrangement study's winding pairs at the sized line's hairpin: 4 um apart, the same with the second winding reversed, and 3 um apart | A1 B1 A2 B2 VSS |
| ind_serpentine | a meander winding, kept as a primitive | LA LB VSS |
| rppd_term | kit rppd with contacts and guard ring | A B VSS |
| mim_array | cap_cmim units with shared plates | PLUS MINUS |
| shield | patterned Metal1 strips tied to VSS | VSS |
| lcsection | one differential pi-section of dlc6, half of the device at each end of the line winding | INP INN OUTP OUTN VDDC VSS |
| lcsection_c | a section of the chosen arrangement: the whole device at the input end, the drain winding 24 um from the line winding | INP INN OUTP OUTN VDDC VSS |
| mirror, mirror_cc | sg13_lv_nmos current mirror: a diode-connected reference (REF) and outputs of a stated width ratio, with dummies and guard ring, plain and in common centroid | REF OUT1 ... VSS |
| diffpair_cc | diffpair in common centroid | DA GA DB GB VSS |
| dlc6 | the block: six sections abutted in the chosen arrangement, the bias, the feeds and the VG decoupling past the output end, and the VSS and VDDC rails | INP INN OUTP OUTN VDD VDDC VSS |
| dlc6_two | the block's first and last sections abutted, without the bias, for the proof that the coupling across sections reaches the simulation | INP INN OUTP OUTN VDDC VSS |

Every cell is a frozen dataclass whose fields take SI numbers or SPICE strings ("2u", "265p", "1.5k"). A field checks its unit, the kit's minimum and a maximum, and snaps lengths to the 5 nm grid. Each cell writes its own `spice()`, `gds()` and `lef()`, and the schematic is written from the dataclass, apart from the layout. `pins()` lists every port as drawn (below).

```python
from roblen import DiffPair

pair = DiffPair(name="pair", w="10u", l="0.13u", fingers=4)
print(pair.spice())

cell = pair.gds()           # a klayout.db.Cell that holds its own layout
print(cell.name, cell.dbbox())
pair.gds("pair.gds")        # the same cell written to a GDS file

for pin in pair.pins():
    print(pin.name, pin.layer, pin.x, pin.y, pin.width, pin.height)
```

A plain number is in SI units, so `DiffPair(w=10)` asks for 10 m and is refused with the suffixed form in the message ("10u"). Note that SPICE reads M as milli, so a resistance of "1M" is one milliohm; mega is MEG. The upper limits are the kit PCells' own (sg13_lv_nmos at most 10 um per finger, 10 um long and 100 fingers; rppd and cap_cmim at most 1 mm a side) and ours for what the kit does not bound: a winding pair, ring, shield or capacitor array spans at most 1 mm, a guard ring is at most 10 um wide, and a serpentine or array has at most 100 legs, columns or rows. A refusal names the field as the user gave it, also when a part of a larger cell is the one that cannot be drawn (`LcSection(fingers=3)` names fingers and w_device).

## Ports as drawn

`cell.pins()` reads the cell's own port labels and gives, for each, the metal layer and the centre and size of the metal under it, in metres. It draws the cell, or reads it from a GDS that `roblen build` wrote (`pins("build/gds/lcsection.gds")`). A port with several labels has several entries, and a port without a label on metal is an error. The pins of lcsection in um, as `LcSection().pins()` gives them (tests/test_api.py holds this table to the drawing):

| port | layer | x | y | width | height |
|---|---|---|---|---|---|
| INP | TopMetal2 | 5 | 22.775 | 8 | 34.45 |
| INN | TopMetal2 | 5 | -22.775 | 8 | 34.45 |
| OUTP | TopMetal2 | 73 | 22.775 | 8 | 34.45 |
| OUTN | TopMetal2 | 73 | -22.775 | 8 | 34.45 |
| VDDC | Metal3 | 151.25 | 0 | 10.5 | 51.3 |
| VSS | Metal1 | 80 | 189.4 | 162 | 303.2 |
| VSS | Metal1 | 80 | -189.4 | 162 | 303.2 |
| VSS | Metal1 | 5 | 0 | 8.62 | 10.1 |

The line ports are the TopMetal2 leads below the IND regions, the two large VSS pins are the shields under the windings, and the small one is the first pair's guard ring.

## The block

DistLine is the block's cell, made from a sizing by `DistLine.from_sizing()`. Its sections are LcSection cells, identical ones drawn once, placed at the sizing's pitch, and each line winding's output lead is joined to the next section's input lead by a TopMetal1 strap under the drain winding's leads. The strap is a wire in the schematic, so the line winding's model carries the strap's inductance and resistance. VSS runs on TopMetal1 and VDDC on TopMetal2 along the block's axis, widened between the stacks, with a tap at every section and a label at both ends of the block. The bias (LineBias: a Mirror reference, its rppd from VDD and a cap_cmim from VG to VSS) and the two rppd feeds sit past the output end.

    roblen build line --from designs/dlc6/sizing.json -o build/dlc6

writes SPICE, GDS and LEF of every distinct cell of the block, one file each, and the top cell dlc6 that places them. `make line` runs it and merges the GDS files into build/dlc6/dlc6.gds, which equals the dlc6 that `roblen build` draws with every other cell. A missing, empty or garbled sizing, an unknown arrangement, a section count below 2 and an output path that is a file each give one line that names the input, a non-zero exit and no views. `roblen check --gds build/gds/dlc6.gds --cell dlc6 --windings build/windings/dlc6.json` is the own layout check: for every section and side it confirms a closed guard ring round every device group and the Metal1 shield strips under both windings, joined to a substrate tap, and it fails on a ring or strip that is missing or broken, on a section it cannot find and on a GDS it cannot read (`make layout-check`).

## Windings and extraction

A winding is a one-turn TopMetal2 loop in its own IND region, drawn to the custom-inductor rule of the Layout Rules (section 6.12), so that the kit's LVS deck extracts it as an inductor2 and measures its w, s and d. The outer bar overhangs the arms by 1 um, because the deck measures d = 0 on a loop whose leads sit flush with its sides. The schematic line carries the inductance and resistance as lval and rval, not l and r, because signoff compares an instance's l as a device length. models/inductor.spice holds the series L, the DC resistance and a skin-effect ladder of seven R-L sections, and no capacitance. Every resistance of the model follows the corner's rsh_tm2 and 3800 ppm/K. `python -m roblen.ladder models` fits the ladder to R(f) of the drawn strip and writes the model with its weights (models/ladder.json), so neither file is edited by hand. The ladder is fitted for widths from 2 to 50 um, and a winding wider than 50 um is refused.

signoff cannot extract a cell with windings, so `roblen extract` writes its netlist. Magic extracts a copy of the layout in which every winding is cut at its middle, so each half's capacitance lands on its own end node, and the inductor2 instance is inserted between the two ends. Magic extracts the body of each rppd as a node that only capacitors reach, so `roblen extract` moves the body's capacitance to other nets half and half onto the resistor's two ends, and drops its capacitance to the substrate terminal, which the kit's rppd model already holds. It also sets to zero the junction area and perimeter of any MOS terminal to which Magic gave no diffusion of its own. ext2spice would otherwise hand such a terminal the whole Metal1 area of its net, about 49 650 um2 of VSS on a dummy of lcsection. Any other node that only capacitors reach stops the extraction. With these corrections six extracted sections in cascade find their operating point without a shunt resistance or gmin stepping, which a test of the extraction holds. The coupling between windings is not in any netlist that signoff compares. `roblen build` writes a coupling table per cell (couplings/), with every pair whose |k| exceeds 0.01, and the benches add K lines at the top of the deck, matched to the windings by their nets. For the block, `roblen extract --rails` also carries the resistance of the supply rails and of the VG feed. Each section's sources and each termination's VDDC end are moved onto a node of their own on the drawn rail, and the rail's resistance between neighbouring nodes, integrated over its drawn width at tt with the metal's temperature coefficient, is inserted as plain resistors, which signoff counts as wiring. The self inductance and k come from roblen.inductance, Greenhouse's sum over each winding's recorded path with every parallel, collinear and 45-degree pair of runs, and `python -m roblen.layoutsum` prints the same sum taken from each cell's GDS beside it.

## Benches

The benches are signoff command benches in benches/. Each writes an ngspice deck from a jinja2 template in benches/templates, includes signoff's corner header and the cell's netlist, and prints its figures as `name = number`. Every deck carries a K line for each pair of the cell's coupling table, at the top of the deck and matched to the windings by their nets, and a deck whose count of K lines differs from the table's count of pairs is refused. A failed ngspice run, a singular matrix, a missing vector or a line that does not parse fails the bench, and so does a winding whose w lies outside the 2 to 50 um that the model's skin-effect ladder is fitted for. Each ngspice run uses one thread.

| bench | analysis | figures |
|---|---|---|
| sp | `sp` from 0.1 to 60 GHz in 0.1 GHz steps on four single-ended 50 Ohm ports behind 1 uF DC blocks, reduced to mixed mode by scikit-rf and kept as a Touchstone file (sp.s4p) per run. A line whose bandwidth lies past 60 GHz gets a second sweep up to 120 GHz that only bw_ghz and bw_1db_ghz read, `--scale K` multiplies every k of the coupling table by K, and `--vddc off` holds VDDC at 0 V. | gain_1g_db, bw_ghz, ripple_db, rl_in_15g_db, rl_out_15g_db, rl_in_60g_db, rl_out_60g_db, bw_1db_ghz, conversion_db, sdd21_20g_db |
| noise | `noise` of v(outp, outn) over a 100 Ohm differential source held at 290 K (dtemp), noiseless load | nf_db at 10 GHz |
| startup | `op`, then a 20 ns `tran` from 0 V supplies (1 ns ramp) with the DC blocks started at their operating-point voltage, and a 100 mV, 20 ps kick on INP at 5 ns | late_pp_mv, and each gate's offset at the kick (the bench fails above 5 mV) |
| op | `op` | power_mw, and each supply's share; for the block each section's source from the reference's and the largest, source_spread_mv |
| eye | `tran` of a 10 Gb/s PRBS, 200 mV differential, 5 ps edges, 1 ps step | rise_ps, eye_height_mv, eye_width_ps, delay_ps; `_off` figures with VDDC at 0 V |
| coupling | `ac` of the P side between 50 Ohm ports, with the table's k, with k = 0 and with every k reversed | s21_20g_db, s21_20g_k0_db, s21_20g_reversed_db; the bench fails unless the three differ |
| coupling `--rows cross` | `ac` of both sides driven in antiphase, with the table, with only the rows across sections zeroed and with only them reversed | sdd21_20g_db, sdd21_20g_cross0_db, sdd21_20g_cross_reversed_db; the bench fails unless they fall in the order of `--order` |

The benches hold the cell that [vars] line names in signoff/dlc6.toml, the block dlc6 by default. The block biases its own line from VDD (`vg = "block"`). A cell without a mirror, such as lcsection, needs the bench to feed its gate bias through 1 mH feeds at the output ends, so `make section` runs every bench at every corner with `-D line=lcsection -D vg=0.6`. The run times are in doc/reports/benches.md.

Each figure was compared at one point with a result found another way:

| figure | independent result | test |
|---|---|---|
| the mixed-mode S-parameters and bandwidth | an ideal four-section ladder with half-section ends, solved by ABCD matrices, and \|Sdd11\| = 0 where Zpi meets the ports | tests/test_sp.py |
| nf_db | a matched resistive pad, whose noise figure equals its loss at 290 K, and 1 + (L - 1) T / 290 K at 125 C | tests/test_noise.py |
| late_pp_mv | a tank with a negative conductance grows past 1 mV (its limit cycle by hand within 2 %), a damped one stays below | tests/test_startup.py |
| power_mw | V times I read from the .op output, and V^2/R by hand | tests/test_op.py |
| rise_ps | a single-pole RC low-pass, 2.2 RC; a waveform whose rise and fall differ catches a swapped edge | tests/test_eye.py |

## Sizing

`roblen size --sections 6 --z0 50 --bw 20e9` sizes the line in the arrangement that the study chose (`--arrangement`, default c_input) for a Bragg frequency of 55 GHz (`--fc`). It solves the hairpin's arm for the section inductance L = 2 Z0/wc, the line winding and its TopMetal1 strap to the next section together, and sets C = 2/(wc Z0) with trim capacitors over the gates, the windings and the wiring. It prints, per section, L, C, R at DC and at the band edge, gm, W, Ls, Rt, both trims and every k with its sign, then the reference's equations as estimates (Z0, wc, Zpi, Av, alpha and the optimum section count, and the compensation gain Ac with its zero and pole), and S11, S22 and ripple of the ideal lossless ladder with half-section ends and the bias feed at the output. `--sweep` runs the six-section line in ngspice, with every coupling of the table and with them zeroed, at slow_hot, fast_cold and fast_hot for Rt of 100, 150 and 200 Ohm. It keeps the termination that the study's rule picks and prints the slow_hot bandwidth with VDDC at 0 V and with W halved. sizing.json holds the inputs, the arrangement, the line's drawn sizes, every section's values and windings, and the coupling table. Each key carries its unit (l_h, c_f, w_m). `--current`, `--reference-ohm` and `--decoupling` set the device current at tt, the bias reference's rppd and the VG decoupling, and `make sizing` gives them the bias comparison's choice.

A zero, negative or garbled section count, impedance or bandwidth, fewer than 2 or more than 40 sections, a bandwidth or Bragg frequency above the highest one that the device and winding capacitance allow, a bandwidth at or above the Bragg frequency, an unknown arrangement and an ngspice failure in the sweep each give one line that names the input and a non-zero exit. sizing.json is written under a temporary name and renamed, so a refusal leaves an earlier file as it was. On commit 35696a4, on an 8-core machine with nothing else running, the nominal command took 1.0 s and the same with `--sweep --jobs 2` took 32 s.

`roblen study` runs the arrangement study: every candidate line (`--arrangements`) at every Bragg frequency (`--fc`) and every locked corner, with the drains on, with every coupling zeroed, with VDDC at 0 V and with W halved. Each run is the sp bench, and for the drains-on line also the op bench, started as `signoff sim` starts them, with the corner's header, in a folder of its own and with one ngspice thread. `make study` writes the tables of doc/reports/arrangement-study-tables.md, and `make sizing` writes designs/dlc6/sizing.json.

## Set-up on a fresh machine

The main job installs what it needs, builds every view from source, draws the block once more from its sizing, runs the own layout check, the tests and the whole sign-off, and then the coupling proofs (`make coupling`):

    bash .ci/run

The tests alone, in a fresh Python environment under build/venv:

    make setup test

Both need the machine's KLayout, Magic, ngspice and signoff on PATH and the kit under $PDK_ROOT. Every Python package comes from PyPI as named in pyproject.toml, and none needed a substitute. Every make target, and every bench that signoff starts, runs roblen from build/venv. To use the `roblen` command and the Python API by hand, activate it first:

    . build/venv/bin/activate
    roblen build
    roblen show lcsection -o lcsection.png

## Pictures

`roblen show CELL -o FILE.png` draws a cell that `roblen build` has built, from its GDS in the build folder (`--build`, default build), with the kit's layer properties and every hierarchy level shown. The picture is 1200 by 900 pixels unless `--width` and `--height` say otherwise, and each side must lie between 64 and 8000 pixels. The PNG carries a Software text chunk that names the command and the cell. The picture is written under a temporary name and renamed at the end, so a refusal prints one line and leaves any earlier picture in place.

The picture of lcsection was drawn with

    roblen show lcsection -o doc/images/lcsection.png --width 480 --height 1800

![lcsection](doc/images/lcsection.png)

## Tools

| tool | version | used for |
|---|---|---|
| Python | 3.11 | roblen and the benches, with numpy, scipy, scikit-rf, klayout, jinja2 and pytest from PyPI |
| KLayout | 0.30 | the kit's PCells (`klayout -zz -r`) and the kit's DRC and LVS decks under signoff |
| Magic | 8.3 | our own extraction of cells with windings (`roblen extract`) |
| ngspice | 45 | benches, with the kit's models |
| signoff | 1.6 | the project's sign-off; only a last line of SIGNOFF PASS is signed off |

`signoff` is a tool that the project needs and does not contain. `signoff run signoff/dlc6.toml` judges what the build made, and its last line is the verdict. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and only SIGNOFF PASS is signed off. The specification's corners and rows are locked in signoff/dlc6.limits.toml, a copy of the team's lock.

## Make targets

| target | what it does |
|---|---|
| setup | makes build/venv with Python 3.11 and installs roblen with its test dependencies |
| build | draws every cell into build/gds, build/spice, build/lef, build/windings, build/couplings and build/rails |
| views | copies the built SPICE, LEF and coupling tables into the committed spice/, lef/ and couplings/ |
| extract | writes build/pex/CELL.spice for every cell with windings, with the rails' resistance for the block |
| line | draws dlc6 from designs/dlc6/sizing.json into build/dlc6, one file a cell, and merges them into build/dlc6/dlc6.gds |
| layout-check | runs the own layout check on dlc6 and dlc6_two |
| test | runs pytest |
| signoff | runs the whole sign-off |
| coupling | runs the coupling bench on lcsection (the table's k, k = 0 and every k reversed) and on dlc6_two (only the rows across sections zeroed and reversed) at every corner |
| section | runs sp, noise, startup, op and eye on one section at every corner, on the views that build and extract wrote (LINE=lcsection, VG=0.6, CORES=2) |
| eye | runs the 2^15-1 eye with VDDC on and off at every corner (LINE and VG as for section) |
| study | runs the arrangement study and writes its tables (CORES workers) |
| sizing | writes designs/dlc6/sizing.json with the ngspice sweep |
