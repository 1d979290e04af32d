# keiro receiver slice

keiro is transistor-level PHY IP on open PDKs. This is its first product, a 1.25 Gb/s NRZ receiver slice in SKY130 for the host-side electrical input of a 1 Gb/s optical module. It takes the pads to a 20-bit word on a 62.5 MHz word clock, at 1.8 V ±5 % from −20 to 95 °C.

The equaliser is a quarter-rate interleaved discrete-time FIR. A fixed CTLE takes the long tail of the channel, four track-and-hold slices keep the last three samples at all times, and four Gilbert-cell summers weight the held pre, main and post samples with currents from three shared 7-bit tap DACs. StrongARM slicers decide, and CMOS 1:5 deserialisers form the word. A CML phase-interpolator pair on quadrature 312.5 MHz clocks places the sampling phases in 25 ps steps. Its clocks ci and cq are driven through 50 ohm per side with trapezoids between vdd − 0.6 V and vdd − 0.2 V and 40 ps edges (20 to 80 %), as every bench that drives them does, and the interpolator's step, DNL and INL figures hold for that drive.

```
bench PRBS7, 800 mVppd EMF, 35 ps, 50 ohm/side       bench aggressor, PRBS15
      |                                                    |
      +--- channel: coupled RLGC ladder, 16 dB at 625 MHz, FEXT -30 dB, 100 nF coupling ---+
                                                                         pads, 200 fF/pin
 rx_term -- ctle --+-- th_quad: 4 x (NMOS switch, MIM hold, PMOS follower), track pulses
                   |        h0 h1 h2 h3
 tapdac x3 ------> summer x4 (pre, main, post Gilbert cells) --> slicer x4 --> deser5 x4 --> word[19:0]
                   summer0 ----------------------------------> eslicer ----> deser5 ----> err[4:0]
 bench I/Q 312.5 MHz, 20 uA -- bias -- pi (Gray code, 7 bit) -- ckbuf --> p0..p3, sck0..sck3 -- div5 --> wclk
```

Every leaf is a hand-written SPICE subcircuit under `blocks/`, sized from the gm/ID and delay tables in `tables/`. `blocks/rx_lane.sp` is the top level. The training logic is synthesisable SystemVerilog under `rtl/` (top `rx_logic`), and the statistical eye, replay and bit-level plant are NumPy under `model/`. At each corner the `model` and `lane` benches build the model's block record from their own block simulations, and the logic trains on the plant built from it. The lane runs on the codes the logic finds there. The logic bench closes the logic's loops around the plant in its own cases.

## Results

