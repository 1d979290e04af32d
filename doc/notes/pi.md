# Phase interpolator and clock buffers

`pi` turns the bench's quadrature 312.5 MHz clocks into two CML clocks, oi and oq, whose phase follows a 7-bit Gray code in 128 steps of 25 ps. oq is the same interpolator driven with the code plus 32, so it lags oi by 800 ps. `ckbuf` turns oi and oq into the four CMOS sampling phases and the four slicer clocks.

## pi

Each input clock first passes two RC sections (res_high_po and cap_mim_m3_1, poles near 300 MHz). The bench's trapezoids then reach the interpolator close to sine waves, so the output phase is set by the current weights and hardly by the input edge shape.

Each interpolator has four NMOS pairs (I+, Q+, I−, Q−) into a shared resistive load with a differential MIM capacitor, which sets the mixing pole near 300 MHz. Two buses feed the pairs:

- the X bus goes to I+ or I− through a polarity switch set by code bit c5
- the Y bus goes to Q+ or Q− through a polarity switch set by c6
- 32 current cells steer between X and Y, one cell moving per code step

In odd quadrants the cells move back from Y to X, so at a quadrant boundary exactly one cell moves and the polarity switch that changes carries no current. The Q interpolator uses the complement of each cell select with the X and Y polarities taken from the other bit, which is the I code plus 32. Because a cell moves forward in one quadrant and backward in the next, the cell sizes must be symmetric (cell k equals cell 31 − k).

The cell sizes are not linear. They come from the phase of the full interpolator, measured with a continuous X/Y split (ideal sinks in a scratch deck, not in the block), inverted for 32 equal steps of 25 ps and made symmetric. The sizes run from 2.7 % of the interpolator current at the quadrant ends to 3.6 % in the middle. Each interpolator takes 0.45 mA and each CML output buffer 0.3 mA, all mirrored from the 20 µA at `iref`.

The output buffers drive 1.67 kΩ loads to vdd, so a side swings about 460 mV with its common mode about 290 mV below vdd.

### Code path

| Stage | Clock | Contents |
|---|---|---|
| Gray register | rise of ck | 7 flops on c0 to c6 |
| conversion | none | Gray to binary: quadrant parity `odd` and quadrant fraction m4 to m0 |
| binary register | same edge | 8 flops: m4 to m0, odd, c5, c6 (held as f4 to f0, fodd, p5, p6) |
| select decode | none | 4 rows by 8 columns into 32 selects and their complements |

The register clock ck is taken from oq_p by an AC-coupled inverter with resistive feedback and three more inverters. The same converter sits on oi_p, oi_n and oq_n, so the four outputs see the same input network. The flops are C2MOS master-slave flops without keepers, which is safe because the clock never stops and a node floats for at most half a period. A Gray input moves one bit per step, so a Gray flop that samples a moving bit gives the old or the new code. A code change reaches the cells one to two periods later, about 0.5 ns after a rise of oq, and the output settles within a further 2 ns. The fall of oi (P2) follows the move by 0.2 to 0.3 ns, so the P2 edge of that period takes only part of the step.

The fraction m counts down in odd quadrants, which is what a Gray-to-binary conversion of the lower five Gray bits gives by itself. Cell k is on the Y bus when {m, odd} is at least 2k + 1, so an odd quadrant holds one more cell on Y. The rows are f4 f3 and the columns {f2 f1 f0 fodd}. Each select is a pass gate from its column line while its row is current, and otherwise a single pull-up or pull-down transistor holds it at the value of a full or empty row. Exactly one of these paths conducts in every settled state.

The decode is combinational after the binary register, so a row carry can put a hazard of a few tens of ps on the selects of one row. The pass gate, the select node and the 1 µm steering switches slow such a pulse, and the CML tail and the mixing pole filter what is left.

| Part | First cut | Now |
|---|---|---|
| current cells | 192 | 192 |
| cores, output buffers, bias | 31 | 31 |
| register clock | 28 | 16 |
| flops | 656 (41 of 16) | 138 (9 of 10, 6 of 8) |
| conversion, decode, selects, polarity drivers | 608 | 310 |
| total | 1515 | 687 |

## ckbuf

Each CML pair is AC coupled (50 fF, 15 kΩ of res_high_po to vb) onto two NMOS comparators with PMOS mirror loads, one for each polarity. Four inverters follow each comparator to its phase output. The slicer clock is taken two inverters after the comparator, so it leads its phase by two inverter delays and the slicer decides well before the slice it reads from reopens. Every chain carries a second slicer-clock driver beside the first, so the four comparator outputs see equal loads. The one on the p3 chain clocks the error slicer (esck), and the other three drive nothing. ckbuf has 90 transistors.

