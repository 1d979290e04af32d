# Phase interpolator and clock buffers

`pi` turns the bench's quadrature 312.5 MHz clocks into two CML clocks, oi and oq, whose phase follows a 7-bit Gray code in 128 steps of 25 ps. oq is the same interpolator driven with the code plus 32, so it lags oi by 800 ps. `ckbuf` turns oi and oq into the four CMOS sampling phases and the four slicer clocks.

## pi

Each input clock first passes two RC sections (res_high_po and cap_mim_m3_1, poles near 300 MHz). The bench's trapezoids then reach the interpolator close to sine waves, so the output phase is set by the current weights and hardly by the input edge shape.

Each interpolator has four NMOS pairs (I+, Q+, I−, Q−) into a shared resistive load with a differential MIM capacitor, which sets the mixing pole near 300 MHz. Two buses feed the pairs:

- the X bus goes to I+ or I− through a polarity switch set by code bit c5
- the Y bus goes to Q+ or Q− through a polarity switch set by c6
- 32 current cells steer between X and Y, one cell moving per code step

In odd quadrants the cells move back from Y to X, so at a quadrant boundary exactly one cell moves and the polarity switch that changes carries no current. The Q interpolator uses the complement of each cell select with the X and Y polarities taken from the other bit, which is the I code plus 32. Because a cell moves forward in one quadrant and backward in the next, the cell sizes must be symmetric (cell k equals cell 31 − k).

The cell sizes are not linear. They come from the phase of the full interpolator, measured with a continuous X/Y current split (ideal sinks in a scratch deck, not in the block), inverted for 32 equal steps of 25 ps and made symmetric. The sizes run from 2.7 % of the interpolator current at the quadrant ends to 3.6 % in the middle. Each interpolator takes 0.45 mA and each CML output buffer 0.3 mA, all mirrored from the 20 µA at `iref`.

The output buffers drive 1.67 kΩ loads to vdd, so a side swings about 460 mV with its common mode about 290 mV below vdd.

### Code path

| Stage | Clock | Contents |
|---|---|---|
| sync | rise of oq, about 150 ps later | 7 flops on c0 to c6 |
| decode | none | Gray to binary, 5-bit thermometer, quadrant direction |
| weights | same edge | 32 cell selects and the two polarity bits |

The register clock is taken from oq_p by an AC-coupled inverter with resistive feedback. The same converter sits on oi_p, oi_n and oq_n, so the four outputs carry equal loads. The cells move about 300 ps after the rise of oq (P1), midway between the P1 and P2 sampling edges. A Gray input moves one bit per step, so a sync flop that samples a moving bit gives the old or the new code, and the weight register makes every cell move on one edge, so no decoder hazard reaches the steering switches. The latency from a code change to the output is two to three output periods.

## ckbuf

Each CML pair is AC coupled (50 fF, 55 kΩ to a vdd/2 reference) onto two NMOS comparators with PMOS mirror loads, one for each polarity. Four inverters follow each comparator. The slicer clock is split off after the second inverter, so sck(k+1) has its own two-stage driver beside that of p(k).

| Output | Source | Rises with |
|---|---|---|
| p0 | oi comparator | oi rising |
| p1 | oq comparator | oq rising |
| p2 | oi comparator, inputs swapped | oi falling |
| p3 | oq comparator, inputs swapped | oq falling |
| sck1, sck2, sck3, sck0 | split from p0, p1, p2, p3 | the same edge |

## Benches

`pi_phase` counts the code up one step every two periods plus 25 ps, so every change lands at the same place against the register clock, and runs codes 0 to 128. Code 128 is code 0 one period later, so the mean step is exactly one LSB. DNL and INL are taken on the oi and oq crossings, INL about its own mean. A second, short run with a 10 ps step measures p0 to p3 and the slicer clocks at code 0.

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

## Results

All figures are from the schematic at tt. The second `pi_phase` run (current netlists) lost its printed figures to a bench bug (see below), so the sweep figures were computed from the oi and oq crossings that the same run wrote to its log.

| Figure | tt | Budget |
|---|---|---|
| DNL, oi and oq | 0.10 and 0.12 LSB | 0.5 LSB |
| INL about the mean, oi and oq | 0.39 and 0.41 LSB | 0.5 LSB |
| oq − oi, worst deviation from 800 ps | 3.6 ps (typically −3 ps) | 3 ps |
| Output swing, one side | 463 mV | at least 250 mV |
| Output common mode below vdd | 295 mV | 200 to 450 mV |
| pi supply | 1.80 mA | 2.0 mA |