Every figure is from the schematic (no block is drawn yet) and from ngspice with the SKY130 models, in the `.ci/run` of commit a7778bd on a clean clone (`signoff run signoff/rx.toml`, each bench at tt, slow and fast unless a row names fewer corners), except where a row names an earlier run. The transistor lane adds no noise, so its bit count proves no low error rate. The model's figures are estimates with 5 ps rms random jitter, ±100 ppm and 1 mV rms input noise. Missed figures are in bold, and each stands in `signoff/pending` with its reason. Instants and eye edges are given from the held pulse's peak, where each bit is due, or against the lane's mean sampling instant.

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| PRBS7 bit errors, pad to word, aggressor on, window after 94 bits of channel history, codes from the logic | 0 of 127 | 0 of 127 | 0 of 127 | `lane` |
| Eye height, worst of the four summer outputs at their slicer clock edges | 221 mV | 154 mV | 203 mV | `lane` |
| Model replay of the lane's window, and its error against the transistors (at most 20 %) | 215 mV, 2.8 % | 157 mV, 1.8 % | 200 mV, 1.6 % | `lane` (model and transistors) |
| Lane's mean sampling instant from the held pulse's peak, measured and as the model's phase table and clock delay give it | -7.2, -4.5 ps | -13.9, -22.6 ps | -15.6, -16.7 ps | `lane` (schematic and model) |
| Model's instant against the lane's, worst slice (at most 25 ps) | 3.2 ps | 10.3 ps | 2.1 ps | `lane` (model and schematic) |
| Lane's eye on its held samples against a shift of every instant, left and right edge | -357, +293 ps | -319, +324 ps | -372, +282 ps | `lane` |
| Model's eye with no noise or jitter at its own instants, same edges against the lane's mean instant | -345, +303 ps | -316, +327 ps | -351, +300 ps | `lane` (model) |
| Model's eye edges against the lane's, larger distance (at most 0.05 UI) | 0.015 UI | 0.004 UI | 0.026 UI | `lane` (model and schematic) |
| Lane's instant less its eye's middle, signed (late is positive) | +31.9 ps | -2.6 ps | +45.4 ps | `lane` |
| Eye centre against the mean sampling instant (at most 50 ps) | 31.9 ps | 2.6 ps | 45.4 ps | `lane` |
| Eye width on the held samples | 0.81 UI | 0.80 UI | 0.82 UI | `lane` |
| Summer output common-mode drift across the window (at most 3 mV) | 1.69 mV | 1.59 mV | 1.45 mV | `lane` |
| Energy of the analog lane with interpolator and clock buffers | 25.7 pJ/bit | 23.1 pJ/bit | 28.8 pJ/bit | `lane` (row at tt) |
| Codes the logic found on the model (pi, pre, main, post, thr; data and error trims) | 114, -18, 101, -48, +31; 34, 35 | 2, -21, 60, -34, +31; 34, 35 | 127, -16, 127, -48, +23; 34, 35 | `lane` |
| Bits the lane simulates (at most 230), from bit 48 of the pattern on the trace's pads | 228 | 228 | 228 | `lane` |
| Block record cost, lane bench and model bench | 118, 108 CPU s | 128, 122 CPU s | 116, 111 CPU s | `lane`, `model` |
| Lane simulation cost, operating point and transient (the CI budget allows 2 CPU s a bit and 6 CPU minutes) | **1.87 CPU s a bit, 7.1 CPU min** | **1.81 CPU s a bit, 6.9 CPU min** | **2.16 CPU s a bit, 8.2 CPU min** | `lane` |
| Horizontal margin at 1e-12 from the locked phase, worst of ±100 ppm (at least 0.2 UI) | 0.270 UI | 0.261 UI | 0.257 UI | `model` (model) |
| Locked phase at 0 ppm from the held pulse's peak | -8.4 ps | -18.0 ps | -14.1 ps | `model` (model) |
| Model eye at the locked phase, trained and with pre and post at zero | 165, 125 mV | 119, 90 mV | 149, 117 mV | `model` (model) |
| Channel SDD21 and FEXT at 625 MHz | -15.98 dB, -30.03 dB | same | same | `channel_ac` |
| Termination, differential | 100.1 ohm | 116.6 ohm | 84.9 ohm | `rx_term_dc` |
| CTLE peaking and peak frequency | 9.0 dB at 630 MHz | 8.9 dB at 503 MHz | 8.8 dB at 788 MHz | `ctle_ac` |
| CTLE input-referred noise, 1 MHz to 2 GHz | 178 uV | 217 uV | 152 uV | `model` (`ctle_noise` deck) |
| T/H gain, track settling error at 0.6 UI | 0.850, 0.70 % | 0.796, 0.01 % | 0.850, 0.39 % | `th_quad_tran` |
| T/H first held sample after a full step (at most 1 %) | 0.37 % | **1.15 %** | 0.02 % | `th_quad_tran` |
| T/H output noise with the real summers as load | 0.31 mV | 0.32 mV | 0.28 mV | `model` (`th_quad_noise` deck) |
| Gap between adjacent track windows | 142 ps | 196 ps | 114 ps | `th_quad_gap` |
| Sampling skew of the four slices, bench clocks (at most 8 ps; the row judges the extracted quad) | 2.1 ps | 2.5 ps | 1.5 ps | `thskew` |
| Summer main-tap gain at full scale | 1.62 | 1.51 | 1.55 | `summer_tap` |
| Summer settling to 1 % (at most 400 ps) | 272 ps | 323 ps | 236 ps | `summer_tap` |
| Summer output noise (at most 0.7 mV) | **0.77 mV** | **0.80 mV** | **0.75 mV** | `summer_tap` |
| Summer linearity, worst tap over ±300 mV held input (at most 5 %) | **36.5 %** | **30.4 %** | **42.0 %** | `summer_tap` |
| Tap DAC settling after the tails leave triode (at most 60 ns) | 42 ns | 50 ns | 37 ns | `tapdac_settle` |
| Tap DAC worst DNL, 30 mismatch samples at tt, at the 20 and 30 uA references | 0.53 LSB, monotonic | | | `tapdac` |
| Slicer offset after trim, 30 mismatch samples at tt, trimmed cold and measured hot and the reverse | 4.35 mV | | | `slicer` |
| Slicer trim range, data then error slicer, least of both ends (at least 60 mV) | 73.1, 74.5 mV | 69.9, 67.5 mV | 77.6, 81.4 mV | `slicer_dc` |
| The same at ss, 1.71 V and -20 C, the slow corner moved to -20 C (at least 60 mV) | | 62.5, 62.0 mV | | `slicer_dc` (rows at slow, -20 C) |
| Slicer input noise | 0.32 mV | 0.36 mV | 0.38 mV | `slicer_noise` |
| Slicer kickback on the real summer output (at most 5 mV) | **104 mV** | **84 mV** | **124 mV** | `slicer_kick` |
| Slicer clock to the next track opening (at least 100 ps) | | | 206 ps | `track_guard` |
| Interpolator DNL, INL (each at most 0.5 LSB) | 0.17, 0.48 LSB | 0.46, **0.90 LSB** | 0.22, **0.92 LSB** | `pi_phase` |
| Interpolator I to Q spacing error (at most 3 ps) | 2.5 ps | **6.8 ps** | 0.97 ps | `pi_phase` |
| Word map, serial bit i at word bit i | 0 wrong bits | 0 wrong bits | 0 wrong bits | `wordmap` |
| Load-register droop in a word at 95 C | 4.1 mV | 9.8 mV | 10.6 mV | `wordmap` |
| Logic bench around the plant (synthetic record) | **2 failed checks** in 12 cases | | | `logic` |
| Output bits unknown after reset, Icarus | 0 | | | `reset` |

