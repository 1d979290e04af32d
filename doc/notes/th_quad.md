# Track-and-hold quad notes

th_quad holds four slices. Each slice has an NMOS lvt track switch per side (W 8 um) with a half-size dummy driven by the inverted track pulse, a 5.8 x 5.8 um cap_mim_m3_1 hold capacitor (71 fF at tt) and a PMOS lvt source follower (W 20, L 0.35) in its own n-well with its body on its source. A PMOS lvt load of 400 uA sits between each output and vdd. The 20 uA at `ib` ends in an NMOS diode, is scaled by four into a PMOS diode and copied five times into each load, so the block draws about 3.3 mA in the followers and their bias and the rest in the clock gates. Each follower's n-well loads its output with 16 fF to the substrate.

## Track pulses

Each slice has its own track gate, a NOR of the inverted, delayed opening phase and the undelayed closing phase:

- trk_k rises after P_k has passed three inverters and the NOR's series pull-up.
- trk_k falls when P_k+1 turns on the NOR's single pull-down, which is the sampling edge.

Every p input drives the opening path of one slice and the closing input of the slice before it, so all four p inputs carry the same load and the four sampling edges see the same path. In layout p0 must reach slice 3 over a route as long as the other closing lines. Each p input presents about 25 fF at tt, of which 9 fF is the estimated route.

The opening delay (P_k at vdd/2 to trk_k at 0.6 V) is 151 ps at fast and 278 ps at slow. We kept it near 150 ps at fast because the slicer that fires on the same phase must finish its aperture before the next slice starts to track, with about 100 ps in hand at fast. `track_guard`, which runs the real ckbuf and slicers, gave 205.1 ps at fast with the present block.

## Ports and loads

| Port | Direction | Notes |
|---|---|---|
| in_p, in_n | in | CTLE output, 0.35 to 0.55 V common mode. About 34 fF per side while all slices hold and 130 fF while one tracks (tt) |
| p0 to p3 | in | CMOS 50 % phases, P_k+1 rising 800 ps after P_k |
| h0_p to h3_n | out | held outputs, 1.13 V (fast), 1.22 V (tt) and 1.30 V (slow) common mode at the ctle's own output level |
| ib | in | 20 uA from bias, into an NMOS diode |

## Benches

The benches take the block's input levels and loads from the real blocks around it, at each corner. Shared parts are in `benches/th_quad_parts.sp`:

- `frontend_rest`: the pads at rest behind the module's coupling capacitors, rx_term, the ctle with cal low, and the bias block with the bench's 20 uA reference beside 100 Mohm. Each deck runs an operating point on it first, reads the ctle output common mode and sets its data source to that level (`in_cm`) before the measurement. The bias block also feeds `ib` of th_quad and the summer tails.
- `th_quad_ctle_output`: the ctle output seen from the held side, which is the ctle load device itself (res_high_po_5p73, 467 ohm at tt, following the res corner) and the ctle's own 40 um plus the lane's 100 um of route. The drain capacitance of the ctle pair is not in it.
- `th_quad_summers`: the four summers wired as in the lane (summer n takes pre from slice n+1, main from slice n and post from slice n-1), every sign bit at 0, with the lane's route on every held output. Each tail is one mirror of tap DAC units at full scale (381 units of 0.7 um / 4 um against a 19-unit diode), so every held pair drives three input pairs at their largest tail. The three real DACs and four slicers in reset made th_quad_tran nine times slower (5 CPU minutes at slow).
- one small inverter (W 1/2 um) per phase, driven from 0 to vdd with 50 ps edges, for the ckbuf output.

`th_quad_noise` also loads summer 0 with a data slicer and the error slicer in reset. Every deck writes its operating point, and `benches/op_check.py` fails the run when a node lies more than 0.3 V outside the rails or vcm is more than 10 mV from 2/7 of vdd.

The block has its own supply source, so supply_ma counts th_quad alone, with its clock gates but without the 20 uA at ib.

