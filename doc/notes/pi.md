# Phase interpolator and clock buffers

`pi` turns the bench's quadrature 312.5 MHz clocks into two CML clocks, oi and oq, whose phase follows a 7-bit Gray code in 128 steps of 25 ps. oq is the same interpolator driven with the code plus 32, so it lags oi by 800 ps. `ckbuf` turns oi and oq into the four CMOS sampling phases and the four slicer clocks.

## pi

Each input clock first passes two RC sections (res_high_po and cap_mim_m3_1, poles near 300 MHz). The bench's trapezoids then reach the interpolator closer to sine waves, although what is left of their shape still moves the phase curve from corner to corner (see the corner dependence below).

Each interpolator has four NMOS pairs (I+, Q+, I−, Q−) into a shared resistive load with a differential MIM capacitor, which sets the mixing pole near 300 MHz. Two buses feed the pairs:

- the X bus goes to I+ or I− through a polarity switch set by code bit c5
- the Y bus goes to Q+ or Q− through a polarity switch set by c6
- 32 current cells steer between X and Y, one cell moving per code step

In odd quadrants the cells move back from Y to X, so at a quadrant boundary exactly one cell moves and the polarity switch that changes carries no current. The Q interpolator uses the complement of each cell select with the X and Y polarities taken from the other bit, which is the I code plus 32. Because a cell moves forward in one quadrant and backward in the next, the cell sizes must be symmetric (cell k equals cell 31 − k).

The cell sizes are not linear. They are written by `tables/pi_cells.py` from three `pi_phase` runs, one at each corner. The script folds each run's 128 oi and 128 oq crossings into one phase curve against the fraction of the current on the Y bus, averages the three curves, inverts the mean for 32 equal steps of 25 ps and makes the result symmetric. The total width stays as it is, so the current does not move. The present sizes come from the three sweeps with the first-cut cells (the before columns under the results) and run from 2.9 % of the interpolator current at the quadrant ends to 3.3 % in the middle. The curve itself changes with the corner, so no single set of sizes is linear at every corner.

Each pair's source also has a bleed of about 2 µA (nfet_01v8, 0.42/1 µm on the cell bias), so a pair whose polarity switch is open does not float up between quadrants. The bleeds of the + and − pairs cancel at the output. Each interpolator takes 0.45 mA including its four bleeds, and each CML output buffer 0.3 mA, all mirrored from the 20 µA at `iref`.

The output buffers drive 1.67 kΩ loads to vdd, so at tt a side swings about 410 mV with its common mode about 280 mV below vdd.

### Code path

| Stage | Clock | Contents |
|---|---|---|
| Gray register | rise of ck | 7 flops on c0 to c6 |
| conversion | none | Gray to binary: quadrant parity `odd` and quadrant fraction m4 to m0 |
| binary register | same edge | 8 flops: m4 to m0, odd, c5, c6 (held as f4 to f0, fodd, p5, p6) |
| select decode | none | 4 rows by 8 columns into 32 selects and their complements |

The register clock ck is taken from oq_p by an AC-coupled inverter with resistive feedback and three more inverters. The same converter, with the first of those inverters, sits on oi_p, oi_n and oq_n, so the four outputs see the same input network and the same load behind it. The flops are C2MOS master-slave flops without keepers, which is safe because the clock never stops and a node floats for at most half a period. A Gray input moves one bit per step, so a Gray flop that samples a moving bit gives the old or the new code. A code change reaches the cells one to two periods later, about 0.5 ns after a rise of oq, and the output settles within a further 2 ns. The fall of oi (P2) follows the move by 0.2 to 0.3 ns, so the P2 edge of that period takes only part of the step.

The fraction m counts down in odd quadrants, which is what a Gray-to-binary conversion of the lower five Gray bits gives by itself. Cell k is on the Y bus when {m, odd} is at least 2k + 1, so an odd quadrant holds one more cell on Y. The rows are f4 f3 and the columns {f2 f1 f0 fodd}. Each select is a pass gate from its column line while its row is current, and otherwise a single pull-up or pull-down transistor holds it at the value of a full or empty row. Exactly one of these paths conducts in every settled state.

The decode is combinational after the binary register, so a row carry can put a hazard of a few tens of ps on the selects of one row. The pass gate, the select node and the 1 µm steering switches slow such a pulse, and the CML tail and the mixing pole filter what is left.

| Part | First cut | Now |
|---|---|---|
| current cells | 192 | 192 |
| cores, output buffers, bias | 31 | 39 |
| register clock | 28 | 22 |
| flops | 656 (41 of 16) | 138 (9 of 10, 6 of 8) |
| conversion, decode, selects, polarity drivers | 608 | 310 |
| total | 1515 | 701 |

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

`pi_phase` counts the code up one step every period plus 25 ps, so every change lands at the same place against the register clock. Each crossing is read 1.8 ns (oi) and 2.6 ns (oq) after the cells move. The sweep is read from code 2 to code 130, which is code 2 one period after the wrap, so the mean step is exactly one LSB and INL is taken about its own mean. Code 0 holds from the operating point until the cells take code 1, about 31.5 ns after start. The last two periods of code 0 must agree within 0.5 ps on oi and on oq, and the two readings of code 2 within 2.5 ps (a tenth of a step), or the run fails as not settled. The log lists every crossing (`toi`, `toq`), which is what `tables/pi_cells.py` reads.

A second, short run with a 10 ps step measures p0 to p3 and the slicer clocks at code 0. It moves the start of the code sweep past its end (`alterparam`), so code 0 holds throughout. It reads two periods in a row, from 26.6 ns and from 29.8 ns after start, and fails unless each of its four figures moved less than 0.5 ps between them.