The logic bench's plant still runs on a synthetic single-pole record rather than on figures from block simulations. Its two misses are listed cases of the training loops: the half-skin channel of DR15, and the permuted word map, where the logic fails in trim before the acquire failure that the case asks for. The notes in `doc/notes/` give the figures of every bench and what was not run, and `doc/design_review.rst` the status of every review finding.

Beside the locked corners, each block's shortest bench and both interpolator benches ran once outside CI at four crossings of the specification's ranges (ss at 1.71 V and -20 C; ff at 1.71 V and 95 C with the passives low; ss at 1.71 V and 95 C with the passives low; ff at 1.89 V and -20 C with the passives high), on commit 834903c (schematic, `doc/notes/corners.md`). No block stopped working. The slicer trims missed 60 mV at ss and -20 C and were mended, and rows at the slow corner moved to -20 C now hold them. The summer's main-tap gain (**1.345** and **1.326** against 1.5 at the two crossings with the passives low at 1.71 V and 95 C), th_quad's held error (**1.01 %** at ss with the passives low) and the interpolator's INL and I to Q spacing with the passives high stand in `signoff/pending` (`crossed_summer`, `crossed_th_quad`, `crossed_pi`).

![Summer outputs at the slicer clocks, transistor lane at tt](doc/lane_eye.png)

The plot shows each summer's differential output around its slicer's clock edges for the bits of the compared window, labelled from the lane's sampling instants, in the same `.ci/run` at tt (schematic). It is drawn by `doc/plot_lane_eye.py` from that run's waveforms.

![Bathtub of the model at tt](doc/bathtub.png)

The bathtub is the model's estimate at tt in the same `.ci/run`, on the record that the model bench built from its own schematic runs: the BER at the data threshold of each data slicer against slice 0's sampling phase, with the 0 ppm codes, 5 ps rms random jitter and 1 mV rms input noise. The locked phases at 0 and ±100 ppm, the instant that the phase table gives at the 0 ppm code, and the lane's measured mean instant are marked. It is drawn by `doc/plot_bathtub.py` from the model bench's `bathtub.txt` and the lane bench's output.

