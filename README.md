# keiro receiver slice

keiro is transistor-level PHY IP on open PDKs. This is its first product, a 1.25 Gb/s NRZ receiver slice in SKY130 for the host-side electrical input of a 1 Gb/s optical module. It takes the pads to a 20-bit word on a 62.5 MHz word clock, at 1.8 V ±5 % from −20 to 95 °C.

The equaliser is a quarter-rate interleaved discrete-time FIR. A fixed CTLE takes the long tail of the channel, four track-and-hold slices keep the last three samples at all times, and four Gilbert-cell summers weight the held pre, main and post samples with currents from three shared 7-bit tap DACs. StrongARM slicers decide, and CMOS 1:5 deserialisers form the word. A CML phase-interpolator pair on quadrature 312.5 MHz clocks places the sampling phases in 25 ps steps.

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

Every leaf is a hand-written SPICE subcircuit under `blocks/`, sized from the gm/ID and delay tables in `tables/`. `blocks/rx_lane.sp` is the top level. The training logic is synthesisable SystemVerilog under `rtl/` (top `rx_logic`), and the statistical eye, replay and bit-level plant are NumPy under `model/`. The logic runs closed-loop on the plant in the logic bench. The lane still takes its codes from a first-cut search, because no bench builds a corner's block record for the model yet (see the open items below).

## Results

All figures are from the schematic (no block is drawn yet) and from ngspice with the SKY130 models. The transistor lane adds no noise, so its bit count proves no low error rate.

| Figure | Value | Run |
|---|---|---|
| PRBS7 bit errors, pad to word, aggressor on | 0 errors in 127 compared bits (after 133 settling bits) | `lane` at tt in the `.ci/run` of commit e491989 on a clean clone |
| Eye height, worst of the four summer outputs at their slicer clock edges | 260 mV | same run |
| Energy of the analog lane with interpolator and clock buffers | 18.8 pJ/bit | same run |
| Lane simulation cost | 4.7 CPU s per simulated bit, 1,730 CPU s for the whole bench | same run |
| Channel SDD21 and FEXT at 625 MHz | -15.98 dB and -30.03 dB | `channel_ac` at tt, slow and fast |
| Termination, differential | 100.1 ohm (84.9 to 116.6 over the corners) | `rx_term_dc` |
| CTLE peaking and peak frequency | 8.7 dB at 633 MHz (8.5 dB at 507 MHz slow, 8.6 dB at 790 MHz fast) | `ctle_ac` |
| CTLE input-referred noise, 1 MHz to 2 GHz | 181 uV rms (221 uV at slow) | `ctle_noise` |
| Track-and-hold gain and smallest track gap | 0.877, 114 ps at fast | `th_quad_tran`, `th_quad_gap` |
| Summer main-tap gain at full scale | 1.64 (1.56 at fast) | `summer_tap` |
| Tap DAC worst DNL, 30 mismatch samples | 0.34 LSB, no non-monotonic step | `tapdac` in the same `.ci/run` |
| Slicer offset after trim, 30 mismatch samples | 4.05 mV worst (trim at -20 C, measure at 95 C and the reverse included) | `slicer` in the same `.ci/run` |
| Interpolator DNL and INL at tt | 0.10 and 0.42 LSB (INL 0.80 LSB at slow, 1.24 LSB at fast) | `pi_phase` |
| Word map, serial bit i at word bit i | 0 wrong bits at tt, slow and fast | `wordmap` in the same `.ci/run` |

The lane runs at tt only for now. That whole `.ci/run` took 33 minutes on 8 cores, most of it the lane. The lane's eye centre at the track-and-hold input lay 80 ps from the chosen sampling delay (DR1 asks for 2 steps), and its operating point put the CTLE input common mode at 0.514 V. Every unmet row and every part not built yet is listed in `signoff/pending` with its reason.

Block figures come from the block testbenches in `benches/`, run on the schematic with `signoff sim signoff/rx.toml BENCH --corner CORNER`. The notes in `doc/notes/` give every figure at every corner and what was not run.

![Summer outputs at the slicer clocks, transistor lane at tt](doc/lane_eye.png)

The plot shows each summer's differential output around its slicer's clock edge over the compared window of the same `.ci/run` (schematic). It is drawn by `doc/plot_lane_eye.py` from that run's waveforms.