| Output | Source | Rises with |
|---|---|---|
| p0 | oi comparator | oi rising |
| p1 | oq comparator | oq rising |
| p2 | oi comparator, inputs swapped | oi falling |
| p3 | oq comparator, inputs swapped | oq falling |
| sck1, sck2, sck3, sck0 | split from the chains of p0, p1, p2, p3 | the same edge, two inverters earlier |
| esck | second driver on the chain of p3 | with sck0 |

The two chains of a pair carry complementary phases (p0 and p2, p1 and p3). Weak cross-coupled inverters (0.42/0.84 µm at L 0.3 µm) tie their first and third inverter outputs, so the rise in one chain and the fall in the other cross together and a load difference between the chains is shared by both edges.

vb is the midpoint of two 220 kΩ xhigh_po resistors. Two off transistors put drain junctions to both rails on it, so no operating point can leave vb far outside the rails (see the problems below).

### Coupling time constant

A code jump leaves a differential offset on the comparator inputs, because the period in which the phase moves has an unequal high and low time. The offset moves p(k) against p(k+2) in opposite directions and decays with the coupling time constant. With 55 kΩ (about 3.2 ns) the sampling instants after a jump of 37 codes were still 59 ps off 10 ns later and 9 ps off 16 ns later (thskew deck at tt, schematic). With 15 kΩ (about 0.9 ns) they are 21 ps off in the first period after the jump and within 1 ps of their final value in the second. The price is about 30 degrees of phase lead at 312.5 MHz, the same on all four chains, and, by estimate, 13 % less swing at the comparators. In use the code moves one step a word, which leaves far less offset.

## Benches

pi_phase and pi_step run with KLU and a 100 ps maximum step. At that step the CML crossings are interpolated to about 0.5 ps, while the CMOS edges scatter by 5 to 10 ps, so every phase figure of a sweep is taken on the CML crossings.

`pi_phase` counts the code up one step every period plus 25 ps, so every change lands at the same place against the register clock. Each crossing is read 1.8 ns (oi) and 2.6 ns (oq) after the cells move. The sweep is read from code 2 to code 130, which is code 2 one period after the wrap, so the mean step is exactly one LSB and INL is taken about its own mean. A second, short run with a 10 ps step measures p0 to p3 and the slicer clocks at code 0.

`pi_step` loads seven codes in turn (3, 7, 15, 31, 63, 95, 127) and moves each one step up and back down, which crosses the carries into bits 2 to 6 and the wrap in both directions. Bit k of the code lags by k × 50 ps and the step instants move by a seventh of a period from case to case. Rising edges of p0 to p3 are counted at 25, 50 and 75 % of vdd. The edge displacement is the largest change of an oi or oq period.

| Figure | Meaning |
|---|---|
| dnl_worst_lsb, inl_worst_lsb | worst of oi and oq over all 128 steps |
| iq_spacing_error_ps | worst deviation of oq − oi from 800 ps |
| phase_spacing_error_ps | worst deviation of p1, p2, p3 from 800, 1600, 2400 ps after p0 |
| phase_code0_ps | ci_p rise to p0 rise at code 0 |
| duty_error_pct | worst distance of a p duty cycle from 50 % |
| sck_offset_ps | worst delay between sck(k+1) and p(k) |
| extra_edges, missing_edges | on p0 to p3, runts included |
| max_edge_displacement_ps | largest change of one oi or oq period |

`thskew` runs pi, ckbuf and th_quad from the bench clocks at codes 5, 42, 79 and 116, one in each quadrant, with the bias block feeding pi and th_quad. div5 loads p0, and stand-ins of the slicer and deserialiser clock inputs load the slicer clocks. Each code is held for 17.6 ns and read in the period that starts 14.4 ns after it is applied. Slice k samples on the fall of trk k, read at half the supply, where the lvt switch with its input near 0.45 V stops conducting. The deviation of slices 1 to 3 from 90 degree spacing is taken against slice 0, and `skew_ps` is the spread of the four deviations (slice 0 counting as zero), worst of the four codes. It runs with a 10 ps maximum step.

