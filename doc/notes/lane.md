# Lane notes

The lane bench (`benches/lane_bench.py`) measures the blocks at the corner, builds the model's block record from those runs, trains the logic on the model's plant, and runs the whole transistor lane from the bench sources through the channel to the word on the logic's codes. It runs at tt, slow and fast. The same script without the lane is the `model` bench. The port order of `rx_lane`, the code bits and the tap tables are kept in `lane/ports.py`, the operating-point checks in `lane/operating.py` and the record's arithmetic in `lane/record.py`, all with known-answer tests.

## Block decks

| Deck | What it gives |
|---|---|
| `taps` | summer output against the held differential input (-300 to +300 mV) at ten codes of each tap, from a pseudo-time transient at each code |
| `phases` | the four slices' sampling instants and P0's rise at interpolator code 0, with rx_lane's wire capacitors on the clock nets, and the track-and-hold gain |
| `front_end` | the pulse at the CTLE output and on slice 0's hold capacitor with slice 0 held in track, from an `.ac` driven from the victim and from the aggressor |
| `step_clocked`, `step_held` | the T/H kick, as the clocked step run less the held one |
| `th_quad_hold`, `summer_noise`, `slicer_dc_record`, `slicer_eslicer_record`, `slicer_noise_record` | the block benches cut to what the record reads (droop, feedthrough, pedestal, summer noise, slicer offsets, trim step, threshold and noise), each in its own folder |
| `th_quad_noise`, `ctle_noise` | the block benches whole, whose figures the model bench prints for their rows |
| `training` | rx_logic in cocotb on Verilator around the plant of the record, at 0 ppm for the lane and at 0 and +-100 ppm for the model bench |
| `clock_state` | the state of the front end and the clock path after eight periods, from which the lane starts |
| `front_end_trace` | the T/H input under the lane's own data with slice 0 held in track (lane bench only), on which the eye is swept against the sampling phase |

The sampling-instant deck runs pi, ckbuf and th_quad with the lane's instance and net names and rx_lane's own wire capacitors on oi, oq, p0 to p3 and the slicer clocks, taken from `blocks/rx_lane.sp` so that the two cannot part. It runs code 0 from the operating point for nine periods with the lane's 25 ps maximum step and bench clocks that rest at their crossing level until their first edge. It reads the last three falls of each track pulse and P0's rises before them, each referred to the last period and averaged, because the 25 ps step alone moves a single instant by up to 4 ps at fast. It fails when those falls drift by more than 2 ps a period, which catches a clock path that has not settled (at slow the first periods from the operating point settle by a factor of about 0.35 a period). The model's table is the line of one period over 128 codes through code 0. In runs of this deck with codes 0, 32, 64 and 96 at tt, slow and fast, the three other codes lay within 0.6 ps of that line, so the one code gives the same table within 1.3 ps at code 116 for 34 CPU s against 98 to 104 CPU s (private runs on the corners' headers, schematic). Neither table holds the interpolator's ripple inside a quadrant (up to 7.5 ps at tt, 0.92 LSB at slow and fast in `pi_phase`). div5 on p0 moved slice 3's instant 2 ps later in a clock-path run at tt and is left out of the deck.

The lane takes the 0 ppm run's codes as the logic holds them at the end of 2,048 words of track: the binary interpolator code, the three tap bytes as sign and magnitude, the five trims and the threshold with its sign.

The kick is written to `front_end_kick.txt` in the run folder, per volt of step at the CTLE output and against the sampling edge of the slice that opens. Its peak is printed as `front_end_kick_mv`. The main tap's compression at ±300 mV against its small-signal gain is printed as `main_compression_pct`.

## Bit compare and eye labels

Every compared bit and every eye sample takes its place in the serial stream from timing alone, never from the best match.

