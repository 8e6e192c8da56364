# The long eye in segments

A 2^15-1 eye in one ngspice run takes about half an hour on one section and, at 0.4 to 0.5 s of CPU a bit, about four hours a drain state on the block. The line forgets its input within a few hundred picoseconds, so the eye bench (benches/eye.py) can cut the sequence into runs that simulate side by side and are joined into one waveform.

## Design

The bench simulates the same stream as the whole run: 8 bits before the 32767 analysed bits and 6 after them. `--segments N` splits the analysed bits evenly into N parts, and `--segment-bits B` into parts of at most B bits. The first run starts at bit 0, as the whole run does. Every later run starts a lead-in of 16 bits (`--lead-in`) before its own part, and every run but the last goes on 4 bits past its part, so that neighbouring runs overlap. Each run is a deck of its own in RUN/eye_STATE/segment_NNN/, with a copy of the run folder's .spiceinit, and its stimulus starts from 0 V as the whole run's does. The runs go `--jobs` at a time with one ngspice thread each, and with `--vddc both` the runs of both drain states share them.

The join takes from each run the bits of its own part, in the stream's time. The analysis (line_delay, rise_time, eye) then reads the joined waveform unchanged, and the figures keep their names (rise_ps, eye_height_mv, eye_width_ps, delay_ps and the `_off` figures). Without `--segments` or `--segment-bits` the bench runs the whole stream in one deck as before. The eye row of the sign-off (eye.rise_ps at PRBS 7 in CI) is therefore unchanged.

| option | what it sets | accepted |
|---|---|---|
| `--segments N` | runs that the analysed bits are cut into (1 is the whole run) | 1 up to the analysed bits, with parts no shorter than the lead-in |
| `--segment-bits B` | analysed bits a run, in place of `--segments` | 1 or more |
| `--lead-in BITS` | bits simulated before each later run's part | 0 or more, 16 by default |
| `--jobs J` | ngspice runs at a time | 1 or more, 1 by default |
| `--against-whole` | runs the whole stream first, one ngspice run at a time, then the segmented one, and compares them | two or more segments |

A run that fails fails the bench with one line that names it, such as `eye bench: segment 3 of 32 (bits 2055 to 3079), VDDC on: ngspice wrote no ...`. An ngspice error, a missing waveform and a waveform that stops short all count. The runs not yet started are then cancelled, and the bench waits for those already running.

## Settling check

Over each join, the lead-in of the later run covers the last bits of the run before. The two are compared from the later run's start to the end of the earlier one, less the earlier run's last bit, because its stimulus lacks the edge that may follow and the output starts to move before that edge's delay has passed. With the defaults this is 19 bits, the 16 of the lead-in and 3 past the join. Both waveforms are resampled at 200 points a bit through cubic splines. A straight line between the 1 ps steps is off by up to about 30 uV where the output rings, which would hide the differences that the check looks for.

The mean difference over the last bit of the overlap is the later run's offset (see the DC blocks below). The later run has settled from the last point at which it lies more than 10 uV from the earlier run plus that offset. The 10 uV is a tenth of the 0.1 mV that the eye height is held to. The bench fails when the settling ends after the lead-in, and says how long it took, or when the two runs are still apart at the end of the overlap, and then says that the settling is longer than the overlap. Every count is fixed, and no limit depends on run time.

The settling on the block at PRBS 7 came from `benches/eye.py dlc6 --prbs 7 --segments 3 --jobs 2 --vddc both --against-whole`, run at each corner with the corner's header and netlist from `signoff sim signoff/dlc6.toml op --corner CORNER` in the environment that signoff gives a bench, on the uncommitted tree on top of d66bff9:

| corner | settling, VDDC on (ps) | settling, VDDC at 0 V (ps) | offset, largest (uV) | joined against whole, largest (uV) |
|---|---|---|---|---|
| tt | 449.0 | 380.0 | 0.16 | 0.15 |
| slow_hot | 372.0 | 329.5 | 0.05 | 2.61 |
| fast_cold | 550.0 | 446.5 | 0.38 | 6.23 |
| fast_hot | 462.0 | 393.0 | 0.18 | 0.17 |

The last column is the larger of the two drain states, which is VDDC at 0 V at slow_hot and fast_cold. At fast_cold it lies inside the third run, where the whole and the segmented runs took their time steps 0.13 ps apart, and it amounts to 0.01 ps of timing on an edge of 0.66 mV/ps. At the joins the runs agree within 0.13 uV. Every figure of the whole and the segmented eyes agreed within 3e-4 mV and 3e-5 ps at these corners. The default lead-in of 1.6 ns is about three times the longest settling (550 ps at fast_cold). In a run of 1024 bits it adds 20 bits (2 %) with the overlap.

## DC blocks

Every run starts with the 1 uF DC blocks at their operating point, while in the whole run they hold the charge of every bit before, which follows the running disparity of the sequence. With 50 Ohm on each side a block's time constant is about 100 us, against 0.1 us for a run of 1024 bits. The lead-in therefore cannot remove the charge, and it shows as a nearly constant offset of the run.

