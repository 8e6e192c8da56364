# roblen

roblen is a Python library of typed layout primitives for the IHP SG13G2 1.2 V NMOS devices, and the blocks that we build from them. The first block is dlc6, a differential NMOS-only distributed loss-compensation line with six sections for the front end of an ADC-based wireline receiver. Each section is a pi of a TopMetal2 line winding between two shunt capacitances, which are mostly the gates of common-source sg13_lv_nmos devices. The drains feed a second winding that is magnetically coupled to the line winding, so at high frequency the drain current is coupled back into the line and makes up for its loss. The review of the design, with every finding and the test or run that covers it, is doc/design_review.rst. The first section's sign-off and coupling runs are in doc/reports/first-section.md, and the inductance model with its checks in doc/reports/inductance.md.

This release holds the primitives and the block dlc6, drawn whole from its sizing with its own bias and supply rails and taken through layout, our own extraction and `signoff`. The arrangement study (doc/reports/arrangement-study.md) chose how the drain windings couple into the line, the bias comparison (doc/reports/bias-comparison.md) chose the replica bias, and `roblen size` wrote the result as designs/dlc6/sizing.json. The benches of the specification run on the extracted block at the four corners and the sp bench on the 40 mismatch samples. The block's design, figures and budgets are in doc/reports/block.md, and what is still open stands in signoff/pending. The next block, flash3, a 3-bit flash quantiser on the line's nodes, has its specification locked in signoff/flash3.limits.toml but is not drawn yet, so every one of its rows, cells and faults stands in signoff/pending.

## Cells

The ports are listed in their schematic order. Their layers and positions as drawn come from `cell.pins()`, and lcsection's are under [Ports as drawn](#ports-as-drawn).

| cell | class | what it is | ports |
|---|---|---|---|
| diffpair | DiffPair | two interdigitated sg13_lv_nmos with dummies in a guard ring, sources on VSS | DA GA DB GB VSS |
| diffpair_split | DiffPair | the same with a source of its own for each device | DA GA SA DB GB SB VSS |
| guardring | GuardRing | closed p+ substrate ring on Activ and Metal1 | VSS |
| ind_octagon, ind_hairpin | CoupledInductor | one-turn TopMetal2 winding in its own IND region | LA LB VSS |
| ind_pair | CoupledInductor | two edge-coupled hairpins with a Metal1 shield | A1 B1 A2 B2 VSS |
| ind_pair_a, ind_pair_a_reversed, ind_pair_c | CoupledInductor | the arrangement study's winding pairs at the sized line's hairpin: 4 um apart, the same with the second winding reversed, and 3 um apart | A1 B1 A2 B2 VSS |
| ind_serpentine | CoupledInductor | a meander winding, kept as a primitive | LA LB VSS |
| rppd_term | RppdTerm | kit rppd with contacts and guard ring | A B VSS |
| mim_array | MimArray | cap_cmim units with shared plates | PLUS MINUS |
| shield | Shield | patterned Metal1 strips tied to VSS | VSS |
| lcsection | LcSection | one differential pi-section of dlc6, half of the device at each end of the line winding | INP INN OUTP OUTN VDDC VSS |
| lcsection_c | LcSection | a section of the chosen arrangement: the whole device at the input end, the drain winding 24 um from the line winding | INP INN OUTP OUTN VDDC VSS |
| mirror, mirror_cc | Mirror | sg13_lv_nmos current mirror: a diode-connected reference (REF) and outputs of a stated width ratio, with dummies and guard ring, plain and in common centroid | REF OUT1 ... VSS |
| diffpair_cc | DiffPair | diffpair in common centroid | DA GA DB GB VSS |
| dlc6 | DistLine (roblen.cells.line) | the block: six sections abutted in the chosen arrangement, the bias, the feeds and the VG decoupling past the output end, and the VSS and VDDC rails | INP INN OUTP OUTN VDD VDDC VSS |
| dlc6_two | DistLine (roblen.cells.line) | the block's first and last sections abutted, without the bias, for the proof that the coupling across sections reaches the simulation | INP INN OUTP OUTN VDDC VSS |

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

### Mismatch run

`make mc` runs the sp and op benches on N fixed-seed mismatch samples of the extracted block at tt through `signoff sim` (N=200 and SEED=1 unless given, CORES=2). `roblen mc` prints the seed first and then, for every figure that the two benches print, its count, minimum, median, maximum, mean and sample standard deviation (ddof = 1, not defined for one sample), and how many samples lie beyond a binding row and beyond a stretch row of signoff/dlc6.limits.toml. A value exactly at a row's limit meets it. The nominal tt run that signoff adds is kept in summary.json and is not counted as a sample.