- Bit n is due at the T/H input at `origin + delay + n UI`, where the origin is the centre of bit 0's edge at the source and the delay is that of the held pulse's peak in the corner's record. Slice k samples on the fall of its track pulse (`xlane.xth.trkk` at half supply), and that instant is labelled with the nearest due bit. A lane that samples more than half a UI from the pulse peak therefore reads wrong bits and fails loudly.
- Slicer k fires about 2 UI after its slice sampled. Each rising edge of `sckk` takes the one labelled instant of slice k that lies 1.5 to 2.5 UI before it, and the summer output at that edge is the eye sample of that bit. Inside the window the labels must follow the word map (slicer k takes the bits n with n - k in one class mod 4) and cover every bit once, or the bench fails.
- Word bit 19 is slicer 3's decision, and the word register captures it 11.2 ns after the rise of sck3 that decided it, plus the divider's own delay (the timing table in the deserialiser notes). The bench takes, for each wclk rise, the labelled sck3 edge 11.7 ns before it within half a period, so word j's bit i is serial bit `n19 - 19 + i`. Every bit of the compared window must be read exactly once, or the bench fails.
- The record runs 60 bits of latency and one spare word past the window.
- The window starts once the pads carry the periodic PRBS7 within 1 mV of a lane that had always run. The source holds its mean before bit 0, so the difference is the missing history, which `model.codes.history_settling_bits` sums exactly over the pattern from the victim's pulse at the pads. The aggressor's history is bounded by its FEXT pulse's tail, 0.25 mV from bit 17 on at tt. At tt this gives 94 bits where the old bound (the victim's tail summed in magnitude to under 1 mV) gave 133.

The compare and the eye code live in `lane/measure.py`. Their tests build a synthetic lane (track pulses, slicer clocks, summer outputs, word clock and words) and check that 32 errors inside the window are counted with a clean earlier period in the record, that errors outside it are not, that a record one word short fails, that a word clock one period late is counted as errors, and that a 40 mV eye inside the window and 260 mV outside reads 40 mV at every slicer. The next slicer's clock, swapped slicers and the opening edge of the track pulse all fail.

The lane's eye against the sampling phase is taken on its held samples. Each held sample is read on its follower output two UI after its track pulse fell, when the summer reads it as main. `measure.aperture_fit` finds the gain, delay and offset that map the T/H input onto those samples, and `measure.held_eye` then shifts every sampling instant together and forms each summer's output through the taps' measured transfer at the lane's codes, from the held bits n + 1, n and n - 1. The eye height at each shift is the worst slicer's, and `measure.open_range` gives the edges where it crosses zero. The T/H input for this sweep comes from the `front_end_trace` deck, the lane's channel, rx_term, ctle and th_quad under the lane's own data with slice 0 held in track. The lane's own CTLE output carries a dent each time a slice opens, a track-window gap (142 ps at tt) after the slice before it sampled, and a clock shifted later would carry that dent along. Swept on the lane's own CTLE output the eye closed at +190 ps at tt, where the next opening lies, and on the held trace at +300 ps. The same dent had set the right edge (+165 ps) of the eye at the T/H input that put the middle 115 ps early in the run of 645c071.

The lane prints:

| Figure | Meaning |
|---|---|
| `eye_left_ps`, `eye_right_ps` | the open eye's edges against a shift of every instant |
| `sampling_offset_ps` | the mean instant less the eye's middle, positive when the lane samples late; `eye_centre_offset_ps` is its magnitude (row `eye_centre_distance`) and `eye_width_ui` the eye's width |
| `aperture_delay_ps`, `aperture_gain`, `aperture_residual_mv` | the aperture fit; a positive delay means the held sample follows the input as it was before the fall |
| `instant_measured_ps`, `instant_predicted_ps` | the mean instant over the window, and the one that the record's phase table and clock delay give at the lane's code, both from the held pulse's peak |
| `instant_error_sliceN_ps`, `model_instant_error_ps` | predicted less measured per slice, and the largest magnitude (row `model_instant`) |
| `model_eye_left_ps`, `model_eye_right_ps` | the model's eye at its own predicted instants with no noise or jitter, the lane's codes and bits, every instant shifted together, placed against the lane's mean instant |
| `model_eye_left_error_ui`, `model_eye_right_error_ui`, `model_eye_edge_error_ui` | the model's edges less the lane's, and the larger magnitude (row `model_eye_edges`) |

`lane_eye_sweep.txt` in the run folder holds both eyes against the shift. A closed eye, or one open to the end of the ±1 UI sweep, fails the bench. The tests in `tests/test_measure.py` recover a known aperture delay of either sign, put a known NRZ eye's edges at ±400 ps and move both by the aperture delay, check that pre, main and post reach the summer in order and that the worst slicer is taken in both orders, and fail on missing, doubled or garbled input.

## Operating points

Every deck uses ngspice's default gmin stepping. Every deck writes its operating point or its whole record, and the bench fails when any saved node lies more than 0.3 V outside the rails, or when the termination's centre tap (or the pad common mode at t = 0) is more than 10 mV from 2/7 of vdd.