| Bench | Figure | Definition |
|---|---|---|
| all | input_cm_v | ctle output common mode read from `frontend_rest`, used as the data source level |
| th_quad_gap | gap_ps | worst of the four pairs, trk_k rising minus trk_k-1 falling, both at 0.6 V |
| th_quad_gap | sample_error_mv | held bit n of slice 0 with bit n-3 at the opposite full level, minus the same bit with n-3 at its own level, worst polarity, referred to the input by the measured gain (±300 mV differential) |
| th_quad_gap | edge_spread_ps | spread of the four trk falling edges at 0.9 V around 800 ps spacing |
| th_quad_gap | opening_delay_ps | p0 rising at vdd/2 to trk0 rising at 0.6 V |
| th_quad_tran | gain | held differential output over input, ±200 mV |
| th_quad_tran | settle_error_pct | full-swing step present when slice 0 opens, hold capacitors 0.6 UI after trk crosses 0.9 V against the same instant one period later |
| th_quad_tran | held_error_pct | held output of that first sample against the held output one period later, over the step |
| th_quad_tran | droop_uv | hold capacitor change from 0.45 to 2.35 ns after sampling with the input at the other level, scaled to 3 UI and referred to the output by the gain |
| th_quad_tran | output_drift_mv | the same change at the held output, which also carries what the summers couple back |
| th_quad_tran | feedthrough_db | peak-to-peak held output during hold under a 625 MHz, ±200 mV tone, over the input's peak-to-peak times the gain |
| th_quad_noise | sampled_noise_mv | rms differential on the hold capacitors with slice 0 tracking, 1 MHz to 20 GHz |
| th_quad_noise | output_noise_mv | output noise density at h0 weighted by the summer's response from h0 to its output, normalised to its gain at 10 MHz, 1 MHz to 20 GHz |
| th_quad_noise | output_noise_20g_mv | the output noise at h0 with no weighting |

The project rows in `signoff/rx.toml` hold these figures at tt, slow and fast: gain (0.7 to 0.95), settle_error_pct and held_error_pct (1 %), droop_uv (1000 uV, run at 95 C at every corner), feedthrough_db (-30 dB), sampled and output noise (0.4 mV) and gap_ps (20 ps). The two noise rows read `th_sampled_noise_mv` and `th_output_noise_mv` from the model bench, which runs `th_quad_noise` unchanged for its block record, so the deck runs once a corner in each of the model and lane benches and not in a bench of its own.

### Record deck

The model and lane benches take droop_uv, feedthrough_db and pedestal_mv for the block record from `th_quad_hold`, not from `th_quad_tran`. Both decks include `benches/th_quad_tran_fixture.sp`, which holds the supplies, front end, clocks, input and load, and each sets only t0, the first opening of slice 0. `th_quad_hold` opens slice 0 at 0.2 ns instead of 2 ns, because its operating point is a steady state with every slice in hold, and it stops at 19.6 ns, just after the feedthrough window. It keeps every measure that the three figures need (the low and high held levels for gain and pedestal, the droop hold and the feedthrough hold) and drops the settling, held error, output drift and supply current. The lane bench checks its operating point against the rails and vcm as `benches/op_check.py` does.

Nothing else can go. Period 0 takes the slices from their operating point (about 0 V differential on the hold capacitors) to the low level, and period 2 does the same for the high level, where the first sample after a step is off by the held error. The 5 ps step stays too, because at 10 ps droop_uv moved by 2.4 uV at tt. The cut is therefore 8 % of the time points (4090 against 4450).

`th_quad_hold` printed gain, droop_uv, feedthrough_db and pedestal_mv equal to those of `th_quad_tran` in every printed digit at all three corners (schematic). At tt the reference is the model bench's record run of commit 645c071, and at slow and fast both decks ran through the lane bench's `block_deck` on the reference corner files (run folders `thdecks/slow` and `thdecks/fast`).

| Figure | tt | slow | fast |
|---|---|---|---|
| gain | 0.877224 | 0.869585 | 0.871021 |
| droop_uv | 317.13 | 644.225 | 713.944 |
| feedthrough_db | -36.3497 | -30.9861 | -37.2533 |
| pedestal_mv | -0.0597087 | -0.144586 | -0.033206 |

The saving is smaller than the CPU spread of the loaded machine (load 4 to 7 on 8 cores). `th_quad_hold` took 21 CPU s at tt in `thdecks/tt` against 40 s for `th_quad_tran` in the record run, 35 against 33 s at slow and 25 against 21 s at fast. Four back-to-back pairs at tt took 33, 37, 23 and 21 s against 34, 36, 24 and 28 s, 7 % less on average. The full `th_quad_tran` printed a byte-identical log at tt and at tt with 95 C before and after its fixture moved into the include (`signoff sim signoff/rx.toml th_quad_tran --corner tt`, run folders `thdecks/old_th_quad_tran` and `thdecks/new_th_quad_tran`).

We also tried a deck that starts at zero input, reads the pedestal from the first sample and needs one period less. It moved droop_uv by 3.7 uV (1.2 %) at tt, where the input had stepped by 0.2 V instead of 0.4 V two periods before the droop hold, and its pedestal read exactly 0 in the symmetric schematic against -0.060 mV. It was not kept.

## Results (schematic)

From `signoff sim signoff/rx.toml BENCH --corner C`, schematic, real summers as load, with the block as it stands (400 uA followers and wells, working tree over c9f5fa2).