`pi_step` loads seven codes in turn (3, 7, 15, 31, 63, 95, 127) and moves each one step up and back down, which crosses the carries into bits 2 to 6 and the wrap in both directions. Bit k of the code lags by k × 50 ps. The cases are 38 ns plus a seventh of a period apart, less two whole periods in each of the first four gaps and one in the last two. Since 38 ns is not a whole number of periods, the up steps move by 57 ps (not a seventh of a period) against the bench clocks from case to case, and the register clock moves with the code. A code reaches the cells one to two periods after it is applied. Each next code is loaded between 0.35 ns before and 2.5 ns after the window of a case closes, and its move shows in the oi crossing two periods after the window's last one. A window opens 1.6 ns before the up step, which leaves two oi periods between the window's first crossing and the move, and closes 9.6 ns after the down step. The oq window is the oi window a quarter period later. The run fails if the first period of a window is more than 2 ps off, or the period after it more than 10 ps off, since the loaded code had then not settled or the next one had arrived inside the window. Rising edges of p0 to p3 are counted at 25, 50 and 75 % of vdd. The edge displacement is the largest change of an oi or oq period.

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

`thskew` runs pi, ckbuf and th_quad from the bench clocks at codes 5, 42, 79 and 116, one in each quadrant, with the bias block feeding pi and th_quad. div5 loads p0, and stand-ins of the slicer and deserialiser clock inputs load the slicer clocks. Code 5 is applied from the operating point and read in the period that starts at 28.8 ns, after the start-up has settled. Each later code is read in the period that starts 14.4 ns after it is applied, and the next code is applied as that period starts. The cells take it about 6 ns later, after the period's last edge, and the deck fails a window whose trk0 fall after the last edge is more than 5 ps off its period. Slice k samples on the fall of trk k, read at half the supply, where the lvt switch with its input near 0.45 V stops conducting. The deviation of slices 1 to 3 from 90 degree spacing is taken against slice 0, and `skew_ps` is the spread of the four deviations (slice 0 counting as zero), worst of the four codes. It runs with a 10 ps maximum step.