signoff numbers the samples of seed S from S * 10000 + 1, so SEED=7 runs samples 70001, 70002 and onwards, and two seeds never share a sample. `signoff run` draws with seed 0, whose samples 1 to 40 are those of the mismatch rows. SEED=0 repeats them, and the default SEED=1 draws samples that the sign-off never sees. N must be a whole number from 1 to 1000 and SEED one from 0 to 99999, because signoff folds every other seed onto one of these. Anything else is refused with one line before anything runs. `signoff sim` takes two samples or more, so N=1 runs two and counts the first. A failed run, a sample without command.log, a line of it that does not parse, a sample that lacks a figure that the others print and fewer samples than asked each fail the command with one line.

build/mc holds summary.json (the command, seed, N, commit, every row with its misses, the statistics and every sample's figures), histograms of bw_ghz and conversion_db in 20 equal bins from the least to the greatest sample with the rows' limits drawn, and signoff's own runs. Each picture names the command, N, the seed and the commit, with "+ changes" for a tree that differs from it.

## Characterisation

`make bench CORNER=NAME` runs every bench of the specification (sp, startup, noise, op and eye) on the extracted block at one corner, CORES at a time, and prints each figure beside its row, its limit and its margin, with the figures that no row reads below. NAME is a locked corner (tt, slow_hot, fast_cold, fast_hot) or a section of the kit's cornerMOSlv (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs). A kit section runs at typical resistors and capacitors, 1.2 V and 27 C, and RES=, CAP=, VDD= and TEMP= change any of them, on a locked corner too (`make bench CORNER=slow_hot TEMP=-40`). A resistor corner brings the TopMetal sheet resistances that the locked corners pair with it. The header is written line for line as signoff writes it, and a test holds it to the headers of a signoff run and the op bench at mos_tt to signoff's own run at tt. VDD must lie above 0 V and at most at the 1.5 V maximum drain-source voltage that the kit's cornerMOSlv states, and TEMP from -40 to 125 C, the range of the temperature coefficients in the Process Specification (section 1.2). An unknown name, a supply or temperature outside these and an unknown resistor or capacitor corner each give one line that lists what is allowed and exit 2. A missed binding row exits 1 after the table. The runs, figures.json and table.md are in build/bench/CORNER.

`make crossings` runs the sp bench at the crossings of the locked corners: ss at -40 C and 1.14 V (slow_hot's passives), ff at 125 C and 1.14 V (fast_hot's), mos_ss with bcs resistors and capacitors, and mos_ff with wcs ones. It prints the same table for each and writes build/crossings.

`make datasheet` writes doc/datasheet/dlc6.md, its plots and the Touchstone files of the block at the four corners. It reads a whole `signoff run` of the tree as built now (it refuses a run whose report.json names another build/pex/dlc6.spice or build/gds/dlc6.gds), build/mc from `make mc`, build/crossings, build/bench and, where `make eye` has run, its long eye. It runs sp with VDDC at 0 V and the noise bench from 0.5 to 60 GHz at the four corners and the eye at tt with VDDC on and at 0 V itself, in build/datasheet. Each row's worst is held to signoff's report.json, the Touchstone file's |Sdd21| at 1 GHz to the passband gain row and the noise sweep at 10 GHz to the noise row of the same run, and any difference stops it. tests/test_datasheet.py holds the committed datasheet's table to the report.json and values.csv of the run that made it, copied to tests/fixtures/datasheet.

## Sizing

`roblen size --sections 6 --z0 50 --bw 20e9` sizes the line in the arrangement that the study chose (`--arrangement`, default c_input) for a Bragg frequency of 55 GHz (`--fc`). It solves the hairpin's arm for the section inductance L = 2 Z0/wc, the line winding and its TopMetal1 strap to the next section together, and sets C = 2/(wc Z0) with trim capacitors over the gates, the windings and the wiring. It prints, per section, L, C, R at DC and at the band edge, gm, W, Ls, Rt, both trims and every k with its sign, then the reference's equations as estimates (Z0, wc, Zpi, Av, alpha and the optimum section count, and the compensation gain Ac with its zero and pole), and S11, S22 and ripple of the ideal lossless ladder with half-section ends and the bias feed at the output. `--sweep` runs the six-section line in ngspice, with every coupling of the table and with them zeroed, at slow_hot, fast_cold and fast_hot for Rt of 100, 150 and 200 Ohm. It keeps the termination that the study's rule picks and prints the slow_hot bandwidth with VDDC at 0 V and with W halved. sizing.json holds the inputs, the arrangement, the line's drawn sizes, every section's values and windings, and the coupling table. Each key carries its unit (l_h, c_f, w_m). `--current`, `--reference-ohm` and `--decoupling` set the device current at tt, the bias reference's rppd and the VG decoupling, and `make sizing` gives them the bias comparison's choice.

A zero, negative or garbled section count, impedance or bandwidth, fewer than 2 or more than 40 sections, a bandwidth or Bragg frequency above the highest one that the device and winding capacitance allow, a bandwidth at or above the Bragg frequency, an unknown arrangement and an ngspice failure in the sweep each give one line that names the input and a non-zero exit. sizing.json is written under a temporary name and renamed, so a refusal leaves an earlier file as it was. On commit 35696a4, on an 8-core machine with nothing else running, the nominal command took 1.0 s and the same with `--sweep --jobs 2` took 32 s.

`roblen study` runs the arrangement study: every candidate line (`--arrangements`) at every Bragg frequency (`--fc`) and every locked corner, with the drains on, with every coupling zeroed, with VDDC at 0 V and with W halved. Each run is the sp bench, and for the drains-on line also the op bench, started as `signoff sim` starts them, with the corner's header, in a folder of its own and with one ngspice thread. `make study` writes the tables of doc/reports/arrangement-study-tables.md, and `make sizing` writes designs/dlc6/sizing.json.

## Set-up on a fresh machine

The main job installs what it needs, builds every view from source, draws the block once more from its sizing, runs the own layout check, the tests and the whole sign-off, and then the coupling proofs (`make coupling`):

    bash .ci/run

The tests alone, in a fresh Python environment under build/venv:

    make setup build extract test

Fifteen tests of tests/test_block.py read the extracted block in build/pex/dlc6.spice, so on a fresh clone they fail until `make build extract` has run. On a fresh clone of commit 357e231, pinned to two cores with taskset while other runs shared the machine, `make setup build extract` took 1 min 44 s.

Both need the machine's KLayout, Magic, ngspice and signoff on PATH and the kit under $PDK_ROOT. Every Python package comes from PyPI as named in pyproject.toml, and none needed a substitute. Every make target, and every bench that signoff starts, runs roblen from build/venv. To use the `roblen` command and the Python API by hand, activate it first:

    . build/venv/bin/activate
    roblen build
    roblen show lcsection -o lcsection.png

We timed `make setup` and `make test` on a fresh clone of commit 3e58f60, which holds only the committed files. The machine has 8 cores (Intel Xeon at 2.0 GHz) and other jobs were running, so each step was pinned to two cores with `taskset -c 0,1`. Each ran under `env -i` with an empty HOME, and with PATH and PDK_ROOT only, so pip started with an empty cache. `make setup` took 52 s. `make test`, run straight after it without `make build extract`, took 6 min 14 s and ended with 1646 passed, 1 expected failure and the 15 failures of tests/test_block.py named above.

## Pictures

`roblen show CELL -o FILE.png` draws a cell that `roblen build` has built, from its GDS in the build folder (`--build`, default build), with the kit's layer properties and every hierarchy level shown. The picture is 1200 by 900 pixels unless `--width` and `--height` say otherwise, and each side must lie between 64 and 8000 pixels. A name ending in .png gives a PNG, which carries a Software text chunk that names the command and the cell, and one ending in .jpg or .jpeg gives a JPEG, written by matplotlib at quality 95 with a comment that names the command. Any other suffix is refused. The picture is written under a temporary name and renamed at the end, so a refusal prints one line and leaves any earlier picture in place.

The picture of lcsection was drawn with

    roblen show lcsection -o doc/images/lcsection.png --width 480 --height 1800

![lcsection](doc/images/lcsection.png)

## Tools

| tool | version | used for |
|---|---|---|
| Python | 3.11 | roblen and the benches, with numpy, scipy, scikit-rf, klayout, jinja2, matplotlib and pytest from PyPI |
| KLayout | 0.30 | the kit's PCells (`klayout -zz -r`) and the kit's DRC and LVS decks under signoff |
| Magic | 8.3 | our own extraction of cells with windings (`roblen extract`) |
| ngspice | 45 | benches, with the kit's models |
| signoff | 1.6 | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| xschem | 3.4 | the symbol of dlc6 and the sp testbench as a schematic |

`signoff` is a tool that the project needs and does not contain. `signoff run signoff/dlc6.toml` judges what the build made, and its last line is the verdict. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and only SIGNOFF PASS is signed off. `signoff run signoff/flash3.toml` judges the quantiser in the same way, and until flash3 is drawn it ends SIGNOFF OPEN with every binding row pending. The specifications' corners and rows are locked in signoff/dlc6.limits.toml and signoff/flash3.limits.toml, copies of the team's lock.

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
| eye | runs the 2^15-1 eye on dlc6 with VDDC on and off at the corners of EYE_CORNERS (every locked corner unless given), one after another, each cut into runs of 1024 bits that go CORES at a time (see doc/reports/eye.md) |
| eye-check | runs the 2^15-1 eye on lcsection at tt once whole on one core and once segmented on CORES cores, prints both figures, their differences and wall times, and fails when a difference is out of tolerance (EYE_CHECK=build/benches/eye_check) |
| bench | runs every bench of the specification on the extracted block at one corner and prints each figure with its row and margin (CORNER=tt, RES, CAP, VDD, TEMP, CORES=2) |
| crossings | runs the sp bench on the extracted block at the four crossings of the corners |
| datasheet | writes doc/datasheet/dlc6.md, its plots and Touchstone files from a whole sign-off run and the runs of mc, crossings, bench and eye |
| mc | runs sp and op on N mismatch samples of the extracted block at tt and writes their statistics, histograms and summary.json to build/mc (N=200, SEED=1, CORES=2) |
| study | runs the arrangement study and writes its tables (CORES workers) |
| sizing | writes designs/dlc6/sizing.json with the ngspice sweep |
| xschem | netlists the xschem sp testbench of dlc6 with xschem, runs it in ngspice at tt in build/xschem and prints gain_1g_db and bw_ghz |

## xschem

The sp bench is also drawn in xschem, for work that starts from a schematic. xschem/dlc6.sym is the symbol of dlc6. Its pins are in the order of the ports on the `.subckt` line of spice/dlc6.spice (INP INN OUTP OUTN VDD VDDC VSS), because xschem writes the nets on the instance line in the order of the pins in the symbol file. xschem/dlc6_sp_tb.sch is the same testbench as benches/sp.py. It holds the block as xdut, four 50 Ohm ports behind 1 uF DC blocks, VDD and VDDC at vdd, and a code block with the kit's tt libraries, `.temp 27`, rsh_tm2 and rsh_tm1 at tt, the inductor model, the block's schematic netlist, the K lines and the sweep from 0.1 to 60 GHz. Only xschem's own devices are used, and xschem/xschemrc puts nothing but them and the folder on the library path.

`make xschem` runs xschem/run_sp.py, which:

- holds the symbol's pins to the block's ports,
- writes the K lines of couplings/dlc6.json into dlc6_klines.spice with benches/klines.py, which calls the benches' own k_lines,
- netlists the testbench with `xschem -n -s -q -x -r --rcfile xschem/xschemrc -o build/xschem -N dlc6_sp_tb.spice xschem/dlc6_sp_tb.sch` and checks that the one instance of dlc6 is xdut on the nets inp inn outp outn vdd vddc 0,
- runs the netlist in ngspice with the kit's .spiceinit and one thread, and reduces the sweep with the sp bench's own functions.

The committed files hold no path of this machine. The kit is reached through $PDK_ROOT, which ngspice expands. The inductor model and the block's netlist are named from the project root, which the run's .spiceinit adds to ngspice's sourcepath, and the K lines from the netlist folder. xschem needs the folder .xschem under HOME, and CI starts with an empty HOME, so the target and every test that runs xschem make it first. A missing xschem fails the tests.

We compared the xschem run with the sp bench on the schematic netlist through signoff, on the uncommitted tree on top of 3e58f60. `make xschem` ran in a copy of that tree, and the reference was `signoff sim signoff/dlc6.toml sp --corner tt --schematic`.

| figure | make xschem | signoff sim, schematic, tt |
|---|---|---|
| gain_1g_db | -0.54106 | -0.54106 |
| bw_ghz | 58.4437 | 58.4437 |

Both decks read the same netlist, models and K lines, so they agree to rounding. tests/test_xschem.py holds the xschem run to the signoff figures within 0.01 dB and 0.05 GHz.

The testbench has no sweep past 60 GHz, as the sp bench has for a wider line, so a bandwidth beyond 60 GHz fails the run. It is run at tt only, and a simulation started from xschem's window would lack the run's .spiceinit and its sourcepath.