| Figure | tt | slow | fast |
|---|---|---|---|
| input_cm_v | 0.430 | 0.498 | 0.372 |
| gap_ps | 141.5 | 196.4 | 113.7 |
| sample_error_mv | 2.50 | 1.74 | 1.34 |
| edge_spread_ps | 0.01 | 0 | 0 |
| opening_delay_ps | 203.0 | 277.9 | 150.8 |
| gain | 0.850 | 0.796 | 0.850 |
| output_cm_v | 1.218 | 1.297 | 1.128 |
| settle_error_pct | 0.73 | 0.03 | 0.42 |
| held_error_pct | 0.22 | 0.99 | 0.16 |
| droop_uv | 492 | 95 | 537 |
| output_drift_mv | 1.78 | 0.43 | 1.76 |
| feedthrough_db | -38.1 | -44.4 | -40.6 |
| supply_ma | 3.68 | 3.48 | 3.87 |
| track_bw_ghz | 1.21 | 0.98 | 1.45 |
| sampled_noise_mv | 0.24 | 0.27 | 0.22 |
| output_noise_mv | 0.28 | 0.28 | 0.27 |
| output_noise_20g_mv | 0.35 | 0.37 | 0.32 |

droop_uv here is at the corner's own temperature. At 95 C, where its row is judged, it is 306 uV at tt and 394 uV at fast.

CPU time per corner, for one deck at a load of 12 to 25 on 8 cores: th_quad_tran 30 to 39 s, th_quad_gap 71 to 88 s, th_quad_noise 6 to 10 s. `signoff sim` runs th_quad_tran twice at each corner, the second time at 95 C for the droop row, which at slow repeats the same deck.

With the present block and the summer's larger main tail, th_held_error misses at slow (1.15 %, see With the repaired summers below). Every other th_quad row meets its limit at all three corners, and the 0.6 UI settling of the hold capacitors themselves meets 1 % at every corner.

With the summers attached, the held output is no longer quiet in hold. The summer quads work near triode, so each summer output swing reaches its input pairs' drains and couples through their gate-drain capacitance back onto the held outputs of the neighbouring slices. That is most of droop_uv and output_drift_mv, and of the sample_error_mv of 1.3 to 2.5 mV (2.9 to 4.6 mV with the 200 uA follower), which was 0.002 mV with the 4 um stand-in pairs. Leakage alone is a few microvolts. The lane's eye sees this coupling, so the model should take the th_quad pulse with the summers attached.

The noise figures meet 0.4 mV. The summer pairs load the follower enough that even the unweighted output noise to 20 GHz is under 0.4 mV.

## Follower speed and n-well capacitance

The held error at slow came from the follower. At the sampling edge the held output still lags the hold node, because each output drives three summer pairs of 24 um. As the output catches up after the switch opens, the charge on the follower's gate-source capacitance (about 40 fF against the 71 fF hold capacitor) moves onto the hold capacitor. With the 200 uA follower at slow, the hold capacitor held 210.8 mV in the period after the step against 200.4 mV settled, 2.6 % of the step, although it had settled to 0.44 % at 0.6 UI. We added the follower wells to the schematic first and then doubled the follower current at the same width.

### Wells

Each follower sits in its own n-well tied to its source, so the well's junction to the substrate loads h_p and h_n. The combined library that the benches load has no n-well to substrate model, and signoff drops the models and includes that a block brings along. Each well is therefore a fixed capacitor (Cnw_p, Cnw_n), sized from the kit's ngspice parasitic diode `sky130_fd_pr__model__parasitic__diode_ps2nw` with the junction multipliers of the kit's ngspice corner files. The kit's Magic generator draws the follower (pfet_01v8_lvt, two 10 um fingers, L 0.35, default tap ring) in a well of 2.95 x 12.19 um, which is 36.0 um2 with 30.3 um of perimeter. Most of the capacitance is the sidewall.

| Corner | Held level | Capacitance |
|---|---|---|
| tt, 27 C | 1.08 V / 1.2 V | 15.3 fF / 15.0 fF |
| ss, 95 C | 1.15 V / 1.3 V | 16.2 fF / 15.8 fF |
| ff, -20 C | 1.0 V / 1.15 V | 14.3 fF / 13.9 fF |

The two levels are the held common mode before and after the follower change. We use 16 fF at every corner, the ss value, because slow sets the held error. The wells alone raised the held error at slow to 2.36 % and made th_track_settling miss at tt and th_feedthrough at slow (table below).

### Faster follower

The loads went from 40 to 80 um (200 to 400 uA), and the bias mirror from 4 to 8 um (xnm) and from 8 to 16 um (xpd), so the PMOS diode takes 80 uA and the loads stay at 5 uA/um and five times the diode. The follower stays at W 20, L 0.35. At 20 uA/um the gm/ID tables give gm/ID 3.7, VSG 0.82 V and fT 5.4 GHz against 5.0, 0.65 V and 3.8 GHz at 10 uA/um (pfet_01v8_lvt, L 0.35, tt), so gm rises by about half while the gate capacitance stays.