## CI time

Every deck ends by printing its ngspice process's own CPU seconds (`benches/cpu_seconds.sh`), and every command bench prints its own and its children's when it exits, so `make check` sums each item of the CI budget from the processes' own CPU time and takes the total from the CPU time of all sign-off processes. In the `.ci/run` of a7778bd on a clean clone (8 cores) the sign-off runs took 99.8 CPU minutes, 120.8 with the flow and the quad counted at their ceiling, against the 200 CPU minutes that a 2-core CI machine allows, and the whole run 18 minutes of wall time. Every item is within its ceiling. The `.ci/run` of f54831a, with the benches of that time and the same figures as the later run of 5ea20bb, counted 2.3 to 2.9 times more CPU for every item (244 CPU minutes, 47 minutes of wall time on 8 cores at a load of about 8), so the count depends on the machine. The `.ci/run` of a88ffd0 on a clean clone (8 cores, another machine), with the same benches and the same lane, model and worst row figures, counted 195.2 CPU minutes, 216.2 with the flow and the quad, over the ceilings in seven items, and took 38 minutes of wall time. The total stands in `signoff/pending` (`ci_cpu_budget`) until a 2-core CI machine's own count is known.

| Item, CPU minutes over tt, slow and fast | a7778bd | a88ffd0 | f54831a | Ceiling |
|---|---|---|---|---|
| model bench | 9.3 | 16.6 | 21.7 | 24 |
| lane bench | 31.7 | **56.0** | **68.7** | 33 |
| hmargin fault (three model benches) | 7.5 | 14.0 | 15.5 | 24 |
| the record's block decks in their own benches (th_quad_tran, th_quad_noise, ctle_noise, summer_tap, slicer_dc, slicer_eslicer, slicer_noise) | 9.6 | **16.7** | **22.5** | 12 |
| pi_phase | 10.4 | **23.8** | **30.6** | 15 |
| pi_step | 5.4 | **12.6** | **15.6** | 9 |
| thskew | 5.3 | **13.2** | **13.9** | 9 |
| wordmap | 3.3 | **6.5** | **9.7** | 6 |
| slicer and tapdac mismatch runs | 5.0 | 11.8 | **13.3** | 12 |
| every other block bench | 9.1 | **17.8** | **24.4** | 15 |
| logic bench and the logic fault | 2.7 | 5.3 | 7.3 | 12 |
| reset bench and the ctle fault | 0.0 | 0.1 | 0.1 | 1 |
| signoff's own processes and the posts | 0.5 | 0.8 | 1.1 | |
| flow and the quad's configuration, not built, at their ceiling | 21 | 21 | 21 | 21 |
| total | 120.8 | **216.2** | **265.3** | 200 |

The lane costs 1.81 to 2.16 CPU s a simulated bit over its 228 bits in the run of a7778bd, 2.70 to 3.34 in that of a88ffd0, and 3.7 to 4.3 in that of f54831a (lane notes, The cost of a simulated bit), against the 2 CPU s and 6 CPU minutes a corner of `lane_speed`. The lane bench sits 1.3 CPU minutes under its ceiling in the faster run. The cuts to pi_phase, pi_step, thskew and wordmap took out what no measurement read and left their costs within a few per cent, because nearly all they simulate is read or is settling at slow (pi, th_quad and deser notes). The slicer benches and track_guard, ctle_tran and div5_start came down by a fifth to a half.

## Set-up and use

The project needs `signoff`, the sign-off command of this workplace, beside ngspice 45, Icarus Verilog, Verilator, Yosys and the SKY130 PDK under `$PDK_ROOT` (`$PDK` is `sky130A`). Python packages go in the project's own venv:

```
export PDK_ROOT=/opt/pdk PDK=sky130A
make venv        # .venv from requirements.txt, once
make test        # the unit tests, about 3 CPU minutes
```

