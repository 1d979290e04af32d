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
| h0_p to h3_n | out | held outputs, 1.06 to 1.10 V common mode for a 0.45 V input |
| ib | in | 20 uA from bias, into an NMOS diode |

## Benches

All benches use the same stand-ins, in `benches/th_quad_parts.sp`:

- a 400 ohm res_high_po_5p73 per side from an ideal differential source at 0.45 V, with 100 ps data edges, for the CTLE output
- one small inverter (W 1/2 um) per phase, driven from 0 to vdd with 50 ps edges, for the ckbuf output
- a PMOS mirror from the bench's 20 uA (1 Mohm) for the bias output
- on every held pair, three nfet_01v8_lvt input pairs (4 um / 0.15 um) with tails of about 70 uA and 15 fF of route per output, for the three summers

The block has its own supply source, so supply_ma counts th_quad alone, with its clock gates but without the 20 uA at ib.

| Bench | Figure | Definition |
|---|---|---|
| th_quad_gap | gap_ps | worst of the four pairs, trk_k rising minus trk_k-1 falling, both at 0.6 V |
| th_quad_gap | sample_error_mv | held bit n of slice 0 with bit n-3 at the opposite full level, minus the same bit with n-3 at its own level, worst polarity, referred to the input by the measured gain (±300 mV differential) |
| th_quad_gap | edge_spread_ps | spread of the four trk falling edges at 0.9 V around 800 ps spacing |
| th_quad_gap | opening_delay_ps | p0 rising at vdd/2 to trk0 rising at 0.6 V |
| th_quad_tran | gain | held differential output over input, ±200 mV |
| th_quad_tran | settle_error_pct | full-swing step present when slice 0 opens, error 0.6 UI after trk crosses 0.9 V, at the held output |
| th_quad_tran | held_error_pct | held value of that first sample against the held value one period later, over the step |
| th_quad_tran | droop_mv | held differential change from 0.45 to 2.35 ns after sampling with the input at the other level, scaled to 3 UI |
| th_quad_tran | feedthrough_db | peak-to-peak held output during hold under a 625 MHz, ±200 mV tone, over the input's peak-to-peak times the gain |
| th_quad_noise | sampled_noise_mv | rms differential on the hold capacitors with slice 0 tracking, 1 MHz to 20 GHz |
| th_quad_noise | output_noise_mv | the same at h0, with no summer bandwidth |

## Results (schematic)

| Figure | tt | fast | slow |
|---|---|---|---|
| gap_ps | 141.7 | 114.1 | 195.9 |
| sample_error_mv | 0.002 | 0.002 | 0.001 |
| edge_spread_ps | 0 | 0 | 0 |
| opening_delay_ps | 202.9 | 150.6 | 278.0 |
| gain | 0.877 | 0.871 | 0.876 |
| output_cm_v | 1.088 | 1.057 | 1.097 |
| settle_error_pct | 0.03 | 0.03 | 0.59 |
| held_error_pct | 0.012 | 0.000 | 0.108 |
| droop_mv | 0.003 | 0.003 | 0.009 |
| feedthrough_db | −51.6 | −58.5 | −45.9 |
| supply_ma | 1.87 | 1.95 | 1.82 |
| track_bw_ghz | 1.84 | 2.30 | 1.43 |
| sampled_noise_mv | 0.26 | 0.24 | 0.29 |
| output_noise_mv | 0.50 | 0.46 | 0.56 |

At slow the point 0.6 UI after opening lies about 100 ps before the sampling edge, and the 0.59 % at the output is mostly the follower catching up with its hold capacitors. The value actually held is within 0.11 % of the settled one.

Droop is small because the switches leak little at ss even at 95 C. Leakage would be highest with fast devices when hot, which none of the three corners covers.

The sampled noise is under the 0.4 mV budget. The output noise is not, because the follower's own noise is integrated up to 20 GHz on about 60 fF of load. The summer's input bandwidth will cut most of it, so the figure that counts must come from a noise run of th_quad and summer together.

## Load of the summer schematic

The benches load each held output with three 4 um / 0.15 um input devices, the size first assumed for the summer. The summer schematic in `blocks/summer.sp` has 24 um (nf 12) input devices with 129 ohm degeneration, so each held output drives 72 um of gate instead of 12 um. We ran th_quad_tran privately with that load (drains on vdd, tails of about 200 uA):

