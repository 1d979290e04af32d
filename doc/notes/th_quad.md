# Track-and-hold quad notes

th_quad holds four slices. Each slice has an NMOS lvt track switch per side (W 8 um) with a half-size dummy driven by the inverted track pulse, a 5.8 x 5.8 um cap_mim_m3_1 hold capacitor (71 fF at tt) and a PMOS lvt source follower (W 20, L 0.35) in its own n-well with its body on its source. A PMOS lvt load of 200 uA sits between each output and vdd. The 20 uA at `ib` ends in an NMOS diode, is doubled into a PMOS diode and copied five times into each load, so the block draws about 1.6 mA in the followers and the rest in the clock gates.

## Track pulses

Each slice has its own track gate, a NOR of the inverted, delayed opening phase and the undelayed closing phase:

- trk_k rises after P_k has passed three inverters and the NOR's series pull-up.
- trk_k falls when P_k+1 turns on the NOR's single pull-down, which is the sampling edge.

Every p input drives the opening path of one slice and the closing input of the slice before it, so all four p inputs carry the same load and the four sampling edges see the same path. In layout p0 must reach slice 3 over a route as long as the other closing lines. Each p input presents about 25 fF at tt, of which 9 fF is the estimated route.

The opening delay (P_k at vdd/2 to trk_k at 0.6 V) is 151 ps at fast and 278 ps at slow. We kept it near 150 ps at fast because the slicer that fires on the same phase must finish its aperture before the next slice starts to track, with about 100 ps in hand at fast. That guard depends on ckbuf and the slicer and has not been simulated here.

## Ports and loads

| Port | Direction | Notes |
|---|---|---|
| in_p, in_n | in | CTLE output, 0.35 to 0.55 V common mode. About 34 fF per side while all slices hold and 130 fF while one tracks (tt) |
| p0 to p3 | in | CMOS 50 % phases, P_k+1 rising 800 ps after P_k |
| h0_p to h3_n | out | held outputs, 0.99 V (fast), 1.08 V (tt) and 1.15 V (slow) common mode at the ctle's own output level |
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

From `signoff sim signoff/rx.toml BENCH --corner C`, schematic, real summers as load.

| Figure | tt | slow | fast |
|---|---|---|---|
| input_cm_v | 0.430 | 0.498 | 0.372 |
| gap_ps | 141.5 | 196.4 | 113.7 |
| sample_error_mv | 4.56 | 4.28 | 2.85 |
| edge_spread_ps | 0 | 0 | 0 |
| opening_delay_ps | 203.0 | 277.9 | 150.8 |
| gain | 0.877 | 0.870 | 0.871 |
| output_cm_v | 1.075 | 1.145 | 0.993 |
| settle_error_pct | 0.96 | 0.44 | 0.63 |
| held_error_pct | 0.50 | 1.83 | 0.16 |
| droop_uv | 317 | 644 | 714 |
| output_drift_mv | 1.20 | 2.65 | 2.42 |
| feedthrough_db | -36.4 | -31.0 | -37.3 |
| supply_ma | 1.92 | 1.85 | 2.03 |
| track_bw_ghz | 1.05 | 0.86 | 1.24 |
| sampled_noise_mv | 0.24 | 0.27 | 0.22 |
| output_noise_mv | 0.29 | 0.32 | 0.28 |
| output_noise_20g_mv | 0.35 | 0.39 | 0.32 |

CPU time per corner: th_quad_tran 28 to 32 s, th_quad_gap 60 to 72 s, th_quad_noise 8 to 10 s.

The held error at slow (1.83 %) misses its 1 % and stands in the pending list. It comes from the follower. At the sampling edge the held output still lags the hold node, because each output drives three summer pairs of 24 um, and as the output catches up the charge on the follower's gate-source capacitance moves onto the hold capacitor. The 0.6 UI settling of the hold capacitors themselves meets 1 % at every corner.

With the summers attached, the held output is no longer quiet in hold. The summer quads work near triode, so each summer output swing reaches its input pairs' drains and couples through their gate-drain capacitance back onto the held outputs of the neighbouring slices. That is most of droop_uv and output_drift_mv, and of the sample_error_mv of 2.9 to 4.6 mV, which was 0.002 mV with the 4 um stand-in pairs. Leakage alone is a few microvolts. The lane's eye sees this coupling, so the model should take the th_quad pulse with the summers attached.

The noise figures meet 0.4 mV. The summer pairs load the follower enough that even the unweighted output noise to 20 GHz is under 0.4 mV.

## Problems met

**Held error with the real summer load.** The first benches loaded each held output with three 4 um input devices, a sixth of the summer schematic's 72 um of gate. Private runs with 24 um pairs (tails of about 200 uA) gave a held error of 1.35 % at slow, and the benches with the real summers now give 1.83 %. More follower current helps only slowly. At slow, 300 uA per follower with a 24 um follower (2.6 mA in all) gave 0.90 %, and 400 uA with a 32 um follower (3.4 mA) gave 0.73 %, both beyond the 2.4 mA budget. A 12 um follower at the same 200 uA halves its gate capacitance and gave 1.26 % at slow (gain 0.83), but it raises the held common mode by 104 mV, which costs the summer 26 ps of settling at slow (see the summer notes), so it was not kept. Either the summer's input devices come down, or th_quad needs more current and a new hold capacitor and follower. That choice belongs to the lane as a whole and is still open.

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

- `signoff sim signoff/rx.toml th_quad_gap`, `th_quad_tran` and `th_quad_noise`, each at tt, fast and slow, schematic, with the real summers as load and the ctle's common mode.
- Private ngspice runs of th_quad_tran at slow with the CTLE common mode at 0.35 and 0.55 V (settle_error_pct 0.47 and 0.82 with the final sizes) and with a 470 ohm source, and at all three corners with the summer schematic's input devices as load.
- Private runs of the input and p-pin capacitance at tt, and of the overlap copy described above.
- `signoff sim signoff/rx.toml th_quad_tran --at temp=95` at tt and fast for the droop row: droop_uv 88 and 280, held_error_pct 0.99 and 0.32, feedthrough_db -36.2 and -37.5.
- th_quad_tran at slow and summer_tap at slow and fast on a private copy with 12 um followers.

## What was not run

- No mismatch run and no run of the thskew bench. edge_spread_ps here is zero only because the schematic is symmetric.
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