The swing, common mode and pi current come from the first sweep, which had the same pi except for a shorter bias resistor in the register clock converter. The ckbuf current (0.29 mA) was measured on the first ckbuf only and is not yet known for the comparator version.

In a short run with a 10 ps step at code 5, the p1, p2 and p3 rises came 798, 1598 and 2394 ps after p0 (worst error 6 ps), ckbuf added 261 ps to oi, and every duty cycle was within 50 ± 0.7 %.

`pi_step` at tt found no extra and no missing edge on p0 to p3 (204 edges checked at each level), and the largest change of an oi or oq period was 28.4 ps, one step plus about 3 ps.

## Problems met

**Cell sizes from a simplified core.** The first sizes came from a core with ideal tails at 0.55 mA. In the full block the first five steps came out at 23 to 25 ps. We refitted on a deck built from the block's own filter, core, buffer and ckbuf load at 0.45 mA.

**Asymmetric phase curve.** The measured phase against the X/Y split is not symmetric about the middle of a quadrant (the low-pass waveforms are not symmetric in time), while the back-and-forth cell order needs symmetric cells. The symmetric fit leaves up to 12 ps of bow in the middle of each quadrant, about 0.25 LSB once INL is taken about its mean. A four-way selector per cell would allow asymmetric sizes, at the cost of 64 more flops.

**Simulation time.** A third register stage on the decoded weights gave about 1,900 transistors, and 30 ns took 9 minutes with the default solver and a 4 ps step. We moved the second register stage behind the decoder (41 flops in all), used minimum flops with shared clocks, and run the benches with KLU and a 100 ps maximum step. The sweep of 129 codes then takes about 20 minutes at tt.

**CMOS edges at a coarse step.** With a 50 or 100 ps maximum step, the p0 to p3 crossings moved by ±5 to 10 ps from code to code while the CML crossings stayed within 0.5 ps. A 10 ps step removed the scatter. The CMOS phases are therefore measured in a separate short run, and the step bench takes its displacement from the CML crossings.

**Single-ended CMOS conversion.** The first ckbuf used an AC-coupled inverter with resistive feedback on one side of each CML pair. The register clock converter then loaded only oq_p, and p1 appeared 25 ps late (at a 50 ps step, which later proved too coarse for CMOS edges). The converter now has copies on the other three outputs, and ckbuf compares both sides of each pair, so a common-mode disturbance on oi or oq no longer moves the phases.

**Slow start of the AC coupling.** With 220 kΩ the comparator inputs took over 40 ns to settle, and p0 moved 80 ps in the first codes of the sweep. The bias resistors are now 55 kΩ, and the sweep starts at 26 ns.

**MIM capacitor has two terminals.** A third (substrate) terminal on cap_mim_m3_1 is rejected by the continuous models that signoff uses.

**Figures lost to a second run.** In `pi_phase` the short 10 ps run at code 0 opens a new plot, and the figures of the sweep, computed in the old plot, were no longer visible, so the 23-minute run printed nothing. The sweep figures are now printed before the second run, which sets its own constants.

**Start-up inside the first step case.** The first `pi_step` window opened at 9.6 ns, while the registers were still loading the first code. It showed a 1178 ps period change and two extra edges, all in that window. The six later cases had no extra or missing edge at any level and at most 28.6 ps of period change. The cases now start after 16 ns.

**I to Q spacing.** oq lags oi by about 797 ps at every code, so the worst error (3.6 ps) sits just over the 3 ps budget. We have not yet traced the 3 ps offset.

## What was run

- `signoff sim signoff/rx.toml pi_phase --corner tt`, three times: with the first ckbuf and a 50 ps step (oi and oq DNL 0.11 and 0.18 LSB, INL 0.36 and 0.40 LSB, with p0 to p3 scattered by the step size), with the current netlists (figures lost, crossings recovered from the log as above). The deck as it stands now, with the figures printed before the second run, has not been run.
- `signoff sim signoff/rx.toml pi_step --corner tt` before the start-up fix (results above) and after it (0 extra, 0 missing, 28.4 ps).
- Scratch decks in ngspice: the phase against a continuous X/Y split for the cell sizes, resistor and MIM values, step-size and solver comparisons, and five-code versions of `pi_phase`.

## What was not run

- `pi_phase` and `pi_step` at slow and fast. The cell sizes were fitted at tt only.
- The current `pi_phase` deck has not completed a run, so its code-0 figures (phase_code0_ps, phase_spacing_error_ps, duty_error_pct, sck_offset_ps) have no value yet.
- No mismatch run. The cell sizes assume matched cells.
- pi and ckbuf have not been run with the real `bias` block, th_quad, slicers or div5. The benches load the outputs with inverter stand-ins and route capacitance.