| Figure | tt | fast | slow |
|---|---|---|---|
| settle_error_pct | 1.06 | 0.37 | 3.52 |
| held_error_pct | 0.28 | 0.04 | 1.35 |
| feedthrough_db | −41.8 | −46.7 | −44.9 |

We think the held error comes from the follower's gate. At the sampling edge the follower output still lags the hold node, and the charge on its gate-source capacitance (about 45 fF against 81 fF of hold capacitance at slow) moves onto the hold node as the output catches up. More follower current helps only slowly. At slow, 300 uA per follower with a 24 um follower (2.6 mA in all) gave 0.90 %, and 400 uA with a 32 um follower (3.4 mA) gave 0.73 %. Either the summer's input devices come down towards 4 um, or th_quad needs well over its 2.4 mA and a new hold capacitor and follower, and that choice belongs to the lane as a whole.

## Problems met

**Slow opening edge.** The first cut made the opening delay with a weak NOR pull-up (2 um series PMOS) after one inverter. The switch gate then crawled through its threshold, and at slow the step had settled only to 5.3 % after 0.6 UI. We moved the delay into three inverters and widened the pull-up to 14 um, so trk now rises from 0.2 to 1.5 V in 84 ps at slow.

**Hold capacitor too large for slow.** After that fix, an 8 um switch with a 6.5 x 6.5 um capacitor still gave 1.47 % at slow, and a 6 x 6 um capacitor 0.86 %. A 10 um switch did not help, because the 400 ohm source dominates and the wider gate slows trk. At slow with the CTLE common mode at 0.55 V the 6 um capacitor gave 1.08 %. We settled on 5.8 um, which keeps the sampled noise at 0.29 mV at slow.

**Source impedance of the real CTLE.** The front-end notes give 467 ohm loads on the CTLE outputs. With a 470 ohm stand-in at slow the output error at 0.6 UI is 1.10 % (0.45 V common mode) and 1.40 % (0.55 V), while the hold capacitors are within 0.48 % at the same instant. A follower at 240 uA gained only 0.1 point and was dropped. The bench keeps the 400 ohm stand-in, and the lane with the real ctle will show the true figure.

**Measure checks that never fired.** The first decks tested failed measures with `<` inside `let`, which the ngspice control parser takes as input redirection. The check vector was never made and the figures printed anyway. The decks now use `lt` and `gt`, and a deliberately unreachable measure prints an error and no figure.

**Droop step inside the aperture.** The droop bench first moved its input 150 ps after the nominal P1 edge. At slow the clock stand-in and the gate delay put the sampling edge later than that, so the sample was taken on the moving input and the hold then settled by 0.24 mV, which read as droop. The step now comes 400 ps after the P1 edge and the droop window starts 0.45 ns after sampling.

**Worst gap read wrongly when negative.** `compose ... values` with negative numbers reads them as a subtraction, so an overlapped gap came out as −297 ps instead of −74 ps. The worst gap and spread are now taken with `abs`-based minimum and maximum, checked with unequal values in both orders.

**Model bins in private runs.** A 4 um, nf 2, L 1 nfet_01v8 failed BSIM4's parameter check (negative Dsub) in a private deck without `ngbehavior=hsa`. The private decks now use signoff's start-up settings, and the mirror is a single 4 um finger.

## Track-window overlap check

To confirm that th_quad_gap sees the review's overlap (DR6), a copy of the block was run with trk_k formed as P_k AND NOT P_k+1 from a NAND and inverters, so that the sampling edge passes one stage more than the opening edge. At fast it gave gap_ps −74 and sample_error_mv 137. The copy was not kept.

## What was run

- `signoff sim signoff/rx.toml th_quad_gap`, `th_quad_tran` and `th_quad_noise`, each at tt, fast and slow, schematic.
- Private ngspice runs of th_quad_tran at slow with the CTLE common mode at 0.35 and 0.55 V (settle_error_pct 0.47 and 0.82 with the final sizes) and with a 470 ohm source, and at all three corners with the summer schematic's input devices as load.
- Private runs of the input and p-pin capacitance at tt, and of the overlap copy described above.

## What was not run

- No mismatch run and no run of the thskew bench. edge_spread_ps here is zero only because the schematic is symmetric.
- No layout, so the n-well capacitance of the followers (about 10 fF per output) and the drain-to-source fringe of the switches are not in these figures. Feedthrough will rise once the fringe is extracted.
- No run with the real ctle, ckbuf, summer or slicer, and no check of the slicer-to-track guard.