With the follower and summer repairs, the lane's operating point at fast printed `Error: 2.33e+174, 2 out of range for ^` in the error slicer's xhigh_po body resistor during ngspice's plain Newton start, before gmin stepping converged on its own, and the bench rightly fails on any ngspice error. The lane's operating point now starts in gmin stepping (`.option noopiter`), as the tap-transfer runs do. Dynamic gmin stepping still fails there and true gmin stepping converges, as before, in 71 CPU s at fast. Skipping dynamic gmin stepping instead (`gminsteps=10`) made spice3 gmin and source stepping fail.

With `gminsteps=0`, source stepping once settled ckbuf's input bias node at -185 V in the sampling-instant deck at fast. The kit's xhigh_po body resistance has a voltage term that makes such a runaway node self-consistent, and the node then hung on resistors alone. The same setting started a fast lane with the pads at 0.498 V against 0.540 V, which the 100 nF coupling capacitors then hold for milliseconds.

## Lane start

The lane's own operating point is a poor start. Its clock-buffer comparators see no differential through their coupling capacitors, so all four phases are high, no slice tracks, the hold nodes float near 0.16 V and every slicer is clocked with equal inputs. The transient then creeps out of the slicers' metastable point at about 27 Newton iterations a point, which took 529 of 652 CPU seconds of a 40-bit lane at tt.

The lane therefore starts in three steps:

1. The `clock_state` deck runs bias, rx_term, ctle, th_quad, pi and ckbuf under the lane's instance names for eight periods, from its own operating point.
2. The lane deck's operating point is found alone (`lane_op`).
3. The transient runs with `uic` from that point, with every node of pi, ckbuf, th_quad and ctle, the phases and the hold outputs taken from the `clock_state` deck, and every slicer latch forced decided (the SR latch outputs of all five, and the regenerative nodes of those whose clock is high at t = 0).

The clocks and the data both start half a UI later than before, so t = 0 lies between clock edges with both bench clocks low. Their relative timing, and so the interpolator code, is unchanged.

## Lane on the trace's pads

The lane deck holds no channel. The `front_end_trace` deck runs the channel, rx_term, ctle and th_quad (slice 0 held in track) under the lane's data from bit 0, and its pad voltages from bit `first` on drive the lane's pads as two behavioural sources, in the lane's own time from zero. The trace carries the pattern's history, so the lane itself only needs its own settling before the window. `first` lies on a multiple of four bits, so that every slice and slicer takes the same bits as in a lane run from bit 0, and the lane's time is shifted by `first` UI before any measurement, so that labels, windows and instants keep the pattern's frame. The bench current and the pad common mode of DR3 are read on the trace.

The circuit needs about 40 ns from its start. In the lane at tt the summers' output common mode rose from 1263 to 1285 mV and settled within 0.5 mV about 40 ns after the start, in the lane from bit 0 as well as in one from bit 76. With its start 23 sampled bits (22 ns) before the window, the drift across the window was 11.1 mV against the row's 3 mV. Holding the followers at their running state during the lane's operating point gave the same 11.1 mV, so the summers' own start is the cause, and that change was not kept. The lane now starts at least 40 ns before the window's first sampling instant (`CIRCUIT_SETTLE`).