`signoff`'s last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. The locked limits in `signoff/rx.limits.toml` and `signoff/th_quad.limits.toml` are the specification's and are never edited.

| Command | What it does | CPU minutes | Exit status |
|---|---|---|---|
| `make test` | the unit tests | about 3 | non-zero when a test fails |
| `make check` | the unit tests, then `signoff run` on every configuration in `signoff/`, `signoff/pending`, and the CPU minutes of every item of the CI budget | about 100 to 250 by the machine, 18 to 47 minutes on 8 cores | non-zero when `signoff run` ends in `SIGNOFF FAIL` or `ERROR`, or when a run's CPU cannot be counted; an item over its ceiling is marked and does not fail it |
| `make lane` | the lane bench at tt: its figures, then its measured and predicted instants, its eye edges and its signed offset from the eye's middle | about 10 to 22 by the machine | non-zero when a row that the lane prints is missed, as `signoff sim` does |
| `make model` | the model bench at tt: block record, training on the plant, hmargin, then the bathtub table | about 3 to 8 by the machine | non-zero while the `resume` row it prints is not measured |
| `make lane508` | the lane bench at tt, slow and fast with 508 compared bits (DR14), with the eye over the first and last 127 of them (DR12) | about 140 | as `make lane` |
| `make rtl-lint`, `make rtl-synth` | Verilator `--lint-only -Wall` and Yosys synthesis of `rx_logic` | under 1 | non-zero on a warning or a failed synthesis |
| `make model-bench` | the plant's speed in bits per second on one core | under 1 | |
| `make tables`, `make channel` | regenerate the sizing tables and the channel ladder | a few | |
| `.venv/bin/python benches/crossed_config.py` | writes `build/crossed/crossed.toml`, each block's shortest bench at the four crossed corners (crossed-corner notes); run a bench there with `signoff sim build/crossed/crossed.toml BENCH --corner ss_cold` | under 1, and about 8 a crossing for its benches | as `signoff sim` |

## The model and lane benches

`benches/lane_bench.py` runs as two command benches. As `model` it measures the blocks at its corner, builds the model's block record from those runs, trains the logic on the model's plant and prints the model's figures. As `lane` it does the same and then runs the whole transistor lane on the logic's codes.

