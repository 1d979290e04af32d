# Model notes

The model is NumPy under `model/`. It takes the block figures of one corner as a record (`model/blocks.py`), builds a statistical eye from them (`model/stateye.py`), replays a lane window without noise (`model/replay.py`) and runs a bit-level plant for the logic bench (`model/plant.py`). The `model` and `lane` benches build the record of their corner from block simulations that they run themselves, and the logic trains on the plant built from it. The logic bench still runs on the single-pole known-answer record of `blocks.synthetic()`, which holds no corner's figures.

## Signal path

Every pulse is the response to one +1 symbol in ±1 signalling, timed from the bench origin, so a waveform is Σ s_j p(t − jT) with T = 800 ps. Bit 0's edge centre lies at one UI plus half an edge, as in the bench sources. `blocks.from_fits` makes the victim and FEXT pulses at the pads from the channel's scikit-rf fits with the delay put back (DR1), for the source's 0.8 Vppd EMF into a matched load.

The path to one decision is:

- front end: v(t) = channel ⊛ CTLE step response, or the front-end pulse at the T/H input measured with the T/H not clocked (L16)
- held sample: x(t) = g_th [track(v)(t) + κ v(t + δ)] + pedestal, where track is the first-order tracking pole and κ v(t + δ) is the T/H kick at its fixed place δ against the sampling instant (L16)
- reading a sample that is a UI old (a = 1, 2, 3 for pre, main, post): x_a = (1 − λa/3) x + g_th (λa/3 + f) v(t_d), with λ = droop / 0.4 V and f the hold feedthrough, both at the slicer's instant t_d
- summer: y[n] = T_pre(c_pre, x[n+1]) + T_main(c_main, x[n]) + T_post(c_post, x[n−1]), where each T is the measured transfer over the held-sample range at the code in use, interpolated between measured codes, and the sign bit negates it (L11)
- data slicer k: decides 1 when y + o_k + (trim_k − 32) s_trim > 0
- error slicer (phase 0): decides 1 when y + o_e + (trim_e − 32) s_trim > ±thr(code), with the minus sign when thr_sign is 1

Slice k samples at pi_phase[code] + clock_delay[k] + m·3.2 ns. Summer n reads slices n+1, n and n−1 and fires on the sampling edge of slice n+2, two UI after its main sample, so t_d is that edge.

## Block record

| Field | Unit | Meaning | Checked |
|---|---|---|---|
| time | s | uniform axis from the bench origin | step 0.05 to 10 ps, at least 20 UI |
| channel, fext | V | victim and aggressor pulses at the pads | peak 1 mV to 0.5 V, FEXT under half of it |
| ctle_step | V/V | CTLE step response on the same step | settles at 0.1 to 10 |
| front_end, front_end_fext | V | pulses at the T/H input, replacing channel ⊛ CTLE | both or neither |
| kick_offset, kick_gain | s, V/V | place and size of the T/H kick | −3 to +1 UI, at most 0.5 |
| th_gain, th_bandwidth | V/V, Hz | T/H gain and tracking bandwidth | 0.3 to 1.5, 0.1 to 10,000 GHz |
| th_droop, th_feedthrough, th_pedestal | V, V/V, V | droop over 3 UI, hold feedthrough over the gain, differential pedestal | 0 to 50 mV, 0 to 0.3, ±0.1 V |
| taps | V | summer output against held input (±0.25 V at least) for 3 or more codes | rising in input, not falling in code |
| slicer_offset | V | what each slicer of d0 to d3 and e adds to its input at trim code 32 (decided = y + offset + trim > 0), so the negative of its threshold there | 5 values, ±0.1 V |
| trim_step | V | trim step | 0.5 to 10 mV |
| threshold_codes, threshold_volts | V | error-slicer threshold against code | rising, 0 to 0.5 V |
| ctle_noise, th_noise, summer_noise, slicer_noise | V rms | CTLE input, held sample, summer output, slicer input | 0.1 uV to 30 mV |
| pi_phase | s | P0 rise against the bench origin, codes 0 to 127 | 128 rising steps of 5 to 60 ps, wrap included |
| clock_delay | s | P0 rise to the sampling instant of slices 0 to 3 | within 100 ps of 1 UI spacing |