The charge makes a measurable difference. In `make eye-check` (below) the runs of lcsection lay up to 28.07 uV from the whole run, which the check measures from each run's offset against the run before and from the whole run's waveform. Read back with the bench's own functions, the offsets of the check's 31 later runs follow the running disparity at each run's start, at 0.124 uV a bit (28.07 uV at -227 bits, before run 12). The offset is taken out at each join, and every run is moved onto the level of the run before. The first run starts at bit 0 like the whole run, so the joined waveform carries the whole run's slow wander. The joined waveform then stays within 0.31 uV of the whole one over the 32767 analysed bits, against 28.06 uV with the offsets left in. The eye itself barely notices, because an offset moves a run's ones and zeros together. Joined without the offsets, the same runs moved the eye height by 0.83 uV and the rise time by 1.2e-4 ps. On the block at PRBS 7 the offsets are 0.05 to 0.38 uV.

The offset of a run is taken as constant over the run. This holds for the DC blocks, whose charge changes by about 0.1 % during a run. A state of the line that forgets within tens of nanoseconds to microseconds would not show in the overlap, and only a comparison with a whole run such as `make eye-check` would find it.

## Whole against segmented

`make eye-check CORES=3`, with EYE_CHECK naming a folder outside build/, ran on the uncommitted tree on top of d66bff9. It runs `signoff sim signoff/dlc6.toml eye_long --corner tt` on lcsection with VG = 0.6 V and VDDC on, first with the whole stream in one ngspice run, then in 32 runs of 1035 to 1046 bits, three at a time:

| figure | whole | segmented | difference | tolerance |
|---|---|---|---|---|
| rise_ps (ps) | 12.4393 | 12.4393 | 1.65e-6 | 0.2 |
| eye_height_mv (mV) | 99.0401 | 99.0401 | -3.88e-5 | 0.1 |
| eye_width_ps (ps) | 99.9898 | 99.9898 | -4.28e-6 | 0.5 |
| delay_ps (ps) | 11.5 | 11.5 | 0 | |

Each run settled within 10 uV after 148.0 ps at most, and from the joins on the runs agreed within 0.46 uV.

| run | wall time |
|---|---|
| whole, one ngspice run | 1897.1 s |
| segmented, three ngspice runs at a time | 539.6 s |
| ratio | 3.52 |

The ratio exceeds the three cores. The whole run's ngspice took 1876 s for 32781 bits (57 ms a bit), while the segmented runs averaged 48 ms a bit (540 s for 33401 bits on three cores), and reading the whole run's 111 MB waveform took another 21 s. We have not looked into why the long run costs more a bit. Other workers' simulations shared the machine during the check, with a load average of about 8 on its 8 cores while the segmented runs went.

## make eye on the block

`make eye` runs eye_long on dlc6 with `-j 1 -D jobs=$(CORES)`, so the corners of EYE_CORNERS (every locked corner unless given) run one after another, and each corner's 64 runs (32 for each drain state) go CORES at a time. It writes the command and the tree's commit to build/benches/eye_long/run.json, which the datasheet names.

We ran it at tt only, as `signoff sim signoff/dlc6.toml eye_long --corner tt -j 1 -D jobs=5 --out build/benches/eye_long`, the command that `make eye EYE_CORNERS=tt CORES=5` gives. It ran on a clean clone of d66bff9 with benches/eye.py and benches/templates/eye.sp.j2 as committed in fc0cfa6, and signoff/dlc6.toml as in fc0cfa6 apart from a comment and the bench's minutes (900 in place of 3000). It took 85 min on five cores (392 min of CPU), with other runs sharing the machine:

| VDDC | rise time (ps) | eye height (mV) | eye width (ps) | delay (ps) | settling, longest (ps) | offsets, largest (uV) |
|---|---|---|---|---|---|---|
| on | 13.39 | 94.18 | 99.91 | 36 | 494.5 | 1.12 |
| 0 V | 13.58 | 94.15 | 99.88 | 35 | 461.0 | 1.12 |

From the joins on, neighbouring runs agreed within 0.16 uV. The 2^7-1 eye of the sign-off run at tt gives 13.39 ps and 94.19 mV, so the long sequence adds no pattern that closes the eye further.

The other corners were not run. The PRBS 7 runs above give the time a bit that the estimate uses:

| corner | VDDC on (s a bit) | VDDC at 0 V (s a bit) |
|---|---|---|
| tt | 0.48 | 0.40 |
| slow_hot | 0.36 | 2.81 |
| fast_cold | 0.35 | 0.38 |
| fast_hot | 0.41 | 0.34 |

Each figure is the time from writing the deck of one whole run of 141 bits to its waveform, with other runs beside it on the machine. A segment of the slow_hot run at 0 V alone took 3.77 s a bit (234 s for 62 bits), with 1.8 times the time points of VDDC on. Each drain state simulates 33401 bits with the lead-ins and overlaps. At 0.45 s a bit, one of the easy corners then takes about 63 min on 8 cores, which the 85 min of tt on five shared cores bears out. At slow_hot the runs at 0 V take about 66 min each at 3.8 s a bit, so that corner takes about 4.9 h. The whole `make eye` on 8 otherwise idle cores is thus about 8 h, between 6 and 9 h for the spread of the figures above. A whole 2^15-1 run at slow_hot with VDDC at 0 V would take about 35 h. The bench's minutes (3000) cover a single core at slow_hot (about 40 h). The ngspice time-out of a run stays at 900 s for every 141 bits, which leaves a factor of 1.7 over a run at slow_hot and 0 V.

## Not run

- `make eye` on the block at slow_hot, fast_cold and fast_hot, which the estimate above replaces. It stands in signoff/pending.
- `make eye-check` at corners other than tt, or with VDDC at 0 V on lcsection. At PRBS 7 the block ran whole against segmented at every corner and in both drain states.