We compared the lane from bit 48 with the lane from bit 0 at tt on the blocks and codes of c9f5fa2 (private run of the bench's lane deck from the same trace and clock-path state, against the lane bench run of that tree, schematic). Every slicer decision over the window was the same, the worst slicer's eye moved from 222.60 to 221.40 mV and the four eyes by +1.70, -1.20, -0.07 and -1.53 mV, and no sample at a slicer edge moved by more than 2.11 mV. The summers' common-mode drift across the window read 3.13 mV against 1.83 mV, so on those blocks 40 ns leaves about 1.3 mV of the summers' own start in the window. On the present blocks the lane bench at tt gave 1.74 mV.

The record ends where the compare's timing needs it: the rest of the word that holds the window's last bit (up to 19 bits), that word's last decision 2.5 UI after its sampling instant, the word latency of 11.7 ns with its 1.6 ns tolerance, and half a word period to where the word is read, with two bits to spare. The last word is read half the median word period after its capture, so the record no longer needs the next capture edge. At tt (label delay 3.66 ns) that is 55 bits after the window against 80 before, and the lane simulates 228 bits against 301 (row `lane_bits`, at most 230).

## Sampling instants read before pi had moved

With five periods at each code, the settling check failed at every corner (tt code 96 by 15 ps, slow code 64 by 37 ps, fast code 112 by 11 ps). pi applies a new code about three periods after its pins change (one register on its own P1 clock, then the binary register), so the first of the two read periods was the first one at the new code, still settling. One period later the phase edges were steady within 1 ps. Each code is now held for eight periods.

## Sampling-instant deck trials

Private runs of the deck's function on the corners' headers (schematic), while the deck was cut from four codes to one:

| Trial | What happened | Kept |
|---|---|---|
| four codes in four copies of the clock path, each from the operating point | 309 CPU s at tt against 136 s for the same periods in one copy, because every time point iterates until all copies converge, and the shared time grid left ±2.5 ps of jitter on every instant | no |
| 50 ps maximum step | 25 % cheaper, but the instants moved 8.5 ps and jittered by ±5 to 10 ps a period | no |
| six periods a code after the first | the instants still moved 2 to 10 ps a period after the code took effect | no |
| `.option bypass=1` with div5 on p0 | 19 % cheaper without div5, but with it the instants at tt drifted 3 to 4 ps a period and never settled; without bypass they settled | no |
| bench clocks resting at their crossing level until their first edge | the first instants after the operating point lay about 90 ps off instead of 550 ps | yes |
| one code, the table as the line through it | codes 32, 64 and 96 lay within 0.6 ps of the line at all three corners; 34 CPU s | yes |

A first front-end trace deck wrote its stop time with four digits, 242.0 ns for 242.03 ns, and its own check that the run reached its stop time failed it. Stop times of the trace and the kick runs are written with six digits.

`make lane` and `make model` first read their figures from `build/signoff/rx`, but `signoff sim` writes to `build/signoff/rx.sim.BENCH` by default, so on a fresh clone both found no file after their runs. Each target now names its own folder with `--out`.

## A top-level net named vdd became the node {vdd}

The first lane run decided nothing: every node inside the lane sat near 0.67 V and the supply delivered no current. The header that signoff supplies defines `.param vdd`, and a net of the same name passed through the `rx_lane` subcircuit was replaced by the parameter's text on the way down. The lane deck names its supply net `vdd_lane`, and `rx_lane` keeps `vdd` as its port name.

## Tap gain read twice too high

The first tap-transfer deck gave a main-tap gain of 3.2 at full scale against 1.64 from `summer_tap`. Each side of the held input was moved by half the differential step. The held inputs are now set as differential levels, half on each side.

## Bench reference

The 1 Mohm resistor beside the bench's 20 uA reference moved every bias by about 5 %. Every deck of the bench now has 100 Mohm there.

## Run time

- ngspice limits its internal step to the print step when that is shorter than a fiftieth of the run. The lane uses a 25 ps step and lets the truncation-error control shorten it at the edges. A 50 ps step changed the word registers and moved the eye 6 mV.
- KLU cut the matrix factor time of the lane from 185 s to 24 s in a 2 ns run, so every deck sets `.option klu`.
- The lane deck's operating point with default gmin stepping took 74 CPU s at tt (dynamic gmin stepping failed, true gmin stepping converged). Forcing the clock path's 500 nodes with `.ic` during that operating point instead made it far slower (over 13 CPU minutes in gmin stepping, and 5 minutes of source stepping), so the forced state is applied with `uic` after it.
- The channel's S-parameter deck and its log stay in the run folder.

### Where the time goes

Each stage of the record prints its CPU seconds. From the `signoff sim` runs of the lane and model benches on commit 8f3e8a8's tree (schematic, a machine at a load of about 3 to 6):

| Stage | tt (model) | tt (lane) | slow (lane) | fast (lane) |
|---|---|---|---|---|
| tap transfer, 241 operating points | 134 | 128 | 214 | 156 |
| sampling instants, four codes | 163 | 164 | 146 | 160 |
| channel fits | 39 | 42 | 40 | 36 |
| front-end pulse, three runs | 213 | 213 | 161 | 151 |
| block decks (`slicer_noise`, `slicer_dc`, `summer_tap` and `slicer_eslicer` take 83 to 146 s each) | 454 | 451 | 490 | 481 |
| training | 54 (three offsets) | 44 (0 ppm) | 54 | 58 |
| model figures | 72 | | | |
| whole bench | 1,133 | 2,217 | 2,411 | 2,537 |

The tt and model columns ran the front-end steps with behavioural sources (213 s against 143 s with plain PWL in an earlier model run), which the bench no longer uses there. The lane transient of 301 bits took the rest, 3.66, 4.08 and 4.70 CPU s a bit at tt, slow and fast with its operating point. The record costs about 17 CPU minutes a corner and both benches build it, because benches share no results, so the block decks alone come to about 45 CPU minutes over the three corners and two benches.

### Speed trials

We tried to bring the lane transient under 3 CPU s a simulated bit at tt, on a private clone at the committed tree before the model bench went in, with 40-bit lanes compared at the slicer edges against a lane at the committed settings, and one 324-bit lane compared with a full bench run (`signoff sim ... lane --corner tt`, 5.03 CPU s a bit, 340 bits). All of it is schematic, on a machine at a load of 9 to 14 on 8 cores, so CPU seconds varied by up to a factor of two between runs and the counts of time points and Newton iterations are the firmer figures.

| Change | Time points a bit | Effect at the slicer edges | Kept |
|---|---|---|---|
| data and clock sources as behavioural `pwl()` of the same corners, which set no breakpoints | 44.5 to 32.8 | eyes +1.08, -0.84, +0.86, -1.64 mV on slicers 0 to 3, single samples up to 3.9 mV, the same words | yes, in the lane deck |
| `.option vntol=1e-3` in the lane transient | unchanged, 10 % fewer iterations | 0.21 mV | yes |
| record length from the compare's timing (64 bits past the window for 60 + 20) | 340 to 324 bits | the compare still reads the window at 319 bits and fails at 318 | no, the 60 + 20 bits stay as slack |
| `bypass=1` | unchanged | 23.7 mV, one word changed | no |
| `method=gear` | more | 3.6 mV | no |
| `abstol=1e-9`, `vntol=3e-3`, `reltol=2e-3` | little or none | up to 3.4 mV | no |

The first full bench run with the behavioural sources failed its rail check, because `pwl()` carries on along its last segment past its last point, which was an edge, and the source ran to 5.3 V after 258 ns. Every behavioural source now ends with a point at 1 s at its last level, and a unit test reads one back in ngspice past its last edge. The clocks of the lane, the clock-path start and the sampling-instant deck are behavioural too. The front-end step runs keep the plain PWL source, because the behavioural one took 213 CPU s against 143 s for the three runs at tt.

With the behavioural sources, vntol and the settling window from the pattern's history, `signoff sim signoff/rx.toml lane --corner tt` ran 301 bits at 3.66 CPU s a bit (operating point and transient together, on a machine at a load of about 4), against 5.3 to 5.8 in the `.ci/run` of 1d712a9. It gave 0 errors in 127 bits, an eye of 193.3 mV (slicer 3), 200.4 mV from the model's replay (3.6 %), a summer common-mode drift of 1.42 mV and 19.45 pJ/bit. The eye is not comparable with the 213 mV of that run, because the window now starts at bit 94 instead of 133, so every slicer sees other bits of the pattern, and the codes differ by one step (pi 117, post -9, main 102). The model's replay moved with it (200.4 mV against about 216 mV). The words and eyes of this run were not compared with a run at the old settings over the same window, so the 2 mV bound on the change is shown by the 40-bit trial only.

Outside the sources, the word path (916 of 2,779 transistors) cost about a quarter of the CPU in a 40-bit trial with it removed, and the error path about a tenth of the iterations. A channel-only pre-run with its inductor currents carried over could save most of the 94 settling bits, but ngspice sets an inductor's initial current only on its own instance line, so the ladder would need a written copy per run.

### The cost of a simulated bit

Private runs of the lane deck of the tt bench (schematic, old blocks, plain ngspice with the bench's `.spiceinit`, a load of 10 to 20 on 8 cores) on 30 and 60 bits from the same start gave 106.8 CPU s for the 30 bits between them, 3.6 CPU s a bit. Those bits took 977 time points, 32.6 a bit, which the 25 ps maximum step sets, and 4.37 Newton iterations a point, 142 a bit. Matrix load, the device evaluation of the 2,793 transistors, took 76 % of the analysis time, factor and solve 17 %. The transistors are pi 701, the five deser5 850 and div5 66, the three tap DACs 351, the slicers 316 and the error slicer 166, ckbuf 90, th_quad 83, the summers 144 and the rest 26. Every device is evaluated at every iteration, whether its block moves or not.

| Change | Counts | Kept |
|---|---|---|
| channel out of the lane deck, pads from the trace (1,796 of 3,868 nodes left), 20 bits | 2,928 iterations and 679 points against 2,888 and 685, analysis time 72 s against 78 s at the same load | yes, because it lets the lane start late in the pattern |
| `abstol=1e-9` beside `vntol=1e-3`, 30 bits | 4,248 iterations against 4,365, the same 1,007 points | no, under 3 % |
| the lane from bit 48 instead of 0, with the word read half a period after its capture | 228 bits against 301 | yes |

Each ngspice run of the lane deck also spends about 20 CPU s reading and expanding the kit's models before its first point, and the lane takes two (its operating point and its transient). The cost a bit is therefore about the same as before, and the lane's transient costs about 228 times 3.5 CPU s, not the 6 CPU minutes a corner of the CI budget.

The tap table comes from transients over pseudo-time, one run for each tap and code, because ngspice 45 starts every point of a `dc` afresh with gmin stepping (one sweep over all 240 points cost 139 CPU s at tt, as the operating points did). Each held level lasts 1e6 s, so the charge terms vanish and every point is the operating point at its inputs, reached by Newton from the one before. The row is read from the second point at a level, as the first after a step lay up to 0.3 mV off, and each run starts from an operating point of its own (`noopiter`), as a code change inside a run failed to converge. In private runs of the stage's function on the corner headers (schematic) it took 20.3, 26.8 and 20.3 CPU s at tt, slow and fast, against 140 s for the 241 operating points of the model bench at tt on commit 645c071. At tt it agreed with those within 9.2 uV for every tap (the old table prints each output to 10 uV), and within 2.0 uV with 48 operating points taken afresh at six codes and printed in full.

## What was run

Private 40-bit lanes at tt on the committed blocks, with fixed codes, compared the start from the lane's own operating point (833 CPU s) with the start described above (315 CPU s, of which 74 s operating point), on a shared machine. The start from the clock path's state passed every rail and vcm check, and the summers' common mode fell from 1.33 V at t = 0 to about 1.22 V within 2 ns. 40 bits do not reach the end of the settling window, so these runs do not show whether the decided words and the eye are the same once settled, and that comparison has not been made.

The first whole-bench runs at tt, slow and fast stopped at the sampling-instant check (see above). The figures below come from the `.ci/run` of commit 14bb5c2 on a clean clone, where the lane ran at all three corners side by side with the other benches on 8 cores. An integration `signoff run` of the same tree just before gave the same figures.

## Results

Schematic, with the blocks as they stood in the working tree at each run.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| main-tap small-signal gain at code 127 | 1.602 | 1.589 | 1.536 | `taps` |
| main-tap compression at ±300 mV held input, code 127 | 36.7 % | 29.8 % | 41.3 % | `taps` |
| sampling instant step per 16 pi codes | 400 to 402 ps | | 391 to 410 ps | `phases` |
| largest change between the last two instants at one code | 1.0 ps | 1.0 ps | 1.0 ps | `phases` (printed to 1 ps in these runs) |
| track-and-hold gain | 0.884 | 0.879 | 0.883 | `phases` |
| front-end pulse peak, slice 0 held in track | 111.6 mV | 126.4 mV | 93.3 mV | `step` |
| largest T/H kick at the CTLE output after the step | 86.5 mV | 93.8 mV | 72.4 mV | `step_clocked` less `step` |
| vcm and ckbuf bias at the clock path's operating point | | 0.489 V, 0.855 V | 0.540 V, 0.945 V | `clock_state` |
| lane, 40 bits, CPU s (lane's own operating point, committed blocks) | 833 | | | private run |
| lane, 40 bits, CPU s (start from the clock path's state) | 315 | | | private run |

The tt block figures come from private runs of the bench's functions on the tt header, and the slow and fast ones from the second `lane` bench runs, so the blocks in the working tree differ between the columns.

## Lane results

### On the logic's codes

Schematic, no noise added, codes from the logic trained on the model's plant of each corner's record, from the `.ci/run` of cdc6091 on a clean clone (the three corners side by side with the other benches on 8 cores). The window starts after 94 settling bits.

| Figure | tt | slow | fast |
|---|---|---|---|
| bit errors in the 127 compared bits | 0 | 0 | 0 |
| eye height, worst slicer | 222.6 mV | 168.2 mV | 193.0 mV |
| model replay of the window, worst slicer, and its error | 211.3 mV, 5.1 % | 163.9 mV, 2.5 % | 207.4 mV, 7.5 % |
| mean instant from the held pulse's peak, measured and predicted | -31.5, -29.5 ps | -10.4, -18.6 ps | -33.4, -39.3 ps |
| predicted less measured, worst slice | 2.7 ps | 9.8 ps | 7.0 ps |
| eye on the held samples, edges about the mean instant | -346, +314 ps | -328, +324 ps | -370, +277 ps |
| model's eye at its own instants, same frame | -327, +330 ps | -325, +327 ps | -342, +307 ps |
| instant less the eye's middle | +16.0 ps | +2.1 ps | +46.1 ps |
| aperture delay, and the fit's rms residual | -9.4 ps, 2.2 mV | +16.8 ps, 2.4 mV | -26.5 ps, 2.0 mV |
| codes (pi, pre, main, post, thr) | 113, -2, 105, -8, -31 | 2, -3, 66, -6, +31 | 126, -1, 127, -12, -22 |
| summer common-mode drift across the window | 1.83 mV | 1.68 mV | 1.61 mV |
| energy | 19.4 pJ/bit | 17.7 pJ/bit | 21.4 pJ/bit |
| lane, CPU s per simulated bit (301 bits, operating point and transient) | 3.49 | 3.26 | 3.80 |
| whole bench, CPU s | 1,421 | 1,355 | 1,507 |

The `.ci/run` of 8f3e8a8 gave eyes of 208, 167 and 199 mV with the same errors on the old timing, where the lane sampled 97 to 116 ps from the middle of an eye read on its own CTLE output with small-signal weights. With the phase table's instants corrected the logic picks a code two steps earlier at tt, and the lane samples within 2 to 46 ps of the middle of its eye on the held samples. The eye's right edge stands 277 ps after the instant at fast against 314 to 324 ps at tt and slow, which is where the fast lane's 46 ps comes from; the model puts it 307 ps out.

The aperture delay runs from -26.5 ps at fast to +16.8 ps at slow, against a tracking pole of 7 to 23 ps. At fast it moves the lane's eye 28 ps earlier than the model's, which is most of the 0.037 UI between their edges and of the 46 ps offset. Whether it comes from the switch opening away from its gate's half-supply crossing, from the residue of the slice's own opening kick, which is correlated with the data, or from the followers has not been traced.

### First-cut codes

Schematic, first-cut codes, no noise added, from the `.ci/run` of commit 14bb5c2 on a clean clone.

| Figure | tt | slow | fast |
|---|---|---|---|
| bit errors in the 127 compared bits | 0 | 0 | 0 |
| eye height, worst slicer | 239.4 mV (slicer 1) | 255.6 mV (slicer 1) | 194.2 mV (slicer 1) |
| eye height, slicers 0 to 3 | 251.0, 239.4, 253.8, 241.5 mV | 270.3, 255.6, 274.0, 260.3 mV | 205.7, 194.2, 204.9, 197.1 mV |
| eye width at the T/H input | 0.715 UI | 0.684 UI | 0.669 UI |
| eye centre against the mean sampling instant | 113 ps | 115 ps | 122 ps |
| requested and measured sampling delay | 3650, 3707 ps | 3700, 3780 ps | 3615, 3647 ps |
| summer common-mode drift across the window | 0.87 mV | 0.89 mV | 0.59 mV |
| energy | 19.4 pJ/bit | 17.7 pJ/bit | 21.4 pJ/bit |
| codes (pi, pre, post; main 127) | 20, -3, -8 | 5, -4, -11 | 97, -2, -7 |
| CTLE input common mode | 0.514 V | 0.489 V | 0.540 V |
| lane transient, CPU s per simulated bit (340 bits) | 5.1 | 4.9 | 5.5 |
| whole bench, CPU minutes | 47.8 | 47.8 | 50.7 |

The lane samples 32 to 80 ps later than the first-cut search asks, and the middle of the open equalised eye lies more than 100 ps from where it samples at every corner, so `eye_centre_distance` misses. The lane still costs about 5 CPU s a simulated bit against the 3 we aim for, and `make lane508` (508 compared bits at each corner, with the eye over the first and last 127) has not been run.