A missing or garbled figure raises `BlockError`. The ranges are wide enough for every corner and narrow enough that a figure given in mV, ps or dB fails.

## Record from the benches

`benches/lane_bench.py` builds the record of its corner before it trains the logic (`lane/record.py` holds the arithmetic, with known-answer tests in `tests/test_record.py`). Every figure comes from a simulation in the run folder, through the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.

| Field | Source |
|---|---|
| channel, fext | the ladder's SDD21 and FEXT, from one `.ac` with each pair driven differentially, fitted with scikit-rf, delay put back, on a 2 ps axis as long as the front-end pulse (79 ns) |
| front_end, front_end_fext | the transfer from the victim's and from the aggressor's source to the CTLE output in one `.ac` of the channel, rx_term, ctle and th_quad with slice 0 held in track, made into the pulse of one +1 symbol (see Front end below) |
| th_bandwidth | the single pole that best maps that victim pulse at the CTLE output onto the pulse on slice 0's hold capacitor from the same `.ac` (least squares, free gain, which must lie within 0.8 to 1.2) |
| kick_offset, kick_gain | a clocked step run less a held one of the same length at the opening slice's sampling edge, per volt of step, placed one UI before the sampling instant |
| th_gain | held output over a 50 mV input, median over the four codes of the sampling-instant deck |
| th_droop, th_feedthrough, th_pedestal | `th_quad_hold`, which runs the circuit, stimulus and measures of `th_quad_tran` with slice 0 first opening at 0.2 ns instead of 2 ns and prints only what the record reads: droop over 3 UI referred to the input, feedthrough in dB turned into V/V, and the held output at zero input (`pedestal_mv`). All three equal those of `th_quad_tran` in every printed digit at tt, slow and fast (317.13 uV, -36.3497 dB and -0.0597 mV at tt, schematic, runs in the track-and-hold notes under Record deck) |
| th_noise | `th_quad_noise` unchanged: held output noise with the summers as load. The model bench also prints its `th_sampled_noise_mv` and `th_output_noise_mv` for the project rows |
| taps | the lane bench's tap transfer, -300 to +300 mV at ten codes, each code one transient over pseudo-time whose points are the operating points at each level (at tt within 9.2 uV of the 241 separate operating points it replaces, lane notes, Run time); the summer's own output at code 0 is kept in main and taken out of pre and post, so it is counted once |
| slicer_offset, trim_step | `slicer_dc_record` on the fixture and grid of `slicer_dc`: the data slicer's threshold at code 32 for d0 to d3, the error slicer's for e, each with its sign turned (`lane.record.slicer_entries`), and the mean trim step from codes 0 and 63 (at tt the same figures as `slicer_dc`, runs in Slicers, Record decks) |
| threshold_codes, threshold_volts | `slicer_eslicer_record` on the fixture and grid of `slicer_eslicer`: threshold at codes 0, 16, 32, 48 and 63 for the positive sign, less its value at code 0 (codes 0, 32 and 63 as `slicer_eslicer` at tt, and the model within 0.73 of a code step at the codes measured between) |
| slicer_noise | `slicer_noise_record`: the decision statistics of `slicer_noise` with a 200 ps step ceiling between noise windows (at tt the same counts and figure) |
| ctle_noise, summer_noise | `ctle_noise` unchanged (pad-referred, 1 MHz to 2 GHz), whose figure the model bench also prints as `ctle_input_noise_uv` for the project row, and `summer_noise`, the `.noise` analysis of `summer_tap` alone (output noise with main at code 127 and pre and post at 0, at the held common mode read from the real th_quad). It equals `summer_tap` in every printed digit at tt, slow and fast (0.892254 mV at tt, schematic, runs in the summer notes under Benches) in 6 CPU s against 124 s at tt |
| pi_phase, clock_delay | the sampling-instant deck: pi, ckbuf and th_quad with rx_lane's own wire capacitors on the clock nets, the four slices' instants and P0's rise at codes 0, 32, 64 and 96 (the first from the operating point for nine periods, each later one for eight), each the mean over the last three periods of its code, interpolated between codes; clock_delay is the median over codes of each slice's instant less the P0 rise before it (see The model on the lane's clock) |

The block decks run as the project's own decks with the corner's header and cells put in front and `$ROOT` filled in, each in its own folder of the run folder, and the bench fails when one prints an error or lacks a figure, or when its operating point lies beyond the rails or puts vcm more than 10 mV off its divider value. The interpolator table takes the quadrant corners only, so the ripple inside a quadrant (up to 7.5 ps at tt, from a private run with every 8th code) is not in the record, and neither is the 1.2 ps that the mid-quadrant codes lay off the line in a run with every 16th code. The lane's own sampling instants, not the table, are what the replay uses.

The front-end pulse ends 78 UI after its bit, so the channel's tail beyond that is not in the record.

The record costs 164 to 176 CPU s a corner, against about 1,400 CPU s before (private `signoff sim` of the model and lane benches at tt, slow and fast side by side on 8 cores, schematic; each bench prints `record_cpu_s` and each stage's CPU seconds). In the `.ci/run` of cdc6091, beside the other benches, it cost 195 to 218 CPU s.

| Stage, CPU s | tt | slow | fast | before, tt |
|---|---|---|---|---|
| tap transfer | 12 | 18 | 13 | 204 |
| sampling instants | 30 | 30 | 30 | 214 |
| channel fits | 5 | 5 | 5 | 47 |
| front-end pulse and kick | 19 | 20 | 18 | 310 |
| block decks | 100 | 103 | 98 | 630 |
| whole record | 167 | 176 | 164 | about 1,400 |

The block decks are those of step 5 in the README. For each deck we chose by the total over three corners and the hmargin fault's three model benches: a full deck F in its own bench with a cut deck C in both benches costs 3F + 9C, and the full deck in the model bench with its rows reading it there and a cut deck in the lane bench costs 6F + 3C. The first is cheaper wherever F is more than twice C, which holds for every slicer deck, `summer_tap` and `th_quad_tran`. `th_quad_noise` (5 CPU s) and `ctle_noise` (1 CPU s) are their own cut decks, so they run whole in the model and lane benches and their rows read the model bench's figures. No block deck runs more than twice a corner (the hmargin fault's model benches aside).

The logic then runs in cocotb on Verilator (`lane/training.py`) around the plant of that record, from reset through trim, acquire, adapt and centre into track, at 0, +100 and -100 ppm with seed 11 (the lane bench runs 0 ppm alone, as it needs only those codes), and records the plant's locked phase for 2,048 words of track. `hmargin_ui` is the smaller of the ±100 ppm margins, each the worst over the four data slicers of the statistical eye at 1e-12 averaged over that run's locked-phase histogram (1 ps bins). The bench uses seven near bits, a 50 uV grid for the rest and a 4 ps phase step, which read 0.2901 UI against 0.2890 UI at the model's defaults for slicer 0 on the tt record, in 11 CPU s against 368 CPU s. It also prints the eye height at the 0 ppm run's mean locked phase with the trained taps and with pre and post at zero (L12), and the receiver noise referred to the pads (DR13).

### Front end

The pulses at the T/H input come from one `.ac` of the circuit that the kick runs use: the channel module, rx_term, ctle, bias and th_quad with slice 0 held in track, and 50 ohm per side at both sources. The deck sweeps from the victim's source and then from the aggressor's, at ten points a decade from 100 Hz to 5 MHz, every 10 MHz to 2 GHz and every 20 MHz to 6 GHz, and saves only the CTLE output and slice 0's hold capacitor. `record.transfer_pulse` lays each transfer on a uniform grid from zero frequency (a cubic spline between the swept points, a straight line below 100 Hz and nothing above 6 GHz, where the path is about 90 dB down). It multiplies the transfer by the spectrum of one +1 symbol of the bench source (0.4 V EMF for one UI with 35 ps 20-80 % edges) and takes the inverse FFT on the record's 5 ps grid. The FFT period is 40 us, four time constants of the coupling capacitors, so the next period adds 2 % of their droop, about 0.2 uV of the 10.6 uV at the CTLE output. The input common mode is the pads' at the deck's operating point.

The kick keeps its own transient runs. The source falls from its mean to its low level in the first UI and steps up 8 UI later. The clocked run and a held run of the same length stop 10 UI after the step, which is the last instant that `front_end_kick` reads. Where the same kick is the largest in several of the overlapping traces, the earliest of those traces is read.

The channel fits take SDD21 and FEXT from one `.ac` of two copies of the ladder, each with one pair driven differentially, on the 5 MHz grid of the eight-port S-parameters that they replace. At tt the fits, the channel pulses and the 94 settling bits came out the same as from the S-parameters to 2e-13 V.

| Stage at tt | Before (645c071) | Now |
|---|---|---|
| front-end pulse, bandwidth, input common mode and kick | 267 CPU s | 27 to 35 CPU s (last run: `.ac` 2.4, clocked run 13.4, held run 8.4, Python 2.9) |
| channel fits | 47 CPU s | 8 CPU s (`.ac` 6.4) |

We compared the new figures with the `model` bench of 645c071 at tt and with private runs of the stage functions and of short transients of the same deck on the tt header and cells. All are schematic.

| Pulse at the CTLE output, tt | Peak | Peak time | Cursors at -2, -1, 0, +1, +2 UI | Tracking bandwidth |
|---|---|---|---|---|
| step runs of 645c071, +-200 mV at the pads | 111.64 mV | 3645 ps | -0.16, 4.56, 111.64, 13.60, -7.24 mV | 13.85 GHz |
| `.ac` as recorded | 111.48 mV | 3645 ps | 0.00, 4.78, 111.48, 14.40, -7.22 mV | 13.98 GHz |
| `.ac` every 0.25 MHz to 8 GHz | 111.49 mV | 3645 ps | 0.00, 4.78, 111.49, 14.40, -7.21 mV | 13.98 GHz |
| one symbol of 0.4 V EMF, 13 UI transient | 111.52 mV | 3645 ps | 0.00, 4.81, 111.52, 14.42, -7.18 mV | 13.85 GHz |
| one symbol of 50 mV EMF scaled by 8, 13 UI transient | 111.50 mV | 3645 ps | 0.00, 4.81, 111.50, 14.38, -7.22 mV | 13.97 GHz |

Times run from the symbol's edge centre, and the held pulse peaks 10 ps later in every row. The FEXT pulse's largest value is -9.88 mV at 3935 ps in the step runs and -10.00 mV at 3930 ps from the `.ac`.

- The recorded `.ac` lies within 5.2 uV of the fine sweep over the 78 UI record, and within 0.2 uV for FEXT.
- The small symbol agrees with the `.ac` within 90 uV over 13 UI, and within 4 uV beyond 8 UI in a 59 UI run, which checks the arithmetic and its timing.
- The full symbol differs from the small one by up to 0.64 mV and fits a 0.9 % lower bandwidth. This is the large-signal part. The step runs differ from the `.ac` by up to 0.97 mV and from the full symbol by up to 1.2 mV, so two large-signal readings of the same pulse scatter by more than the `.ac` moves the main cursors (0.8 mV at +1 UI). The 0.13 GHz in bandwidth exceeds the fit's own resolution (0.01 GHz between the two sweeps) and comes from the T/H at full swing.
- The step runs' pulse carries -0.17 mV before the pulse arrives, falling to -2 uV at 97 UI. This is the first edge, 40 UI before the step, still settling, and it leaves their tail 0.03 to 0.12 mV low at every cursor from 5 UI on. Over cursors 3 to 54 the step runs sum to 25.1 mV of |p|, the `.ac` to 28.4 mV and the small symbol to 28.3 mV. On the 645c071 record with only the front-end fields replaced, at that run's trained codes and mean locked phase, the model's eye falls from 175.3 to 168.6 mV trained and from 136.3 to 129.3 mV with pre and post at zero, almost all of it from the victim pulse's tail. The logic was not retrained and hmargin was not rerun.

For the channel alone, the pad pulse from `fft_pulse` of the ladder's SDD21 peaks at 69.33 mV at 3562 ps and the record's channel pulse from the fit at 69.50 mV at 3585 ps. At the same instants they differ by at most 0.33 mV over the record, and the FEXT pulses by 0.16 mV.

| Kick at tt | kick_offset | kick_gain | front_end_kick_mv |
|---|---|---|---|
| 645c071, 40 UI before the step, held reference from the 141 UI run | -800 ps | 0.00093 | 86.51 mV |
| now, 8 UI before the step, both runs 10 UI after it | -800 ps | 0.00073 | 86.52 mV |

With 40, 20, 10, 8, 6 and 5 UI before the step, kick_gain read 0.00093, 0.00090, 0.00083, 0.00073, 0.00086 and 0.0029, and the peak 86.51, 86.38, 86.25, 86.52, 86.93 and 87.92 mV. At 5 UI the first edge has not settled, and the step at the CTLE output is 26 % short. kick_gain is the first opening's trace at its sampling edge (0.17 to 0.22 mV), which is the size of the clocking disturbance at every sampling edge before the step (0.18 to 0.22 mV), so it is resolved to about 0.0002. The kick that makes that trace the largest is the one three openings later, and it shows in four traces at once. The earlier plain `argmax` took whichever of them float rounding favoured, and read -0.0041 with 20 UI and -0.00045 with 10 UI before the step.

A held reference computed from the `.ac` read kick_gain 0.0022 and a peak of 86.92 mV with 40 UI before the step. The CTLE compresses by 0.2 % at this step (0.29 mV at -135 mV), which is as large as the reading at the sampling edge, so the held run stays.

| New stages | tt | slow | fast |
|---|---|---|---|
| front end, CPU s | 27.1 to 33.3 | 33.6 | 28.7 |
| channel fits, CPU s | 7.8 to 8.0 | 8.7 | 8.7 |
| front-end pulse peak | 111.48 mV | 126.24 mV | 93.32 mV |
| th_bandwidth | 13.98 GHz | 7.18 GHz | 23.77 GHz |
| kick_gain | 0.00073 | 0.00089 | 0.00059 |
| front_end_kick_mv | 86.52 mV | 93.81 mV | 72.50 mV |
| input common mode | 0.514 V | 0.489 V | 0.540 V |
| settling bits | 94 | 94 | 94 |

These are private runs of `channel_fits` and `front_end_pulse` on the headers and cells of each corner (schematic), on a machine at a load of 6 to 8, where a repeated run varied by a fifth. At slow and fast the step runs in the lane notes read 126.4 and 93.3 mV for the pulse peak and 93.8 and 72.4 mV for the kick, and the earlier model runs under What was run 7.0 and 23.7 GHz for the bandwidth. The whole `model` and `lane` benches were not run with the new stages.

## The model on the lane's clock

In the run of 645c071 at tt the lane sampled 42 ps after the held pulse's peak while the model's lock sat 12 ps before it, on the same record and codes (pi 116). The record's phase table and clock delay put the lane's track-pulse falls at code 116 43.5 to 46.4 ps early on the four slices (predicted less measured, over the compared window of that run's lane record). We looked at each place where the two clocks could part:

- The due time of each bit is the held pulse's peak in both, and both read an instant as the fall of the track pulse through half supply, so neither moved anything.
- The sampling-instant deck loaded pi, ckbuf and th_quad with none of rx_lane's wire capacitors (30 fF on each of p0 to p3, 7.5 fF on each pi output). A clock-path run at code 116 with those wires put the falls 49.8 ps later and P0's rise 44.0 ps later. This was the cause.
- div5 on p0 moved slice 3 by 2 ps more and the other slices by nothing.
- The switch's real opening against the half-supply crossing of its gate shows in the lane's aperture fit: the held samples follow the T/H input as it was 2.5 ps before the fall on the lane's own CTLE output, and 4.8 ps after it on the input held in track (tt), within the 11 to 25 ps of the track RC that the record's tracking pole already carries.
- The plant's lock point: with the corrected table the logic chose code 114 at 0 ppm at tt, two steps (50 ps) earlier, and its lock sat 4 ps before the peak with the lane's code predicted 0.6 ps after it.

The deck now takes rx_lane's wires from `blocks/rx_lane.sp`. With them the record's table predicted the lane record of 645c071 at code 116 4.2 to 6.5 ps late, and the lane of a private run at code 114 0.7 to 3.0 ps late (`model_instant_error_ps` 3.0 ps, against the row's 25 ps, one interpolator step).

The second half of the gap lay in the measurement of the lane's eye. Read on the lane's own CTLE output, the eye closes where the next slice opens, which a shifted clock would carry along (lane notes, Bit compare and eye labels). On the held samples against the T/H input held in track, with the taps' measured transfer, the lane's eye at tt ran from -361 to +300 ps about its mean instant, and the model's eye with no noise or jitter at its own predicted instants from -353 to +305 ps (private run of the lane bench and its record, schematic). The lane then samples 30 ps after its eye's middle.

`hmargin` is computed on this timing: the plant's instants come from the corrected table, and its lock histogram sets the phase of the statistical eye. The lane runs on the code that the logic holds at the end of training, whose instant lies up to 8.5 ps from the lock histogram's mean (slow), and samples up to 8.2 ps from that instant, so its mean instant lay 8.6, 15.8 and 8.3 ps from the model's mean locked phase at tt, slow and fast in the `.ci/run` of cdc6091. Read at the lane's measured instant, the 1e-12 contour of the model bench's 0 ppm bathtub leaves 0.304 and 0.319 UI to the left and right at tt, 0.292 and 0.304 UI at slow, and 0.314 and 0.285 UI at fast (model estimate, without the ±100 ppm wander that `hmargin` adds), so the margin holds on the lane's own instants too. The model bench also writes `bathtub.txt` in its run folder: the BER at the data threshold against slice 0's phase from the held pulse's peak for each data slicer and the worst of them, with the 0 ppm codes, the locked phases at 0 and ±100 ppm and the instant that the table gives at the 0 ppm code. `doc/plot_bathtub.py` draws it, with the lane's measured instant from a lane run folder of the same corner, as `doc/bathtub.png`.

## Noise

The receiver's own noise is referred to the pads through the measured gains (DR13): the pad-to-summer gain is the main tap's slope at zero input times g_th times the CTLE gain (front-end pulse peak over channel pulse peak). `python -m model.blocks RECORD` prints the total and each part, and the specification's 1 mV rms input noise on top. The statistical eye adds, at the summer output,

σ² = Σ_taps T'_tap² [(G σ_in)² + (G σ_ctle)² + σ_th²] + σ_summer² + σ_slicer²,

with G = g_th × CTLE gain, because the three held samples of one summer were taken a UI apart and carry independent noise.

## Statistical eye

The eye of data slicer k at sampling phase φ (slice 0's instant in the frame of bit 0's pulse) is built in three parts:

- the nine bits with the largest coefficients in the three held inputs, enumerated exactly through the measured transfers, each pattern with its own rms σ_p² = σ² + (5 ps × dy/dt)², the slope taken by moving every sampling instant of that summer by ±0.5 ps
- every other victim bit and every aggressor bit as a two-point distribution, linear through each tap's mean slope over the near patterns, summed on a 20 uV grid
- BER(φ, v) = ½ P(y < v | 1) + ½ P(y > v | 0)

The data threshold is the slicer's residual offset after its trim (the ideal trim when the codes carry none). Eye height at a phase is the opening of the 1e-12 contour around that threshold. hmargin averages BER(φ, v_th) over the locked-phase histogram's spread about its mean, and takes the smaller of the left and right distances from the mean to 1e-12, worst over the four slicers (DR7). The histogram comes from the plant running the real loop, so CDR wander and interpolator INL enter through it.

At the edge of an open eye the far level's tail adds nothing, so a Gaussian eye's 1e-12 contour lies at Φ⁻¹(2e-12) = 6.93 σ from each level, and a threshold exactly 7.03 σ from both levels reads 1e-12.

## Replay

`replay.summer_outputs` takes the lane window's PRBS7 and PRBS15 bits, the codes and each slice's real sampling instants, and gives each data slicer's summer output at its decisions, labelled with the victim bit at the main cursor. Sources rest at their mean outside the given bits, as in the lane. The lane's own `eye_height` and `worst_eye` measure it (DR8), or `lane_eye` when the outputs carry serial bit indices (`labels=True`), and `agreement_pct` gives |model − transistors| / transistors. With noise switched on it adds the receiver's noise and the specification's input noise.

## Plant

`Plant(params, seed, ppm, data="prbs7" or "idle")` runs one word per call of `word(codes)` and returns (word, err).

| Code | Range | Meaning |
|---|---|---|
| pi_code | 0 to 127 | interpolator code, 128 steps over 4 UI; a step across 127 and 0 moves one step |
| tap_pre, tap_main, tap_post | 0 to 255 | bit 7 sign, bits 6:0 magnitude |
| trim_d0 to trim_d3, trim_e | 0 to 63 | adds (code − 32) × trim_step to the slicer input |
| thr, thr_sign | 0 to 63, 0 or 1 | error-slicer threshold, negative when thr_sign is 1 |
| cal | 0 or 1 | input isolated and tied, so the held samples carry only the pedestal and the front end's noise |

- Word bit i is the decision of serial bit i and slicer i mod 4, error bit j lies beside word bit 4j.
- A code set at one call acts on the sampling instants two words later (`LATENCY = 2`), from the third decision of that word. The first two decisions were sampled on the code before.
- The receiver's reference runs ppm above the transmitter's, so its period is 3.2 ns / (1 + ppm·1e-6). At +100 ppm the sampling phase moves 0.064 steps earlier every word.
- Noise and jitter come from one seeded generator: every held sample gets the input, CTLE and T/H noise, every summer output its own noise, every slicer its own noise, and every sampling instant 5 ps rms of jitter through the pulse's slope.
- `locked_phase()` gives slice 0's phase in the same frame as the statistical eye, for the locked-phase histogram. `outputs` holds the last word's summer outputs and `last_bits` the victim bits at their main cursors.

The plant keeps exact cursor tables of the held and input pulses at 512 phases per UI, computed on first use, and corrects each sample through the slope for the rest of the phase and for jitter. On a single-pole record with a 1 ns tail the held sample agrees with direct summation within 0.6 uV up to 1 ps from a table phase, 4 uV at 4 ps and 20 uV at 10 ps (two sigma of the jitter).

`make model-bench` runs 20,000 words of the known-answer record at +100 ppm and prints `plant_bits_per_second`.

## What was run

The unit tests (`tests/test_blocks.py`, `tests/test_stateye.py`, `tests/test_plant.py`, 131 tests) ran and passed. They hold:

- every missing field, and figures made NaN, cut short, reordered or scaled by 1e3, 1e12 or a dB value, must fail
- the single-pole pulse gives p_k = A (1 − e^(−T/τ)) e^(−kT/τ) when sampled at the end of its bit, to 1e-6 V, and through the T/H pole the known two-pole response, to 1e-6 V
- a Gaussian eye reads 1e-12 at Q = 7.03 and its 1e-6 contour where expected, with half the noise too
- a triangle pulse gives hmargin = (T/2)(1 − Qσ/A), doubling the noise moves it by (T/2) Qσ/A, unequal edge slopes take jitter through each edge's own slope, mirrored when the pulse is mirrored, and a histogram moved by ±10 ps or widened to ±20 ps moves the contour by exactly that
- the worst pick over slicers and sides with unequal values in both orders, and the slicer with 12 ps of skew as the worst
- the pre tap acts on the pre-cursor and the post tap on the post-cursor, a compressive transfer is used as measured, and FEXT closes the eye by its cursor
- replaying a window built sample by sample reads 0 %, noise gives the expected spread, and swapping pre and post shows a gap
- the plant gives error-free PRBS7 and idle words in serial order, one flipped channel bit gives exactly one word bit error, error bits sit beside every fourth word bit, ±100 ppm moves the phase by the expected steps, the code latency, the interpolator's INL and its wrap, the trim in cal against the whole path's offset, the slicer noise rms, the jitter through the slope, and seeded repeats
- the plant's summer outputs agree with the replay's within 30 uV on a record with droop, feedthrough, pedestal, kick, skew, FEXT and compressive taps at +60 ppm, and its error rate over 50,000 bits agrees with the statistical eye's BER (1e-2) within 10 %

| Run | Result |
|---|---|
| `make model-bench`, known-answer record (18 cursor columns), one core, other simulations on the machine | 1.0e5 to 1.5e5 bits/s |
| the same plant on a single-pole record with a 4 ns tail (84 cursor columns) | 1.1e5 bits/s |
| `python -m model.blocks` on the known-answer record | 920 uV rms at the pads from the receiver, 1.36 mV with the specification's 1 mV |
| `stateye.hmargin` on the known-answer record, main at 127, post at −40, pre at 0, locked at the held pulse's peak | 0.167 UI (right side, the single-pole pulse peaks at the end of its bit), 10 CPU s for four slicers |

In the `.ci/run` of cdc6091 (clean clone, schematic records of each corner, the model bench's own runs) the logic reached track at 0 and ±100 ppm at every corner with no checker error in 2,053 words of track.

| Figure | tt | slow | fast |
|---|---|---|---|
| `hmargin_ui` (worst of ±100 ppm) | 0.287 | 0.251 | 0.258 |
| margin at +100 and −100 ppm | 0.287, 0.288 | 0.264, 0.251 | 0.258, 0.274 |
| eye at the locked phase, trained and with pre and post at zero | 165, 127 mV | 120, 88 mV | 147, 116 mV |
| locked phase from the held pulse's peak (0 ppm) | −22.9 ps | −26.2 ps | −25.1 ps |
| instant that the table gives at the 0 ppm code, from the same peak | −29.3 ps | −17.7 ps | −38.9 ps |
| lane's measured mean instant at that code (lane bench) | −31.5 ps | −10.4 ps | −33.4 ps |

The `.ci/run` of 8f3e8a8 gave 0.281, 0.274 and 0.254 UI on the old timing. All figures are model estimates on schematic block runs, with 5 ps rms random jitter, ±100 ppm and 1 mV rms input noise. The summer's output noise is the largest part of the receiver's own noise at every corner. The main tap is set where the summer's output at the held main cursor meets the threshold DAC's mid-range, which at fast is full scale.

A first record took the T/H bandwidth from `th_quad_noise` (1.05 GHz at tt). That figure is the follower's output pole under the summers' load, which the summer never sees because it reads a sample one to three UI old, and it cut the held pulse's peak, so the bandwidth is now fitted from the pulse on the hold capacitor itself.


## Problems met

- The first plant evaluated every sample by interpolating the pulse at each cursor and ran at 2.3e4 bits/s. Numpy's call overhead dominated at 20 samples a word, so the cursors are now tabulated per phase level and per slot, and the samples of a word come from one batched product.
- `einsum` over a table with the channel axis last cost 150 us a word at 300 cursors. The table now keeps the cursor axis last and uses a batched matrix product (19 us).
- A test record built from an unsigned PRBS array gave 255 for a zero symbol in `2 × bit − 1`. The replay and plant convert bits to floats before forming symbols.
- The record took each slicer's threshold at trim code 32 as the offset that the plant and the eye add to the slicer's input, so the model's slicers sat at the opposite side of zero from the transistors' by twice their threshold. With the data slicer's threshold at +0.05 mV this moved nothing, but the error slicer's +9.6 mV at tt put its model threshold 19 mV below the transistor's, which by that arithmetic puts the trim that the logic finds on the model about 8 codes from the transistor's zero (9.6 mV each way at 2.3 mV a code); the old runs' trims were not read back. It showed once the data slicer was centred and its threshold at code 32 became +5 mV: the lane would have taken trims 4 codes from the transistors' zero. `lane.record.slicer_entries` now turns the sign, and `tests/test_record.py` has a known answer (a +5 mV threshold at 2.5 mV a code is nulled at code 34, and +9.6 mV for the error slicer at code 36; a swapped sign gives 30 and 28, a doubled offset 36 and 40). The runs before this change trained the lane's error slicer on the wrong side; no lane row reads the error slicer's decisions.
- A Gaussian eye exactly at Q = 7.03 is closed at 1e-12 under the ½ P1 + ½ P0 definition, because both tails add at the threshold. The height tests therefore use eyes well inside the contour.

## Not done

- The logic bench still runs on the known-answer record, not on a tt record from its own block simulations.
- The model bench does not yet run idle and resume (`resume_ns`).
- DR14's per-slicer eyes over 127 and 508 bits are not printed.
- The phase table holds no ripple inside a quadrant, which reaches 0.92 LSB at slow and fast in `pi_phase`. The model's instant at the lane's code came within 9.8 ps of the lane's at every corner in the `.ci/run` of cdc6091, so the ripple at those codes was small, but at other codes it is not in the model.