## Use

Two commands, from a fresh clone (they create the Python venv in `.venv` from `requirements.txt`):

| Command | What it does |
|---|---|
| `make lane` | runs the lane bench at tt and prints its figures |
| `make check` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, the CPU minutes of the sign-off runs and the minutes of each bench |

Other targets:

| Command | What it does |
|---|---|
| `make lane508` | the lane bench at tt, slow and fast with 508 compared bits (DR14), which also prints the eye over the first and last 127 of them (DR12) |
| `make rtl-lint`, `make rtl-synth` | Verilator `--lint-only -Wall` and Yosys synthesis of `rx_logic` |
| `make model-bench` | the plant's speed in bits per second on one core |
| `make tables`, `make channel` | regenerate the sizing tables and the channel ladder |

The project needs `signoff`, the sign-off command of this workplace, beside ngspice 45, Icarus Verilog, Verilator, Yosys and the SKY130 PDK under `$PDK_ROOT`. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. The locked limits in `signoff/rx.limits.toml` and `signoff/th_quad.limits.toml` are the specification's and are never edited.

## The lane bench

`benches/lane_bench.py` runs as the command bench `lane`. At each corner it measures the blocks through the corner's models and cells, chooses the codes on those measurements, and then runs the whole transistor lane from the bench sources through the channel to the word.

1. Tap transfer: summer output against the held differential input from -300 to +300 mV at ten codes of each tap, from operating points.
2. Sampling instants: slice 0's sampling edge at eight interpolator codes, each held eight periods after a 22 ns wait, and the track-and-hold gain, with pi, ckbuf and th_quad on the bench clocks. The bench fails when the last two edges at a code differ by more than 2 ps.
3. Channel settling: the ladder's S-parameters are fitted with scikit-rf (delay out, then back in). The settling window is the bit after which the fitted pulse's tail sums to under 1 mV.
4. Front-end pulse: a step through the channel, rx_term and ctle with slice 0 held in track, and the track-and-hold's kick as its own term.
5. Codes: the main tap at full scale, pre and post by zero forcing at the sampling delay that opens the peak-distortion eye most, and the interpolator code whose sampling instant falls on that delay. This first-cut search will be replaced by the logic running on the model.
6. The lane: PRBS7 on the victim and PRBS15 on the aggressor, both starting at their mean, for the settling window, 127 compared bits, 60 bits of latency and one spare word. It starts from the clock path's running state with the slicers decided, so no slicer sits at its metastable point.

Every deck uses ngspice's default gmin stepping, and the bench fails when a saved node lies more than 0.3 V beyond a rail or vcm is more than 10 mV off its divider value.

Each sampling instant is read at the fall of its slice's track pulse and labelled with the bit due there, each slicer clock edge takes the label of its slice's sample 2 UI before it, and each word takes its place from the sck3 edge that decided its bit 19. The compare and the eye therefore take their alignment from timing, and the bench fails unless every bit of the window is read exactly once. It prints `bit_errors`, `bits_checked`, `eye_height_mv` (worst of the four summer outputs at their slicer clock edges, lowest one minus highest zero, and each slicer's), `eye_width_ui` (the open equalised eye at the T/H input, through the taps' small-signal weights, against sampling phase), `eye_centre_offset_ps` (its middle against the mean instant at which the slices sampled), `summer_cm_drift_mv` (the summers' output common mode, first against last period of the window), `energy_pj_per_bit` (lane supply over the compared window), the operating point and its own CPU time. The transistor lane adds no noise, so it proves no low error rate.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one subcircuit per leaf, and `rx_lane.sp` |
| `benches/` | block testbenches (ngspice decks), the lane, logic and reset benches, and the operating-point check |
| `channel/` | the channel ladder and module parts, generated by `python -m model.channel ladder` |
| `model/` | channel fit, sources, the first-cut code search, the block record, statistical eye, replay and plant |
| `rtl/` | the training logic in SystemVerilog |
| `faults/` | deliberate test bugs, applied by signoff to a copy of the project |
| `lane/` | the lane's own measurements (bit compare, eye height, energy, raw-file reader), ports and operating-point checks |
| `tables/` | gm/ID and delay tables and their generator |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review table, design notes, plots |
| `tests/` | unit tests of our own measurements, sources, channel fit, model, and the logic's cocotb cases |