1. Tap transfer: summer output against the held differential input from -300 to +300 mV at ten codes of each tap, each code one transient over pseudo-time whose points are the operating points at each level.
2. Sampling instants: the four slices' sampling edges and P0's rise at interpolator code 0, and the track-and-hold gain, with pi, ckbuf and th_quad on the bench clocks, rx_lane's own wires on the clock nets and the lane's 25 ps maximum step, read over the last three of nine periods. The bench fails when those edges drift by more than 2 ps a period. The model's phase table is the line of 25 ps a code through code 0.
3. Channel: the ladder's SDD21 and FEXT from one `.ac` are fitted with scikit-rf (delay out, then back in). The settling window ends at the first bit from which the missing history before bit 0 moves the pads by under 1 mV, summed exactly over the periodic PRBS7 from the fitted pulse, with the aggressor's FEXT tail as a bound (94 bits at tt).
4. Front end: the victim's and the aggressor's pulses through the channel, rx_term and ctle with slice 0 held in track, from one `.ac` read at the CTLE output and on slice 0's hold capacitor, and the track-and-hold's kick from a short clocked step run less a held one.
5. Block decks cut to what the record reads: `th_quad_hold` (droop, feedthrough, pedestal), `summer_noise`, `slicer_dc_record` (offsets and trim step), `slicer_eslicer_record` (threshold) and `slicer_noise_record`, and `th_quad_noise` and `ctle_noise` whole, through the corner's models and cells.
6. Record: the figures above make the corner's block record (`blocks.json` in the run folder), which the model checks.
7. Training: `rx_logic` runs in cocotb on Verilator around the plant of that record, from reset through trim, acquire, adapt and centre into track, at 0, +100 and -100 ppm (at 0 ppm alone in the `lane` bench, which needs only those codes), and the plant's locked phase is kept over 2,048 words of track.
8. Model (bench `model` only): `hmargin_ui` is the smaller of the ±100 ppm margins, each the worst over the four data slicers of the statistical eye at 1e-12 around the locked-phase histogram, with 5 ps rms random jitter and 1 mV rms input noise. The bench also prints the eye at the locked phase with the trained taps and with pre and post at zero, the receiver's noise referred to the pads, and the instant that the phase table gives at the 0 ppm code, and writes the bathtub (`bathtub.txt`: BER at the data threshold against slice 0's phase, each slicer and the worst, with the locked phases marked). `doc/plot_bathtub.py` draws it.
9. The lane (bench `lane` only): the 0 ppm run's codes (interpolator, taps, trims, threshold and its sign) drive the lane. PRBS7 on the victim and PRBS15 on the aggressor, both starting at their mean, run through the channel, rx_term, ctle and th_quad in the front-end trace for the settling window, 127 compared bits, and the bits to the read of the word that holds the window's last bit (55 at tt). The lane itself starts 40 ns of its own settling before the window (from bit 48 at tt), with the trace's pad voltages as its pad sources, from the clock path's running state with the slicers decided, so no slicer sits at its metastable point. Its data and clock sources are behavioural PWL sources, which set no breakpoint at every edge, and the transient runs with a 25 ps maximum step and a 1 mV node tolerance.
10. Agreement: the model replays the compared window at the instants where the lane's slices really sampled, and the lane's own eye-height code measures both (`eye_height_model_error_pct`). The lane also prints the instants that the record's phase table and clock delay give at its code beside those it measured (`model_instant_error_ps`), and the edges of the model's eye with no noise or jitter at its own instants against the lane's (`model_eye_edge_error_ui`).
11. The lane's eye against the sampling phase: each held sample, read on its follower when the summer reads it, is mapped onto the T/H input by a fitted gain, delay and offset, on a trace of the lane's front end under the lane's own data with slice 0 held in track (`front_end_trace`), and every instant is shifted together through the taps' measured transfer. On the lane's own CTLE output the next slice's opening kick would close the eye where a shifted clock would carry the kick along.

Every deck uses ngspice's default gmin stepping, and the bench fails when a saved node lies more than 0.3 V beyond a rail or vcm is more than 10 mV off its divider value.

Each sampling instant is read at the fall of its slice's track pulse and labelled with the bit due there, taking the held pulse's peak in the corner's record as the due time. Each slicer clock edge takes the label of its slice's sample 2 UI before it, and each word takes its place from the sck3 edge that decided its bit 19. The compare and the eye therefore take their alignment from timing, and the bench fails unless every bit of the window is read exactly once. It prints `bit_errors`, `bits_checked`, `eye_height_mv` (worst of the four summer outputs at their slicer clock edges, lowest one minus highest zero, and each slicer's), `eye_left_ps` and `eye_right_ps` (the edges of the lane's eye of item 11), `eye_width_ui`, `sampling_offset_ps` (the mean instant at which the slices sampled less the eye's middle, positive when late) and `eye_centre_offset_ps` (its magnitude), `summer_cm_drift_mv` (the summers' output common mode, first against last period of the window), `energy_pj_per_bit` (lane supply over the compared window), the model's replay, the operating point and its own CPU time. The transistor lane adds no noise, so it proves no low error rate.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one subcircuit per leaf, and `rx_lane.sp` |
| `benches/` | block testbenches (ngspice decks), the lane, logic and reset benches, and the operating-point check |
| `channel/` | the channel ladder and module parts, generated by `python -m model.channel ladder` |
| `model/` | channel fit, sources, cursor arithmetic, the block record, statistical eye, replay and plant |
| `rtl/` | the training logic in SystemVerilog |
| `faults/` | deliberate test bugs, applied by signoff to a copy of the project |
| `lane/` | the lane's own measurements (bit compare, eye height, energy, raw-file reader), ports, operating-point checks, the block record's arithmetic and the training run on the plant |
| `tables/` | gm/ID and delay tables and their generator |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review table, design notes, plots |
| `tests/` | unit tests of our own measurements, sources, channel fit, model, and the logic's cocotb cases |