`track_guard` runs pi, ckbuf, th_quad, the three tap DACs, the four summers, the four data slicers and the error slicer as they stand, with div5 on p0 and deserialiser clock stand-ins on the slicer clocks. The input is a square wave at half the clock rate, so every slice reopens onto the opposite sign. Slicer n reads the post sample of slice n − 1, which reopens on the phase that clocks slicer n. `guard_ps` runs from the slicer clock edge at half the supply to the first 1 mV move of that held pair (at the summer's post input) from its value at the clock edge, worst of the four data slicers and the error slicer. `track_open_ps` is the time from the same edge to the rise of that slice's track pulse through half the supply. The architecture's bound of 100 ps applies at fast, where the switch opens soonest after its phase, so the row runs at fast only. The step is 5 ps.

Every deck of these four benches takes an operating point before its transient and writes it to `op_check.raw`. The post script `benches/op_check.py`, which every block bench shares, reads it and fails the run when any node lies more than 0.3 V outside the rails or vcm is more than 10 mV off its divider value. It prints `op_nodes_checked`. None of these decks sets `gminsteps=0`.

## Results

All figures are from the schematic (pi and ckbuf, with the bench loads). The tt column is the slim pi. The first-cut column is from the notes of the first cut at tt, where a figure was taken at all.

| Figure | tt | slow | fast | First cut, tt | Budget |
|---|---|---|---|---|---|
| dnl_worst_lsb | 0.10 | 0.53 | 0.26 | 0.12 | 0.5 |
| inl_worst_lsb | 0.42 | 0.80 | 1.24 | 0.41 | 0.5 |
| iq_spacing_error_ps | 5.0 | 7.9 | 1.7 | 3.6 | 3 |
| phase_spacing_error_ps | 5.8 | 11.9 | 3.9 | 6 | |
| phase_code0_ps | 1587 | 1921 | 1269 | | |
| duty_error_pct | 0.58 | 1.06 | 0.71 | 0.7 | |
| sck_offset_ps | 15.1 | not kept | 12.6 | | |
| out_swing_mv (one side) | 452 | 306 | 470 | 463 | at least 250 |
| out_cm_below_vdd_mv | 294 | 332 | 256 | 295 | 200 to 450 |
| pi_supply_ma | 1.73 | 1.63 | 1.83 | 1.80 | 2.0 |
| ckbuf_supply_ma | 0.42 | 0.36 | 0.52 | | 1.5 |
| extra_edges, missing_edges | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |
| max_edge_displacement_ps | 29.2 | 34.5 | 29.8 | 28.4 | |
| edges_checked | 204 | 203 | 204 | 204 | |

The table above is from the ckbuf before the changes below (55 kΩ coupling, slicer clocks after the second inverter), except the pi_step rows, which were run again with the present ckbuf and gave the figures below. pi_phase was not run again. pi is unchanged, and its sweep figures are read on the CML crossings, which the ckbuf change touches only through the coupling resistors.

| Figure (present ckbuf) | tt | slow | fast | Bound |
|---|---|---|---|---|
| thskew skew_ps | 5.28 | 8.33 | 2.76 | 8 (extracted) |
| track_guard guard_ps | not run | not run | 204.5 | at least 100, fast |
| track_guard track_open_ps | not run | not run | 201.3 | |
| pi_step extra_edges, missing_edges | 0, 0 | 0, 0 | 0, 0 | 0 |
| pi_step max_edge_displacement_ps | 28.9 | 33.9 | 30.4 | |
| pi_step edges_checked | 203 | 202 | 204 | |
| op_nodes_outside_rails (every run above) | 0 | 0 | 0 | 0 |

The guard at fast is 209.2, 204.5, 204.8 and 208.6 ps for data slicers 1, 2, 3 and 0 and 208.7 ps for the error slicer. The track pulse of the feeding slice crosses half the supply 201 to 205 ps after the slicer clock, and the held pair moves 1 mV 3 to 6 ps later. These are with th_quad, the summers and the slicers as they stood at the time of the run. The review of the first lane in the design review found the slice feeding a slicer reopening 30 to 45 ps after its clock at fast with the old ckbuf. That figure was not taken with this bench, which was never run on the old ckbuf.

The skew at slow is set by code 5, where p0 comes 8.3 ps late against p1 (the interpolator's I to Q error at slow), while the other three codes stay within 5.0 ps. At tt the worst is also code 5 (5.3 ps) and the others stay within 4.3 ps.

At slow the sweep misses the DNL and INL budgets (0.53 and 0.80 LSB) and the I to Q budget, and at fast the INL budget (1.24 LSB). The cores and cells are those of the first cut, whose sizes were fitted at tt only, and the first cut was never run at slow or fast. The bench may add to the error there, because the mixing pole moves with the corner and a crossing 1.8 ns after the move may not be settled. Runs at two periods a code would separate the two. The slicer clock offset at slow was printed but lost, because a later run of the same bench clears the folder and the summary line leaves it out.

oq lags oi by 3.3 ps less than 800 ps on average at tt. The worst value (5.0 ps) is at code 2, the first code read, and code 130, which is the same code later in the sweep, reads 3.4 ps.

The run times below are wall-clock times of `signoff sim` on the shared machine.

| Bench | tt | slow | fast | First cut, tt |
|---|---|---|---|---|
| pi_phase | 6.7 min | 5.1 min | 7.4 min | about 20 min |
| pi_step | 3.4 min | 3.0 min | 4.8 min | 8 min |
| thskew (present ckbuf) | 4.0 min | 4.5 min | 4.5 min | |
| track_guard (present ckbuf) | | | 6.9 min | |

## Problems met

**Cell sizes from a simplified core.** The first sizes came from a core with ideal tails at 0.55 mA. In the full block the first five steps came out at 23 to 25 ps. We refitted on a deck built from the block's own filter, core, buffer and ckbuf load at 0.45 mA.

**Asymmetric phase curve.** The measured phase against the X/Y split is not symmetric about the middle of a quadrant (the low-pass waveforms are not symmetric in time), while the back-and-forth cell order needs symmetric cells. The symmetric fit leaves up to 12 ps of bow in the middle of each quadrant, about 0.25 LSB once INL is taken about its mean. A four-way selector per cell would allow asymmetric sizes, at the cost of 64 more flops.

**Simulation time of the first cut.** The first cut registered the 32 decoded cell selects in a second stage of 41 flops and had 1,515 transistors. `pi_phase` took about 20 minutes at tt and `pi_step` 8 minutes. The second stage now registers the eight binary bits and the selects are decoded behind it (see the code path above), which brings pi to 687 transistors.

**PMOS steering switch.** To drop the 32 select inverters we tried a PMOS switch to the X bus (pfet_01v8_lvt, 3/0.35 µm, n-well tied to the bus) beside the NMOS switch to Y, both on one select. In a scratch sweep of 38 codes at tt the bow grew to about 26 ps and steps next to the quadrant boundary moved by up to 10 ps. The X bus swings down to 0.54 V at tt, so the PMOS has little gate drive, and the cell current then depends on which bus it feeds. We went back to two NMOS switches and a select inverter per cell (64 transistors), which gave a 16 ps bow and steps within 2 ps at the boundary in the same sweep. That is why pi ends at 687 and not near 600 transistors.

**Bench scaled for two periods a code.** The first `pi_phase` run on the slim pi printed a DNL of 129 LSB, because the crossings were still referred to two periods per code. The 129 crossings in its log were all found and gave DNL of 0.10 LSB and INL of 0.41 LSB (codes 2 to 128).

**First step after a long stay at code 0.** In that run the step from code 0 to code 1 read 18 ps and the next one 34 ps, on both oi and oq, while every other step was within 0.1 LSB. We first read the sweep from code 1 to code 129, but code 1 still read 10 ps short on oi (1.8 ns after the move) and 20 ps short on oq (2.6 ns after), while code 129, which is code 1 after a single period of code 0, was in line. A bus that is empty for one period (codes 32, 64 and 96) shows nothing similar. We take it that the Y bus of the I interpolator and the X bus of the Q interpolator, left without current for 40 ns, drift up with their pair sources and need most of a period to come back once the first cell returns. The sweep is now read from code 2 to code 130. In use the code moves at most once a word, 16 periods apart, so after a long stay at a quadrant end the first step arrives up to one period late. This has not been simulated on its own.

**CMOS edges at a coarse step.** With a 50 or 100 ps maximum step, the p0 to p3 crossings moved by ±5 to 10 ps from code to code while the CML crossings stayed within 0.5 ps. A 10 ps step removed the scatter. The CMOS phases are therefore measured in a separate short run, and the step bench takes its displacement from the CML crossings.

**Single-ended CMOS conversion.** The first ckbuf used an AC-coupled inverter with resistive feedback on one side of each CML pair. The register clock converter then loaded only oq_p, and p1 appeared 25 ps late (at a 50 ps step, which later proved too coarse for CMOS edges). The converter now has copies on the other three outputs, and ckbuf compares both sides of each pair, so a common-mode disturbance on oi or oq no longer moves the phases.

**Slow start of the AC coupling.** With 220 kΩ the comparator inputs took over 40 ns to settle, and p0 moved 80 ps in the first codes of the sweep. The bias resistors went to 55 kΩ and later to 15 kΩ (see the coupling time constant under ckbuf). The phase spacing that `pi_phase` reads at code 0 about 30 ns after start-up (5.8 ps at tt and 11.9 ps at slow with 55 kΩ) still held part of this start-up offset.

**Operating point of vb.** With `gminsteps=0` a failed source stepping left vb at −185 V and a comparator gate at +402 kV at fast, a point that the voltage term of the xhigh_po model allows on a node held by such resistors alone. We first made vb from an NMOS and a PMOS diode (L 4 µm). vb then sat at 0.69 V at tt instead of 0.9 V, the comparator tails starved, p0 came 780 ps after the comparator input crossing and the thskew deck read 112 ps at tt (with windows that were still too early, see below). vb is again the divider, now with two off transistors whose drain junctions hold it near the rails, and the gate resistors are res_high_po. Every deck of ours checks its operating point against the rails.

**Late slicer clocks.** The slicer clock was split after the second inverter of its phase chain, and sck0 drove both data slicer 0 and the error slicer. sck0 came 15 to 19 ps after p3, and the slice feeding the slicer reopened only 30 to 45 ps after the slicer clock at fast, against the architecture's 100 ps. The slicer clocks now leave two inverters after the comparator, and the error slicer has its own driver (esck).

**thskew windows too early.** The first windows opened 8 ns after each code was applied. The cells take a code about 5.8 ns after it is applied, so the window held the first period after the jump and the deck read 36 ps at tt. The windows now open 14.4 ns after the code.

**Loads taken from another bench's file.** thskew first took its held-output loads and CTLE output from the track-and-hold benches' parts file, whose subcircuits changed while we worked. The deck now carries its own stand-ins.

**MIM capacitor has two terminals.** A third (substrate) terminal on cap_mim_m3_1 is rejected by the continuous models that signoff uses.

**Figures lost to a second run.** In `pi_phase` the short 10 ps run at code 0 opens a new plot, and figures computed in the old plot are no longer visible. The sweep figures are printed before the second run, which sets its own constants.

**Start-up inside the first step case.** The first `pi_step` window opened at 9.6 ns, while the registers were still loading the first code. It showed a 1178 ps period change and two extra edges, all in that window. The cases now start after 16 ns.

**I to Q spacing.** oq lags oi by about 3 ps less than 800 ps at every code, in the first cut and in the slim pi alike. In thskew at tt the oq crossing came 1.3 to 2.6 ps early after settling. It has not been traced. A constant offset points at a difference between the two paths rather than at the weights. One candidate is the register clock converter, which is loaded by the clock inverter on oq_p only, while its copies on the other outputs drive nothing.

## What was run

- `signoff sim signoff/rx.toml pi_phase --corner tt` on the slim pi three times: with the crossings still referred to two periods a code (figures wrong, crossings recovered from the log), reading codes 1 to 129, and with the deck as it stands (figures above). The deck as it stands was also run at slow and fast. A slow run of the deck that read codes 1 to 129 was stopped at its start.
- `signoff sim signoff/rx.toml pi_step --corner tt`, `--corner slow` and `--corner fast` on the slim pi. The step deck is unchanged from the first cut.
- A scratch sweep of 38 codes at tt, one period a code, for the PMOS switch and for the two-NMOS cell.
- Transistor counts by flattening the netlists (pi 687, ckbuf 64 before the changes below).
- With the present ckbuf: `signoff sim signoff/rx.toml thskew` at tt, slow and fast, `pi_step` at tt, slow and fast, and `track_guard` at fast (ckbuf 90 transistors).
- Scratch runs of the thskew deck at tt that wrote the phases and track pulses for 65 ns, for the coupling time constant and the diode-biased vb.
- An operating point of the thskew deck at fast with `gminsteps=0`, with the old and the present ckbuf. With the old ckbuf source stepping failed and the point still landed at vb = 0.945 V, so this deck does not reproduce the −185 V point, which came from the lane's sampling-instant deck. With the present ckbuf source stepping completed, vb = 0.945 V and all 3553 nodes were within the rails.

## What was not run

- No mismatch run. The cell sizes assume matched cells and were fitted at tt only.
- The first step after a long stay at code 0 or 64 (and, for Q, 32 or 96) was not simulated on its own.
- The I to Q offset was not traced.
- pi_phase was not run with the present ckbuf, and the cell weights were not refitted over the corners. The DNL, INL and I to Q figures above are from the earlier runs.
- The edge-sharing inverters in ckbuf were not compared against a ckbuf without them on the same bench.
- track_guard was run at fast only, and never on the ckbuf before the change.
- pi_phase and pi_step load the outputs with inverter stand-ins and route capacitance. thskew runs the real bias block, th_quad and div5, and track_guard also the tap DACs, summers and slicers.