Private runs at slow, all with the wells, show why we kept the width:

| Follower W | Load current | PMOS diode | held_error_pct | output_cm_v | gain |
|---|---|---|---|---|---|
| 20 um | 200 uA | 40 uA | 2.36 | 1.145 | 0.869 |
| 20 um | 320 uA | 40 uA | 1.54 | 1.237 | 0.837 |
| 20 um | 400 uA | 40 uA | 1.16 | 1.284 | 0.808 |
| 20 um | 400 uA | 80 uA | 0.99 | 1.297 | 0.796 |
| 16 um | 320 uA | 80 uA | 1.07 | 1.298 | 0.794 |
| 16 um | 400 uA | 40 uA | 0.86 | 1.335 | 0.762 |
| 30 um | 400 uA | 40 uA | 1.69 | 1.199 | 0.855 |
| 40 um | 400 uA | 40 uA | 2.00 | 1.144 | 0.873 |
| 20 um | 600 uA | 40 uA | 0.47 | 1.375 | 0.711 |

The 30 and 40 um followers have three and four fingers of 10 um, and each well was resized from the same diode (14.2 fF at 16 um, which is 0.5 fF above the diode at 1.3 V, 17.3 fF at 30 um and 18.4 fF at 40 um). At a given current a wider follower does worse, because its gate capacitance grows as fast as its gm. The held error falls only as the current density rises, and with it VSG and the held level, so every variant under 1 % puts the held level near 1.3 V at slow. The same 400 uA loads fed from the old 40 uA diode drew 0.2 mA less at slow and gave 1.16 %. We expect that pbias, held by half the diode's gm, moves more with the eight load drains, but did not trace it, and scaled the diode with the loads.

### Results

From `signoff sim signoff/rx.toml BENCH --corner C`, schematic, real summers as load. Each cell gives tt / slow / fast, and th_droop is at 95 C.

| Row | Limit | 200 uA, no wells | 200 uA, wells | 400 uA, wells |
|---|---|---|---|---|
| th_held_error | at most 1 % | 0.50 / 1.83 / 0.16 | 0.83 / 2.36 / 0.01 | 0.22 / 0.99 / 0.16 |
| th_track_settling | at most 1 % | 0.96 / 0.44 / 0.63 | 1.10 / 0.54 / 0.75 | 0.73 / 0.03 / 0.42 |
| th_gain | 0.7 to 0.95 | 0.877 / 0.870 / 0.871 | 0.877 / 0.869 / 0.871 | 0.850 / 0.796 / 0.850 |
| th_droop | at most 1000 uV | 88 / 644 / 280 | 212 / 727 / 157 | 306 / 95 / 394 |
| th_feedthrough | at most -30 dB | -36.3 / -31.0 / -37.3 | -36.8 / -28.2 / -37.7 | -38.1 / -44.4 / -40.6 |
| track_gap | at least 20 ps | 141.5 / 196.4 / 113.7 | not run | 141.5 / 196.4 / 113.7 |
| th_sampled_noise | at most 0.4 mV | 0.24 / 0.27 / 0.22 | not run | 0.24 / 0.27 / 0.22 |
| th_output_noise | at most 0.4 mV | 0.29 / 0.32 / 0.28 | not run | 0.28 / 0.28 / 0.27 |
| output_cm_v | | 1.075 / 1.145 / 0.993 | 1.075 / 1.145 / 0.992 | 1.218 / 1.297 / 1.128 |
| supply_ma | | 1.92 / 1.85 / 2.03 | 1.92 / 1.85 / 2.03 | 3.68 / 3.48 / 3.87 |

The first column is commit c9f5fa2 (th_quad_tran rerun for this table, track_gap and noise from the results above it). The other two are the working tree over that commit. The two noise rows are judged on the model bench, which runs th_quad_noise unchanged, and the figures here are from th_quad_noise itself. The follower change adds 1.76 mA at tt (1.63 mA at slow, 1.84 mA at fast), about 2.5 pJ/bit at 1.8 V and 1.25 Gb/s.

th_held_error now meets 1 % at all three corners, but at slow only by 0.006 points (0.994 %). The hold capacitor itself now holds 205.8 mV against 200.8 mV settled at slow, 1.2 % of the step. In private runs at slow a 20 fF well gave 1.07 % and no well 0.70 %, so about 0.3 fF more on each output takes the margin away, and the drawn quad's own wiring on h_p and h_n is likely to add more than that.

What moved, and what is left:

- The held level rose by 135 to 152 mV. `summer_tap`, which reads its held level from the real th_quad, settled in 270, 441 and 365 ps at tt, slow and fast (held_cm_v 1.224, 1.304 and 1.134 V), against 267, 395 and 441 ps before (summer notes). The summer's miss moves from fast to slow, where its quads come close to triode.
- Gain at slow is 0.80, because the load has only 0.41 V across it at a held level of 1.30 V, close to its 0.32 V saturation voltage.
- A larger hold capacitor would buy margin without more current. In private runs at slow, a 6.5 x 6.5 um capacitor with this follower gave 0.47 % held error and 0.99 % settling, and the same capacitor with a 30 um follower at 400 uA gave 1.01 % at a held level of 1.21 V. Neither went through the benches.
- `track_guard` gave 205.1 ps at fast (at least 100 ps), so the faster follower does not move the held pair early.

The private runs reran the th_quad_tran deck that signoff wrote for slow, with only the follower, load, bias, well and hold capacitor lines changed. The copy with the block's own values printed the bench's figures in every digit. th_quad_tran took 30 to 39 CPU s for one deck at a load of 12 to 25 on 8 cores, th_quad_gap 71 to 88 s, th_quad_noise 6 to 10 s, summer_tap 103 to 118 s and track_guard 373 s.

### With the repaired summers

The table above ran with the summer of c9f5fa2 and with every tail of the benches' summer load mirrored from the main DAC's reference, which the summer repair raised to 30 uA. The load now mirrors the main tails from the main reference and the pre and post tails from theirs (20 uA), as in the lane, and the summers carry their larger main tail and their quarter-scale pre and post (summer notes). On that load th_quad_tran gave, tt / slow / fast:

| Row | Limit | 400 uA, wells, repaired summers |
|---|---|---|
| th_held_error | at most 1 % | 0.37 / **1.15** / 0.02 |
| th_track_settling | at most 1 % | 0.70 / 0.01 / 0.39 |
| th_gain | 0.7 to 0.95 | 0.850 / 0.796 / 0.850 |
| th_droop | at most 1000 uV | 90 / 130 / 69 |
| th_feedthrough | at most -30 dB | -41.4 / -44.4 / -45.1 |
| output_cm_v | | 1.218 / 1.297 / 1.128 |

(`signoff sim signoff/rx.toml th_quad_tran --corner C` on the merge of the follower and summer changes with the corrected load, schematic.) The held error at slow is 1.15 % against 1.83 % before the follower change, so the attempt improves the row but does not meet it, and th_held_error stays in `signoff/pending`. The margin of 0.006 points in the table above lay within what the load's own tail currents move. What is left is a larger hold capacitor, which the private runs above suggest, or less input capacitance in the summer.

## Problems met

**Held error with the real summer load.** The first benches loaded each held output with three 4 um input devices, a sixth of the summer schematic's 72 um of gate. Private runs with 24 um pairs (tails of about 200 uA) gave a held error of 1.35 % at slow, and the benches with the real summers now give 1.83 %. More follower current helps only slowly. At slow, 300 uA per follower with a 24 um follower (2.6 mA in all) gave 0.90 %, and 400 uA with a 32 um follower (3.4 mA) gave 0.73 %, both beyond the 2.4 mA budget. A 12 um follower at the same 200 uA halves its gate capacitance and gave 1.26 % at slow (gain 0.83), but it raises the held common mode by 104 mV, which costs the summer 26 ps of settling at slow (see the summer notes), so it was not kept. Either the summer's input devices come down, or th_quad needs more current and a new hold capacitor and follower. The follower now runs at 400 uA at its old width (Follower speed and n-well capacitance), which is over that budget.

**Slow opening edge.** The first cut made the opening delay with a weak NOR pull-up (2 um series PMOS) after one inverter. The switch gate then crawled through its threshold, and at slow the step had settled only to 5.3 % after 0.6 UI. We moved the delay into three inverters and widened the pull-up to 14 um, so trk now rises from 0.2 to 1.5 V in 84 ps at slow.

**Hold capacitor too large for slow.** After that fix, an 8 um switch with a 6.5 x 6.5 um capacitor still gave 1.47 % at slow, and a 6 x 6 um capacitor 0.86 %. A 10 um switch did not help, because the 400 ohm source dominates and the wider gate slows trk. At slow with the CTLE common mode at 0.55 V the 6 um capacitor gave 1.08 %. We settled on 5.8 um, which keeps the sampled noise at 0.29 mV at slow.

**Source impedance of the real CTLE.** The front-end notes give 467 ohm loads on the CTLE outputs. With a 470 ohm stand-in at slow the output error at 0.6 UI is 1.10 % (0.45 V common mode) and 1.40 % (0.55 V), while the hold capacitors are within 0.48 % at the same instant. A follower at 240 uA gained only 0.1 point and was dropped. The benches now use the ctle load device itself as the source, at the ctle's own common mode.