`track_guard` runs pi, ckbuf, th_quad, the three tap DACs, the four summers, the four data slicers and the error slicer as they stand, with div5 on p0 and deserialiser clock stand-ins on the slicer clocks. The input is a square wave at half the clock rate, so every slice reopens onto the opposite sign. Slicer n reads the post sample of slice n − 1, which reopens on the phase that clocks slicer n. `guard_ps` runs from the slicer clock edge at half the supply to the first 1 mV move of that held pair (at the summer's post input) from its value at the clock edge, worst of the four data slicers and the error slicer. `track_open_ps` is the time from the same edge to the rise of that slice's track pulse through half the supply. The architecture's bound of 100 ps applies at fast, where the switch opens soonest after its phase, so the row runs at fast only. The step is 5 ps, and the run stops at 20.4 ns, after the last edge it reads (th_quad notes, Cost of track_guard).

Every deck of these four benches takes an operating point before its transient and writes it to `op_check.raw`. The post script `benches/op_check.py`, which every block bench shares, reads it and fails the run when any node lies more than 0.3 V outside the rails or vcm is more than 10 mV off its divider value. It prints `op_nodes_checked`. None of these decks sets `gminsteps=0`.

## Results

All figures are from the schematic (pi and ckbuf with the bench loads, and in thskew and track_guard the other blocks as they stood). The runs named here are `signoff sim signoff/rx.toml BENCH --corner CORNER --out /tmp/keiro/clock/RUN`, except the slow and fast sweeps before the change, which ran the same `pi_phase` deck (first-cut cells, code 0 part left out) directly in ngspice with the corner's models, supply and temperature.

Before the change the cells were the first cut's, fitted at tt only, and the register clock inverter loaded the oq_p converter alone. After the change the cells come from the mean of the three corners, the other three converters drive an inverter each, and every pair has its bleed.

| pi_phase figure | tt before | tt after | slow before | slow after | fast before | fast after | Budget |
|---|---|---|---|---|---|---|---|
| dnl_worst_lsb | 0.172 | 0.180 | 0.552 | 0.456 | 0.276 | 0.232 | 0.5 |
| inl_worst_lsb | 0.426 | 0.480 | 0.744 | 0.918 | 1.354 | 0.918 | 0.5 |
| iq_spacing_error_ps | 5.01 | 2.5 | 9.6 | 6.8 | 2.11 | 1.0 | 3 |
| mean of oq − oi − 800 ps over the sweep | −3.4 | −1.4 | −5.0 | −1.9 | −0.6 | −0.2 | |
| code 2 read again as code 130, oi and oq (ps) | 0.6, 1.9 | 0.1, 0.0 | 0.1, 0.8 | 0.2, 0.3 | 1.4, 2.1 | 0.0, 0.1 | 2.5 |
| phase_spacing_error_ps | 5.89 | 2.87 | not run | 3.29 | not run | 2.55 | |
| phase_code0_ps | 1542.0 | 1545.3 | not run | 1965.0 | not run | 1194.3 | |
| duty_error_pct | 0.70 | 0.69 | not run | 0.63 | not run | 0.83 | |
| sck_offset_ps | 35.4 | 35.0 | not run | 52.7 | not run | 26.5 | |
| out_swing_mv (one side) | 419 | 410 | 285 | 275 | 437 | 434 | at least 250 |
| out_cm_below_vdd_mv | 282 | 282 | 320 | 321 | 243 | 243 | 200 to 450 |
| pi_supply_ma | 1.657 | 1.668 | 1.574 | 1.582 | 1.755 | 1.772 | 2.0 |
| ckbuf_supply_ma | 0.477 | 0.477 | 0.414 | 0.414 | 0.587 | 0.588 | 1.5 |

The runs are `base_phase_tt` and `final_phase_tt`, `final_phase_slow` and `final_phase_fast`. The slow and fast sweeps before the change reproduce the clean-clone figures (0.55, 0.74 LSB and 9.6 ps at slow, 0.28, 1.35 LSB and 2.1 ps at fast).

DNL now meets its budget at every corner and the I to Q spacing at tt and fast. INL meets it at tt only, and at slow and fast it stays at 0.92 LSB, which is the limit of one symmetric set of sizes on the present core (see the corner dependence below). The mean fit predicted 0.43, 0.85 and 0.92 LSB from the runs before the change. The worst I to Q reading at slow (6.8 ps) is code 32, the first code of a quadrant, where oi reads 7 ps late 1.8 ns after the move and the next step is 5 ps short. Away from the quadrant starts the spacing at slow is within 4.3 ps. The supply of pi rose by 8 to 17 µA, from the three added inverters and from the bleeds, which take a little more than the cells gave up.

| Other bench | tt before | tt after | slow before | slow after | fast before | fast after | Bound |
|---|---|---|---|---|---|---|---|
| thskew skew_ps | 5.28 | 1.99 | 8.33 | 3.19 | 2.76 | 1.63 | 8 (extracted) |
| pi_step extra_edges, missing_edges | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |
| pi_step max_edge_displacement_ps | 28.9 | 31.3 | 33.9 | 38.5 | 30.4 | 29.1 | |
| pi_step edges_checked | 203 | 204 | 202 | 203 | 204 | 203 | |
| track_guard guard_ps | | | | | 204.5 | 203.6 | at least 100, fast |
| track_guard track_open_ps | | | | | 201.3 | 200.8 | |

The before columns of this table are the earlier runs recorded in these notes (same ckbuf, first-cut pi). The after runs are `final_thskew_tt`, `final_thskew_slow`, `final_thskew_fast`, `final_step_tt`, `final_step_slow`, `final_step_fast` and `final_guard_fast`.

The sampling skew from the bench clocks now meets the 8 ps bound at every corner on the schematic. Before the change code 5 set it at tt and slow, where p0 came late against p1 by the interpolator's I to Q error. Code 5 at slow is still the worst (slices 1 to 3 at 2.2, 2.1 and 3.2 ps against slice 0), and slice 3 comes 0.9 to 3.2 ps late at every code and corner. The row judges the extracted track-and-hold quad, which these runs do not have.

The largest change of one oi or oq period in `pi_step` rose from 28.9 to 31.3 ps at tt and from 33.9 to 38.5 ps at slow. We take it to come from the first code of a quadrant, which the step cases cross at codes 31 to 32, 63 to 64, 95 to 96 and 127 to 0, and where oi now reads late in the first period (see the problems below).

### Phases seen by the lane

The lane instantiates pi and ckbuf with the same ports. At code 0 at tt, with the `pi_phase` loads and the read period starting 29.8 ns after start-up (scratch deck, schematic), the edges moved as follows against the first-cut cells.

| Edge (rise, at half the supply) | Before (ps after a ci_p rise) | After | Moved |
|---|---|---|---|
| oi crossing | 1339.6 | 1340.4 | +0.7 |
| oq crossing | 2137.1 | 2140.9 | +3.8 |
| p0 | 1542.0 | 1545.3 | +3.3 |
| p1 | 2336.1 | 2342.7 | +6.6 |
| p2 | 3139.0 | 3142.5 | +3.5 |
| p3 | 736.8 | 742.7 | +5.8 |
| sck0 | 701.4 | 707.7 | +6.3 |
| sck1 | 1507.6 | 1511.4 | +3.8 |
| sck2 | 2304.7 | 2311.7 | +6.9 |
| sck3 | 3107.6 | 3111.4 | +3.8 |
| esck | 701.4 | 707.7 | +6.3 |

Every edge comes 3 to 7 ps later. The oq phases move about 3 ps more than the oi phases, which is the I to Q correction, so p1 now follows p0 by 797.4 ps instead of 794.1 ps. We take the rest (about 3 ps on all four, while the oi crossing itself moved 0.7 ps) to come from the slower CML edges under the added converter load. The drive of every output is unchanged, since ckbuf did not change. The lane bench measures its sampling instants at eight codes before it picks a code, so we expect a shift of this size to move its choice by one step at most.

## Corner dependence of the phase curve

With symmetric cells, code 16 of a quadrant always sits at exactly half the current on each bus, so its phase error cannot be fitted away, and with it the bow of the quadrant. In a scratch deck with ideal sinks on the X and Y buses (first-cut core, filter and buffer, 33 splits side by side), the phase at half split came 20 ps early at tt, 36 ps early at slow and 19 ps late at fast, against the middle of the quadrant. The three curves lie up to 78 ps apart at the same split. This deck does not reproduce the block's own curve (it predicts an INL of 0.84 LSB at tt for the first-cut cells, where the block gives 0.43 LSB), so we used it only to compare corners and variants.

The curve is shaped by two effects of opposite sign. The input filter turns the bench's trapezoids into waveforms that are not symmetric in time, which puts the half-split crossing early. The pairs, driven hard enough to limit, turn those waveforms back into near-square currents, and the mixing pole then makes them asymmetric the other way, which puts the crossing late. Driven by pure sine waves of 0.3 V differential amplitude, with no filter, the same core crossed 29 ps late at tt and 78 ps late at fast. We take it that the second effect grows at fast, where the filter passes more swing, the pairs switch with less overdrive and the mixing pole is faster, so the fast curve is the odd one out.

| Scratch variant (ideal sinks) | Largest spread of the three curves | Swing at slow (one side) |
|---|---|---|
| first-cut core | 78 ps | 340 mV |
| half the input swing | 37 ps | 180 to 192 mV |
| pairs at L 0.5 µm (W 10 µm) | 44 ps | 209 to 228 mV |
| mixing capacitor doubled | 41 ps between tt and fast (55 ps for the first-cut core) | not run |

Less limiting (half the swing, or longer pairs) halves the spread but takes the output below its 250 mV budget at slow, so neither was taken into the block. A mend needs pairs that stay linear at every corner and a gain stage to restore the swing, and it was not attempted here. The mean fit with the present core leaves 0.92 LSB at slow and fast.

The crossed-corner runs (see the crossed-corner notes, run on 834903c) separate the passives from the transistors. ff at 1.89 V and -20 C with res and cap high bows like slow (INL 0.92 LSB), while the fast corner, which differs only in the passives, bows the other way (0.92 LSB). ss at 1.71 V and 95 C with the passives low reads 0.18 LSB, against 0.90 LSB at slow, and ff at 1.71 V and 95 C with them low reads 0.14 LSB. This fits the account above, since the filter's swing and the mixing pole both move with the passives. The res and cap corner moves the filter, the loads and the mixing capacitor together, so these runs do not say which of them sets the bow.

## Simulation cost

The four benches took 23.9 (pi_phase), 13.5 (pi_step), 15.6 (thskew) and 5.1 (track_guard) CPU minutes over their corners in the clean-clone run, 58.1 in all. The changes below cut only time that no measure reads.

| Bench | Simulated time before | After | Time points after (tt, slow, fast) |
|---|---|---|---|
| pi_phase | 465 ns at 100 ps, then 36 ns at 10 ps | 464 ns, then 35 ns | 11872 + 3749, 11811 + 3749, 13493 + 3749 |
| pi_step | 306 ns at 100 ps | 276 ns | 6519, 6512, 7357 |
| thskew | 78 ns at 10 ps | 78 ns (unchanged) | 8391, 8391, 8392 |
| track_guard | 26 ns at 5 ps | 20.4 ns, from the sources started 3.1 ns earlier | fast only |

The sweep of `pi_phase` reads a crossing in every period, so only its last nanosecond was spare. Its first reading of code 2 already agrees with the reading 128 periods later within 0.3 ps now, so the 36 ns start could be shorter, but no run has tried a shorter one. The code 0 run keeps its read period at 29.8 ns, with the check period before it, because the phases at slow still move by 0.5 ps a period before that (see the problems below). pi_step lost 30 ns of gaps between its cases and after the last one. In thskew the cells take a code 5.8 ns after it is applied and the comparator coupling needs two more periods, so the read period cannot move earlier. track_guard stops once its last edge is read.

The time points are set by the CMOS edges (about 80 a period in `pi_phase`, against 32 from the 100 ps step), so the CPU time scales with the simulated time, and we expect about 55 CPU minutes for the four benches on the CI machine against the 25 we aimed at. On this machine, shared with other runs, the after runs took 73.7 CPU minutes (31.3 for pi_phase, 19.4 for pi_step, 16.2 for thskew and 6.8 for track_guard), and the tt run of `pi_phase`, with about the same number of time points, took 9.1 minutes against 6.6 before, so the CPU times here are not comparable with the clean-clone run. Bringing the four benches to 25 minutes needs fewer simulated periods, which means fewer codes read, fewer thskew codes or fewer pi_step cases, and so a change of what the figures mean.

## Bench run time

In the CI run of 1d712a9 (wall minutes of one-thread runs on a loaded machine, three corners) `pi_phase` took 33.0, `thskew` 21.5 and `pi_step` 17.6 minutes. Only `thskew` changed.

| Bench | CPU s at tt before | After | What changed |
|---|---|---|---|
| thskew | 214 (8391 points); 282 beside the new deck | 228 (7359 points) under a heavier load; 245 beside the old deck | codes 42, 79 and 116 applied as the window of the code before opens, and a check that the next code reached the cells only after the window (the run first ended at 68.4 ns, and ends at 78 ns again since the first window moved to 28.8 ns) |
| pi_phase | 363 (11872 + 3749 points) | unchanged | |
| pi_step | 194 (6519 points) | unchanged | |

| thskew figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| skew_ps | 1.99 | 2.09 | 3.19 | 3.20 | 1.63 | 1.52 |
| window 0, slices 1 to 3 (ps) | -0.05 0.02 1.92 | -0.16 0.02 1.93 | 2.23 2.11 3.19 | 2.31 2.11 3.20 | -0.23 -0.31 1.11 | -0.23 -0.15 1.12 |
| window 1 | -0.34 -0.31 1.65 | -0.33 -0.15 1.66 | -1.08 -1.06 1.34 | -1.07 -1.05 1.35 | -0.20 -0.06 1.43 | -0.20 -0.07 1.27 |
| window 2 | -0.33 -0.18 1.55 | -0.33 -0.17 1.53 | -1.11 -1.25 1.13 | -1.11 -1.22 1.13 | -0.20 -0.08 1.32 | -0.18 -0.06 1.34 |
| window 3 | -0.43 -0.25 1.49 | -0.42 -0.24 1.49 | -1.01 -1.37 0.87 | -1.01 -1.36 0.87 | -0.21 -0.09 1.25 | -0.21 -0.09 1.26 |

The side-by-side pair ran the `run.sp` of `before_thskew_tt` and of `after_thskew_tt` in plain ngspice at the same time, one thread each, and printed the same 1.99 and 2.09 ps; it is the fair comparison, 13 % less CPU. Runs (schematic, `signoff sim signoff/rx.toml thskew --corner C --out /tmp/kb/RUN`): `before_thskew_tt` and `before_thskew_fast` with the old deck, `study_thskew_tt` and `study_thskew_slow` (the old deck printing every period, whose windows give the slow before column), and `after_thskew_tt`, `after_thskew_slow`, `after_thskew_fast`.

Every code still moves by whole periods, so each window reads the same period against the clocks and the code. In the study runs the last trk edge that a new code leaves in place comes 5.8 ns (tt) and 6.2 ns (slow) after the code is applied and the first one it moves 6.6 and 7.0 ns after, and in the new deck the trk0 fall one period after each window stays within 5 ps of its period at every corner. The change still moves single slices by up to 0.16 ps and the figure by +0.10 ps at tt and -0.11 ps at fast, under 2 % of its 6 ps distance to the 8 ps bound. We take this to come from the code registers, which now take the next code during the read period. In the old deck the next code was applied 3.2 ns after each window opened, so windows 0 and 1 already overlapped it. The readings are therefore uncertain by about 0.1 ps in either deck.

Two other results of the study runs, neither changed here:

- At slow the window of code 5 at 19.2 ns was not settled. Its slices read 2.23, 2.11 and 3.19 ps, and one period later 0.19, 0.37 and 2.41 ps, as the CML crossings still moved 1.2 ps and 0.3 ps a period at 24 and 27 ns. The slow figure of 3.19 ps was this start-up and not the skew of code 5. The first window now opens at 28.8 ns and the schedule follows it, so the run ends at 78 ns again. With that deck `signoff sim signoff/rx.toml thskew` gave 2.14 ps at tt, 2.51 ps at slow and 1.53 ps at fast (schematic).
- The windows cannot open earlier. The period before each window reads 0.3 ps (tt) and up to 6 ps (slow) more spread than the window.

`pi_phase` reads a crossing in every period of its sweep. Its first code 2 reading agrees with code 130 within 0.08 ps at tt, so the 36 ns start is longer than the CML crossings need, but a start shorter by two periods saves 1.4 % of the sweep while INL at tt stands at 0.480 LSB against 0.5, and the crossings are only interpolated to 0.5 ps, so it was not tried. The code 0 run ends 0.6 ns after its last edge. Both decks were cut later by whole periods (see the cost of pi_phase and pi_step below). KLU gave no gain on a deck of this size (`th_quad_gap` with `.option klu` took 69 s against 50 s at tt, same figures), so it was not added to the decks that lack it.

## Cost of pi_phase and pi_step

Continuous integration allows 5 CPU minutes a corner for `pi_phase` and 3 for `pi_step`. We went through every stretch of simulated time in both decks and kept only what is read or what guards a settling that the deck now checks. The cuts are whole periods, so every code move keeps its place against the bench clocks and the register clock. The simulated time falls by 2.8 % in the sweep of `pi_phase` and by 9.3 % in `pi_step`, and the CPU time, side by side at slow and fast, by 2 to 3 % and 4 to 6 %. Neither bench meets its allowance on this machine.

### What each stretch guards

`pi_phase`, sweep at a 100 ps step:

| Stretch | Before | After | Guards |
|---|---|---|---|
| code 0 from the operating point | 0 to 44.3 ns | 0 to 31.5 ns | start-up of the clocks, registers, converters and ckbuf |
| codes 1 and 2 | two periods | two periods | the first step out of code 0, which is not read |
| codes 2 to 130 | 129 periods | 129 periods | read |
| after the last crossing | 1.3 ns | 1.3 ns | the last oq crossing |

`pi_phase`, code 0 run at a 10 ps step: 26.6 ns of start-up and two read periods to 35 ns, unchanged.

`pi_step`, counted in oi periods at slow:

| Stretch | Before | After | Guards |
|---|---|---|---|
| start-up to the first window crossing | 27.2 ns | 24.0 ns | start-up, the period ending at 27.2 ns is within 0.3 ps |
| load move to the first window crossing | 1 or 2 periods | 2 | settling of the loaded code |
| first window crossing to the up move | 3 (4 at code 95) | 2 (3 at code 95) | one settled period before the move on every phase |
| up move to down move | 3 | 3 | settling of the up step |
| down move to the window close | 1 | 1 | read |
| window close to the next load move | 2 to 3 | 2 | the next code reaches the cells only after the window |
| after the last window | 8.3 ns | 8.3 ns | the look-ahead crossings of the period loops |

After a jump of 32 codes at slow the oi period is off by 62 ps in the period after the move, by 3.8 ps in the next and by 0.5 ps in the third. An up step leaves 8 ps and then 0.4 ps. A window therefore opens with the third period after its load, and the hold between the up and down steps stays at three periods. The new checks (the first window period within 2 ps, the period after the window within 10 ps, the last two periods of code 0 in `pi_phase` within 0.5 ps) passed at every corner.

The sweep of `pi_phase` reads a crossing in each of its 129 periods, at about 80 time points a period, and that is its floor. Each `pi_step` case needs about ten periods for the steps it reads. Meeting the allowances needs a change of what the decks read, such as fewer codes in the sweep, fewer step cases, or a sweep without the ckbuf loads, and each of these changes a figure.

### CPU

The table gives user plus system CPU of one run with one thread, a `signoff sim` call or, for the before columns at slow and fast, the old deck in plain ngspice with the corner's models. Before and after ran side by side at slow and fast, and one after the other at tt. The load is the one-minute load average at the start and the end of the pair on the shared 8-core machine.

| Bench | Corner | Before (CPU s) | After (CPU s) | Load |
|---|---|---|---|---|
| pi_phase | tt | 490 | 507 | 11 to 9 before, 9 to 14 after |
| pi_phase | slow | 480 | 466 | 25 to 11 |
| pi_phase | fast | 799 | 779 | 11 to 6 |
| pi_step | tt | 243 | 249 | 11 to 21 before, 14 to 19 after |
| pi_step | slow | 283 | 271 | 10 |
| pi_step | fast | 454 | 425 | 8 to 10 |

The tt runs did not see the same load, and there the saving is smaller than the spread that the load causes.

### Figures

All figures are from the schematic. The tt runs are `signoff sim signoff/rx.toml pi_phase --corner tt --out /work/runs/pi/ref_phase` on c9f5fa2 and the same call into `new1_phase` on the working tree, and `ref_step` and `new2_step` likewise for `pi_step`. The slow and fast runs are `new_phase_slow`, `new_phase_fast`, `new_step_slow` and `new_step_fast` on the working tree, and the before columns are the c9f5fa2 decks run beside them in plain ngspice.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| dnl_worst_lsb | 0.180 | 0.172 | 0.456 | 0.456 | 0.232 | 0.224 |
| inl_worst_lsb | 0.480 | 0.479 | 0.918 | 0.904 | 0.917 | 0.917 |
| iq_spacing_error_ps | 2.5 | 2.5 | 6.8 | 6.8 | 0.90 | 0.97 |
| pi_supply_ma | 1.668 | 1.668 | 1.582 | 1.581 | 1.772 | 1.772 |
| ckbuf_supply_ma | 0.477 | 0.477 | 0.414 | 0.414 | 0.588 | 0.588 |
| out_swing_mv | 410.3 | 410.4 | 275.5 | 275.5 | 434.0 | 433.4 |
| out_cm_below_vdd_mv | 281.8 | 281.8 | 320.7 | 320.7 | 242.6 | 242.3 |
| phase_spacing_error_ps | 2.87 | 2.87 | 3.29 | 3.29 | 2.55 | 2.55 |
| phase_code0_ps | 1545.33 | 1545.33 | 1965.03 | 1965.03 | 1194.25 | 1194.25 |
| duty_error_pct | 0.692 | 0.692 | 0.635 | 0.635 | 0.829 | 0.829 |
| sck_offset_ps | 35.01 | 35.01 | 52.67 | 52.67 | 26.47 | 26.47 |
| extra_edges, missing_edges | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| max_edge_displacement_ps | 31.3 | 31.1 | 38.5 | 38.4 | 29.1 | 28.5 |
| edges_checked | 204 | 175 | 203 | 176 | 203 | 175 |

Every figure of the code 0 run is unchanged, because that run is the same simulation as before. The sweep figures differ by up to 0.014 LSB. With the start four periods earlier, single crossings move by up to 0.7 ps at tt, 0.8 ps at slow and 0.6 ps at fast, with both signs and a mean within 0.03 ps. The codes read first are not the ones that moved most (codes 2 to 31 agree within 0.05 ps at tt, and codes 2 to 9 within 0.03 ps at fast). We take this to be the scatter of a crossing interpolated at the 100 ps step (about 0.5 ps, see the benches above), which follows the time-step sequence and not the settling. The old sweep with its start one period later instead (39.2 ns, `study/late_phase_slow` and `study/late_phase_fast`) moves single crossings by as much, up to 0.8 ps, and reads DNL, INL and I to Q of 0.456 LSB, 0.914 LSB and 6.8 ps at slow and 0.220 LSB, 0.930 LSB and 0.9 ps at fast, so a longer start scatters the figures as a shorter one does. Neither reading is the truer one, and the DNL and INL of a sweep carry about ±0.015 LSB of this scatter and its I to Q figure about ±0.1 ps. `max_edge_displacement_ps` moves by 0.1 to 0.6 ps for the same reason, since single oi and oq periods scatter by up to 0.7 ps at fast. `edges_checked` falls by 27 to 29 because every window now opens one period later.

Against the results table and the pending list (DNL 0.18, 0.46 and 0.23 LSB, INL 0.48, 0.92 and 0.92 LSB, I to Q 2.5, 6.8 and 0.9 ps at tt, slow and fast), the new decks read DNL 0.17, 0.46 and 0.22 LSB, INL 0.48, 0.90 and 0.92 LSB and I to Q 2.5, 6.8 and 0.97 ps. Every row keeps its verdict.

## Problems met

**Cell sizes from a simplified core.** The first sizes came from a core with ideal tails at 0.55 mA. In the full block the first five steps came out at 23 to 25 ps. We refitted on a deck built from the block's own filter, core, buffer and ckbuf load at 0.45 mA.

**Asymmetric phase curve.** The measured phase against the X/Y split is not symmetric about the middle of a quadrant (the low-pass waveforms are not symmetric in time), while the back-and-forth cell order needs symmetric cells. The symmetric fit leaves up to 12 ps of bow in the middle of each quadrant, about 0.25 LSB once INL is taken about its mean. A four-way selector per cell would allow asymmetric sizes, at the cost of 64 more flops.

**Simulation time of the first cut.** The first cut registered the 32 decoded cell selects in a second stage of 41 flops and had 1,515 transistors. `pi_phase` took about 20 minutes at tt and `pi_step` 8 minutes. The second stage now registers the eight binary bits and the selects are decoded behind it (see the code path above), which brings pi to 687 transistors.

**PMOS steering switch.** To drop the 32 select inverters we tried a PMOS switch to the X bus (pfet_01v8_lvt, 3/0.35 µm, n-well tied to the bus) beside the NMOS switch to Y, both on one select. In a scratch sweep of 38 codes at tt the bow grew to about 26 ps and steps next to the quadrant boundary moved by up to 10 ps. The X bus swings down to 0.54 V at tt, so the PMOS has little gate drive, and the cell current then depends on which bus it feeds. We went back to two NMOS switches and a select inverter per cell (64 transistors), which gave a 16 ps bow and steps within 2 ps at the boundary in the same sweep. That is why pi ends at 687 and not near 600 transistors.

**Bench scaled for two periods a code.** The first `pi_phase` run on the slim pi printed a DNL of 129 LSB, because the crossings were still referred to two periods per code. The 129 crossings in its log were all found and gave DNL of 0.10 LSB and INL of 0.41 LSB (codes 2 to 128).

**First step after a long stay at code 0.** In that run the step from code 0 to code 1 read 18 ps and the next one 34 ps, on both oi and oq, while every other step was within 0.1 LSB. We first read the sweep from code 1 to code 129, but code 1 still read 10 ps short on oi (1.8 ns after the move) and 20 ps short on oq (2.6 ns after), while code 129, which is code 1 after a single period of code 0, was in line. The sweep is now read from code 2 to code 130. The cause was the floating pair source described under the quadrant boundary below, and with the bleeds the two readings of code 2 now agree within 0.3 ps at every corner.

**CMOS edges at a coarse step.** With a 50 or 100 ps maximum step, the p0 to p3 crossings moved by ±5 to 10 ps from code to code while the CML crossings stayed within 0.5 ps. A 10 ps step removed the scatter. The CMOS phases are therefore measured in a separate short run, and the step bench takes its displacement from the CML crossings.

**Single-ended CMOS conversion.** The first ckbuf used an AC-coupled inverter with resistive feedback on one side of each CML pair. The register clock converter then loaded only oq_p, and p1 appeared 25 ps late (at a 50 ps step, which later proved too coarse for CMOS edges). The converter now has copies on the other three outputs, and ckbuf compares both sides of each pair, so a common-mode disturbance on oi or oq no longer moves the phases.

**Slow start of the AC coupling.** With 220 kΩ the comparator inputs took over 40 ns to settle, and p0 moved 80 ps in the first codes of the sweep. The bias resistors went to 55 kΩ and later to 15 kΩ (see the coupling time constant under ckbuf). The phase spacing that `pi_phase` reads at code 0 about 30 ns after start-up (5.8 ps at tt and 11.9 ps at slow with 55 kΩ) still held part of this start-up offset.

**Operating point of vb.** With `gminsteps=0` a failed source stepping left vb at −185 V and a comparator gate at +402 kV at fast, a point that the voltage term of the xhigh_po model allows on a node held by such resistors alone. We first made vb from an NMOS and a PMOS diode (L 4 µm). vb then sat at 0.69 V at tt instead of 0.9 V, the comparator tails starved, p0 came 780 ps after the comparator input crossing and the thskew deck read 112 ps at tt (with windows that were still too early, see below). vb is again the divider, now with two off transistors whose drain junctions hold it near the rails, and the gate resistors are res_high_po. Every deck of ours checks its operating point against the rails.

**Late slicer clocks.** The slicer clock was split after the second inverter of its phase chain, and sck0 drove both data slicer 0 and the error slicer. sck0 came 15 to 19 ps after p3, and the slice feeding the slicer reopened only 30 to 45 ps after the slicer clock at fast, against the architecture's 100 ps. The slicer clocks now leave two inverters after the comparator, and the error slicer has its own driver (esck).

**thskew windows too early.** The first windows opened 8 ns after each code was applied. The cells take a code about 5.8 ns after it is applied, so the window held the first period after the jump and the deck read 36 ps at tt. The windows now open 14.4 ns after the code.

**Loads taken from another bench's file.** thskew first took its held-output loads and CTLE output from the track-and-hold benches' parts file, whose subcircuits changed while we worked. The deck now carries its own stand-ins.

**MIM capacitor has two terminals.** A third (substrate) terminal on cap_mim_m3_1 is rejected by the continuous models that signoff uses.

**Figures lost to a second run.** In `pi_phase` the short 10 ps run at code 0 opens a new plot, and figures computed in the old plot are no longer visible. The sweep figures are printed before the second run, which sets its own constants.

**Start-up inside the first step case.** The first `pi_step` window opened at 9.6 ns, while the registers were still loading the first code. It showed a 1178 ps period change and two extra edges, all in that window. The first window now opens at 22.4 ns, and the deck fails if its first period is more than 2 ps off.

**I to Q spacing.** oq lagged oi by 3.4 ps less than 800 ps on average at tt and by 5.0 ps at slow, at nearly every code, in the first cut and in the slim pi alike. With the code held at 16 (scratch deck, pi and ckbuf, 30 to 40 ns at a 10 ps step) oq came 1.8 ps early at tt. The cause was the register clock converter. All four outputs carry the same AC-coupled inverter, but only the one on oq_p drove a load (the first clock inverter), and the converter's input capacitance follows its output load through the Miller capacitance of its inverter. With an inverter added behind each of the other three converters, the held code read oq 0.5 ps late at tt (scratch deck as above), a move of 2.3 ps, and the mean over the tt sweep moved from −3.4 to −1.3 ps. The three inverters are now in the block.

**First step after a quadrant boundary.** The I to Q worst at slow (9.6 ps) sat at codes 33, 65, 97 and 129, the second code of each quadrant, as did the DNL worst at slow (0.55 LSB, an oi step of 11.7 ps followed by 38.8 ps). At a quadrant boundary the polarity switch that changes connects the bus to a pair that has had no current for half a turn. We take it that the source of that pair had floated up, and that the first cell to come back (the smallest) spent most of a period pulling it down, so oi, read 1.8 ns after the move, read short. Each pair source now has a bleed of about 2 µA, and the cells gave up 1.9 % of their width to hold the current. At slow the steps into and out of the first code of a quadrant became 35 and 20 ps (from 30 and 12 ps), and the I to Q worst moved to that first code (6.8 ps at code 32), where oi now reads 7 ps late. We have not traced this one further. It lasts about one period after the move, and in the lane the code moves at most once a word.

**Code 0 phases read too early.** To shorten the 10 ps run of `pi_phase` we first read the code 0 phases from 23.4 ns on. At slow the last two periods differed by 0.51 ps and the settling check failed the run (`bleed_slow`). The read period now starts at 29.8 ns, with the check against the period before, and the run ends at 35 ns instead of 36 ns.

**pi_step stopped too soon.** We first stopped `pi_step` at 272 ns, 4 ns after its last window closed. The period loop of a window stops at the first crossing after the window's last one, which came after 272 ns, so one measure failed and the tt run gave no figures. The run now stops 8.3 ns after the last window closes (at 250.4 ns).

**Curve model from ideal sinks.** Our scratch deck with ideal sinks on the buses, built like the one that gave the first-cut sizes, does not reproduce the block's own curve. With the first-cut cells it predicts an INL of 0.84 LSB at tt, where the block gives 0.43 LSB. The refit therefore takes the curves from the block's own sweeps, and the ideal-sink deck serves only to compare corners and variants.

**oq window of the last step case.** `pi_step` used one window for oi and oq. In the last case at tt the first oq crossing after the window closed came 29 ps after the close, before the down step reached oq, so the oq down step (28.9 ps) was never read. The check on the period after a window, added with the cut, found it. The oq window is now the oi window a quarter period later, so both read the same moves. In the fifth case the oq window had opened one period earlier than the oi window, and its first periods read 0.8 and 0.6 ps at tt.

**A step window opened too soon after its load.** In the deck before the cut the window of the case at code 95 opened one period after the jump from code 63 reached the cells, and at slow its first period was 3.8 ps off (0.8 ps in the case at code 7). Neither set the figure (38.5 ps, from an up step). Every window now opens two periods after its load move and must start within 2 ps.

**Code 0 phases at slow still drift.** A scratch run of the code 0 part held at code 0 for 80 ns at slow (`study/code0_slow`, plain ngspice with the slow models) shows `phase_code0_ps` at 1965.0 ps in the read period, 1966.2 ps at 71 ns and still moving by 0.05 ps a period, and `sck_offset_ps` moving from 52.7 to 52.8 ps. vb in ckbuf falls from 858.2 to 856.3 mV over the same time with a time constant near 25 ns (the 110 kΩ of the divider with 215 fF). The check of two neighbouring periods cannot see a drift this slow. At tt the same run settles by 49 ns at 1545.2 ps, 0.1 ps from the figure. These figures have no row, and the run was not lengthened.

## What was run

Earlier work:

- `signoff sim signoff/rx.toml pi_phase --corner tt` on the slim pi three times: with the crossings still referred to two periods a code (figures wrong, crossings recovered from the log), reading codes 1 to 129, and with the deck of that time. That deck was also run at slow and fast. A slow run of the deck that read codes 1 to 129 was stopped at its start.
- `pi_step` at tt, slow and fast on the slim pi, first with the old and then with the present ckbuf, `thskew` at tt, slow and fast and `track_guard` at fast with the present ckbuf.
- A scratch sweep of 38 codes at tt, one period a code, for the PMOS switch and for the two-NMOS cell.
- Scratch runs of the thskew deck at tt that wrote the phases and track pulses for 65 ns, for the coupling time constant and the diode-biased vb, and an operating point of the thskew deck at fast with `gminsteps=0` with the old and the present ckbuf (vb = 0.945 V both times, all 3553 nodes within the rails with the present one).

For the refit, the I to Q offset and the simulation cost (all schematic, runs under /tmp/keiro/clock/):

- `pi_phase` at tt before any change (`base_phase_tt`), and the same deck directly in ngspice at slow and fast without its code 0 part (the before columns).
- `pi_phase` at tt and fast with the refit and the converter inverters but no bleeds (`phase_tt`: 0.148, 0.489 LSB, 3.3 ps; `phase_fast`: 0.240, 0.966 LSB, 1.64 ps). The worst I to Q reading at tt was then code 65 (3.3 ps), which led to the bleeds.
- `pi_phase` at slow with the bleeds (`bleed_slow`), which failed its code 0 settling check, and a tt run of that deck, stopped when the code 0 window was moved.
- The final runs `final_phase_*`, `final_step_*`, `final_thskew_*` at tt, slow and fast and `final_guard_fast`.
- Scratch decks: held codes 0 to 32 in steps of 4 at tt and code 16 at tt and slow with and without the added inverters; the ideal-sink split sweep at every corner for the first-cut core, half the input swing, L 0.5 µm pairs and a doubled mixing capacitor (tt and fast only for the last), and sine drive at tt and fast; the code 0 part of `pi_phase` for 36 ns at tt and slow, printing every period; a 100 ns part of the sweep at tt with `rusage` for the time-point count; and the code 0 edges at tt before and after for the lane.

For the cost of `pi_phase` and `pi_step` (all schematic, runs under /work/runs/pi/):

- `ref_phase` and `ref_step` at tt on c9f5fa2, and on the working tree `new1_phase`, `new1_step` (failed its new checks, which found the oq window of the last case), `new2_step`, and `new_phase_slow`, `new_phase_fast`, `new_step_slow`, `new_step_fast`.
- The c9f5fa2 decks in plain ngspice at slow and fast beside the new ones (`study/old_phase_slow`, `study/old_phase_fast`, `study/old_step_slow`, `study/old_step_fast`).
- Scratch runs in plain ngspice: the `pi_phase` circuit held at code 0 for 80 ns at a 10 ps step at tt and slow (`study/code0_tt`, `study/code0_slow`), the c9f5fa2 `pi_step` deck at slow writing its waveforms (`study/step_slow`), the old `pi_phase` sweep with its start four periods later (39.2 ns) at slow and fast (`study/late_phase_slow`, `study/late_phase_fast`), and 60 ns of `pi_step` at tt with all vectors saved and with nine, which took the same 7032 iterations and the same CPU within 5 %.

The tt final run had cells 8 and 23 at 1.359 µm, as `tables/pi_cells.py` writes them, and the slow and fast final runs 1.360 µm, from a scaling step by hand just before. The difference is 0.07 % of one cell.

## What was not run

- No mismatch run. The cell sizes assume matched cells.
- The refit was not repeated on the final runs, which have the bleeds and would move the sizes a little. We expect the INL at slow and fast to stay near 0.9 LSB, because it is set by the corner spread and not by the fit.
- No change of the core against the corner dependence was simulated in the block, only the ideal-sink variants above.
- The first step after a long stay at a quadrant end was not simulated on its own with the bleeds, beyond the two readings of code 2.
- The edge-sharing inverters in ckbuf were not compared against a ckbuf without them on the same bench.
- track_guard was run at fast only.
- The tt before and after runs of `pi_phase` and `pi_step` did not run side by side.
- The code 0 run of `pi_phase` was not lengthened to let vb settle at slow.
- The lane was not run. The phases it sees were taken at one code at tt only (above).
- pi_phase and pi_step load the outputs with inverter stand-ins and route capacitance. thskew runs the real bias block, th_quad and div5, and track_guard also the tap DACs, summers and slicers.