**Measure checks that never fired.** The first decks tested failed measures with `<` inside `let`, which the ngspice control parser takes as input redirection. The check vector was never made and the figures printed anyway. The decks now use `lt` and `gt`, and a deliberately unreachable measure prints an error and no figure.

**Droop step inside the aperture.** The droop bench first moved its input 150 ps after the nominal P1 edge. At slow the clock stand-in and the gate delay put the sampling edge later than that, so the sample was taken on the moving input and the hold then settled by 0.24 mV, which read as droop. The step now comes 400 ps after the P1 edge and the droop window starts 0.45 ns after sampling.

**Worst gap read wrongly when negative.** `compose ... values` with negative numbers reads them as a subtraction, so an overlapped gap came out as −297 ps instead of −74 ps. The worst gap and spread are now taken with `abs`-based minimum and maximum, checked with unequal values in both orders.

**Model bins in private runs.** A 4 um, nf 2, L 1 nfet_01v8 failed BSIM4's parameter check (negative Dsub) in a private deck without `ngbehavior=hsa`. The private decks now use signoff's start-up settings, and the mirror is a single 4 um finger.

## Track-window overlap check

To confirm that th_quad_gap sees the review's overlap (DR6), a copy of the block was run with trk_k formed as P_k AND NOT P_k+1 from a NAND and inverters, so that the sampling edge passes one stage more than the opening edge. At fast it gave gap_ps −74 and sample_error_mv 137. The copy was not kept.

## What was run

- `signoff sim signoff/rx.toml th_quad_gap`, `th_quad_tran` and `th_quad_noise`, each at tt, fast and slow, schematic, with the real summers as load and the ctle's common mode, for the 200 uA block and again for the present one. th_quad_tran also ran at the three corners with the wells alone and at c9f5fa2.
- `summer_tap` at tt, slow and fast and `track_guard` at fast on the present block.
- The private runs of the follower change listed in Follower speed and n-well capacitance, and ngspice runs of the kit's ps2nw diode for the well capacitance.
- Private ngspice runs of th_quad_tran at slow with the CTLE common mode at 0.35 and 0.55 V (settle_error_pct 0.47 and 0.82 with the 200 uA follower) and with a 470 ohm source, and at all three corners with the summer schematic's input devices as load.
- Private runs of the input and p-pin capacitance at tt, and of the overlap copy described above.
- th_quad_tran at 95 C at tt and fast for the droop row. With the present block it gave droop_uv 306 and 394, held_error_pct 0.47 and 0.03 and feedthrough_db -40.0 and -40.0, against 88 and 280, 0.99 and 0.32, and -36.2 and -37.5 with the 200 uA block.
- th_quad_tran at slow and summer_tap at slow and fast on a private copy with 12 um followers.

## What was not run

- No mismatch run and no run of the thskew bench. edge_spread_ps here is zero only because the schematic is symmetric.
- No layout, so the follower wells are an estimate from the kit's diode model at the generator's well size, and the drain-to-source fringe of the switches and the wiring inside the quad are not in these figures. Feedthrough will rise once the fringe is extracted.
- No run of the crossed corners, the lane or the model bench with the present block.
- No run with the real ckbuf in these benches (track_guard has it). The ctle sets the input level but is stood in by its load device, and the tap DACs by one mirror per tail.

## Sampling-skew bench cost and arithmetic

`thskew` reads one period of trk falls for each of the codes 5, 42, 79 and 116, and everything it simulates around those periods is start-up or recovery. It runs 76.8 ns at a 10 ps maximum step, and the step alone sets the time points (8261 at tt, and none rejected in the study run below), so its CPU time follows the simulated time.

| Stretch at tt | What it holds | Cut |
|---|---|---|
| 0 to 3.17 ns | the operating point, clocks at their first level | no, by estimate 2 % of the iterations, and every instant of the deck would move |
| 3.17 to 31.37 ns | start-up of code 5 up to the first trk0 fall of window 0 | no, see below |
| 31.37 to 34.57 ns | window 0, and code 42 applied at 28.8 ns reaching the cells | no, read |
| 34.57 to 45.09 ns | the period in which code 42 moves the edges, and two periods of recovery | no, see below |
| 45.09 to 72.53 ns | window 1, codes 79 and 116 as for code 42, window 2 | no |
| 72.53 to 75.73 ns | window 3, up to the trk0 fall one period after its first one | no, read |
| 75.73 to 78 ns | nothing | ends at 76.8 ns, 0.64 ns after that fall at slow (76.16 ns) |

We read every trk fall of the deck's netlist, as signoff wrote it for tt, in plain ngspice, and of the same netlist with the slow models, res and cap high, 1.71 V and 95 C (run folders `exp/study/tt` and `exp/study/slow` under `/work/runs/skew`, deck of c9f5fa2). Slices 1 to 3 against 90 degree spacing (ps, linear interpolation of the saved waveforms) in the periods up to windows 0 and 1:

| Period from | tt | slow |
|---|---|---|
| 22 ns | -0.17 0.02 1.92 | 2.31 2.11 3.20 |
| 25 ns | -0.26 -0.06 1.88 | 0.20 0.37 2.41 |
| 28 ns | -0.17 -0.08 1.86 | -0.27 -0.03 2.18 |
| window 0 | -0.28 -0.08 1.86 | -0.40 -0.13 2.10 |
| first after code 42 moved the edges | -22.9 -22.3 -15.5 | -54.2 -70.8 -49.4 |
| second | -1.48 -1.45 0.81 | -6.84 -8.48 -4.23 |
| window 1 | -0.34 -0.16 1.66 | -1.09 -1.07 1.34 |

At slow the start-up still moves slice 1 by 0.14 ps over the period before window 0, and a code jump decays by a factor of about 0.12 a period, so by extrapolation of the three periods window 1 still carries about 0.8 ps common to slices 1 to 3. That offset leaves the spread within 0.02 ps, because slices 1 and 3 set both ends of it. Neither wait can lose a period. The deck now checks the start-up: the period before window 0 must read every slice within 0.25 ps of the window (0.11 ps at tt, 0.14 ps at slow, 0.15 ps at fast), or the run prints an error and no figure.

Figures (schematic, `signoff sim signoff/rx.toml thskew --corner C --out /work/runs/skew/RUN`). Before is the deck of c9f5fa2 (`ref_thskew_tt`, and at slow and fast the same deck's control section in the run file that signoff wrote for the new deck, run in plain ngspice beside it as `old_thskew_slow` and `old_thskew_fast`). After is the deck committed with this note (`final_thskew_tt`, `final_thskew_slow`, `final_thskew_fast`).

| | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| skew_ps | 2.14 | 2.14 | 2.51 | 2.51 | 1.53 | 1.53 |
| window 0 | -0.28 -0.09 1.86 | -0.28 -0.09 1.86 | -0.41 -0.13 2.10 | -0.41 -0.13 2.10 | -0.22 -0.12 1.21 | -0.22 -0.12 1.21 |
| window 1 | -0.34 -0.17 1.65 | -0.34 -0.17 1.65 | -1.09 -1.07 1.33 | -1.09 -1.07 1.33 | -0.20 -0.06 1.27 | -0.20 -0.06 1.27 |
| window 2 | -0.33 -0.16 1.54 | -0.33 -0.16 1.54 | -1.11 -1.22 1.13 | -1.11 -1.22 1.13 | -0.18 -0.06 1.35 | -0.18 -0.06 1.35 |
| window 3 | -0.43 -0.25 1.49 | -0.43 -0.25 1.49 | -1.01 -1.37 0.87 | -1.01 -1.37 0.87 | -0.22 -0.09 1.26 | -0.22 -0.09 1.26 |
| time points | 8391 | 8261 | 8391 | 8261 | 8392 | 8262 |
| CPU s | 268 | 298 | 291 | 292 | 283 | 282 |

The CPU times are user plus system time of `signoff sim` (or of ngspice for the before runs at slow and fast) at a load of 7 to 24 on 8 cores. Only the slow and fast pairs ran side by side. The CPU time moves by 10 % from run to run, more than the 1.5 % of time points saved, so it does not show the cut. The bench stays at 280 to 300 CPU s a corner under load, against 180 s allowed.

We tried three other ways and kept none of them:

- Ending the run by a pause once window 3's first trk0 fall was known (75.93 ns at tt). The pause sets a breakpoint, which shifts the 10 ps grid of every later time point, and at slow slice 3 of window 3 moved from 0.87 to 0.84 ps.
- A 20 ps maximum step took 182 CPU s against 268 s at tt (`exp/step20`), and skew_ps rose from 2.14 to 2.81 ps (window 3 from -0.43 -0.25 1.49 to 0.49 1.13 2.81).
- An operating point with both clock pairs at their common mode until their first crossing (`exp/balanced/tt` and `exp/balanced/slow`, run to 40 ns), so that the coupling capacitors in ckbuf start without the static differential. vb and nb then start at their running values, but the slices still settled no sooner: at slow the period before window 0 moved by 0.23 ps, and window 0 read 2.25 ps (-0.44 -0.23 1.81, by the same interpolation) instead of 2.51 ps. At tt it read 2.07 ps. So the slow figure depends on the start-up by about 0.25 ps.

The bench comes under its ceiling only if it reads less (fewer codes, or code 5 in a window other than the first after the start-up) or at a coarser step, and each of these changes skew_ps.

### Skew arithmetic

For each window the deck takes the first trk0 fall after the window opens (f0) and the next fall of trk1, trk2 and trk3 after it, each at half the supply. Slice k deviates by fk − f0 − k × 800 ps, slice 0 by zero, and the window's skew is the largest deviation less the smallest. skew_ps is the worst of the four windows. A window fails the run when a measure finds no edge, when the trk0 fall after the window is more than 5 ps off its period, or when a slice lies more than 200 ps (a quarter UI) from its place, which means the edges are out of order.

`tests/test_thskew.py` runs the deck's own control section in ngspice on four track pulses from PWL sources with known fall instants. It checks the four windows' deviations and skew_ps against known values, with each window's extremes on different slices, slice 0 among them, and the worst window first and last. A factor of 2, a sign error in one slice, a swapped slice, a rise read for a fall and a spread that leaves out slice 0 each fail it. A trk that stops falling, slices 1 and 3 swapped, a trk0 period 20 ps off after a window and a start-up that still moves by 0.4 ps each make the deck print an error and no figure.

- No layout, so the n-well capacitance of the followers (about 10 fF per output) and the drain-to-source fringe of the switches are not in these figures. Feedthrough will rise once the fringe is extracted.
- No run with the real ckbuf, and no check of the slicer-to-track guard. The ctle sets the input level but is stood in by its load device, and the tap DACs by one mirror per tail.

## Cost of track_guard

`track_guard` (described in the clock notes) runs the lane's clock path, th_quad, the tap DACs, the summers and the five slicers at 5 ps, and its row reads it at fast only. It was the dearest block bench outside the record's decks. We cut two stretches that no measure reads and left the read itself where it was.

- **The op before the transient.** The deck took an `op` for `benches/op_check.py` and the transient then took the same operating point again. Each one needs dynamic gmin stepping, because at DC every slicer clock sits high and the hold capacitors float (about 1,600 Newton iterations and 20 to 25 CPU s at fast). The deck now writes `op_check.raw` from the first row of the transient (`cutout` of row 0), which is that operating point.
- **The wait before the first clock edge.** The clock sources held their start level for 3.17 ns, and the operating point already is the steady state of static clocks, so that wait guarded nothing. The first edge now comes at 100 ps (`tfirst`), every source moved 3.1 ns earlier, and the input square wave is written from its high level so that it keeps its phase to the clocks. The read starts five clock periods after the first edge (16.1 ns instead of 19.2 ns), and the run ends at 20.4 ns instead of 24 ns. At fast the last measure lands at 19.09 ns. The slow edges come about 0.8 ns later (clock notes), which 20.4 ns should still cover, but the deck was not run at slow.
- **The check.** Each held pair must read within 1 % of its level one input period (6.4 ns) earlier. Otherwise the deck prints an error and no figure. The check passed in the after run and was not forced to fail.

The read could not move earlier. We ran the unchanged deck at fast with the five guards read in every clock period (run `study_tg`). Besides the first periods, where the held pairs are not yet at full swing, the guards still move by tenths of a picosecond from period to period, and div5 on p0 repeats only every 16 ns.

| Read from (original timing) | sck1 | sck2 | sck3 | sck0 | esck |
|---|---|---|---|---|---|
| 9.6 ns | 208.50 | 203.05 | 204.32 | 207.70 | 207.83 |
| 12.8 ns | 208.70 | 203.92 | 204.82 | 207.75 | 207.88 |
| 16.0 ns | 208.67 | 203.81 | 205.08 | 208.20 | 208.33 |
| 19.2 ns (the row's read) | 208.65 | 203.64 | 204.92 | 208.44 | 208.56 |

Guards are in ps. A read after 9.6 ns would have moved guard_ps by up to 0.6 ps, so it was not taken. The bound is 100 ps.

Both runs are `signoff sim signoff/rx.toml track_guard --corner fast`, schematic, before on commit c9f5fa2 (run `ref_track_guard`) and after on the working tree committed with this section (run `new_track_guard`). Every printed figure came out the same.

| Figure (fast) | Before | After |
|---|---|---|
| guard_ps | 203.64 | 203.64 |
| track_open_ps | 200.84 | 200.84 |
| guards sck1, sck2, sck3, sck0, esck (ps) | 208.65, 203.64, 204.92, 208.44, 208.56 | the same |
| openings (ps) | 202.45, 200.86, 200.84, 204.14, 204.27 | the same |
| op_nodes_checked | 6878 | 6878 |
| simulated time, operating points | 24 ns, 2 | 20.4 ns, 1 |
| CPU s (user + system) | 357 (load 11 to 16 on 8 cores) | 291 (load 7 to 9) |

The CPU time fell by about a fifth. The aim of 90 CPU s at fast is out of reach this way. The transient costs about 13 CPU s for every nanosecond once all blocks switch, and the read needs its five edges after five settled clock periods. Only a shorter read or a lighter deck would get there, and either changes what guard_ps means.
