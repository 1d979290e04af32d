# Summer and tap DAC notes

Each summer holds three Gilbert cells (pre, main, post) that share one load. A cell has an nfet_01v8_lvt input pair (24 um / 0.15 um) with source degeneration per side, and its tail is the `it_*` current from a tap DAC. Above the pair sits a quad of nfet_01v8_lvt devices whose gates come from the sign bit and its complement, buffered by two inverters. The quad runs as a cascode with its gate at vdd. A sign bit at 0 adds the tap and a sign bit at 1 subtracts it.

The main tap's DAC takes 30 uA from the bias, so the main tail is 602 uA at full scale. Its pair has 151 ohm of degeneration per side under a 6 um quad. Pre and post take 401 uA from DACs at 20 uA and have 135 ohm per side, but only a quarter of their current reaches the outputs. Each side of their pair is split by fingers into 6 um that drain into a 1.5 um quad and 18 um that drain into vdd through a cascode of the quad's density. At full scale a pre or post tap therefore weighs 0.35 against 1.61 for main at tt.

The complement current `ic_*` of each tap flows through its own dummy pair, so the load current does not depend on the codes and the output common mode stays put. The pre and post dummies are split 1:3 like their pairs. The load is 812 ohm to vdd and 6.36 kohm to vss per side, both in res_high_po, which makes a Thevenin load of 720 ohm at 0.89 vdd. It carries 0.86 mA of tail current and puts the output near 1.29 V at tt.

The tap DAC steers seven binary-weighted NMOS current sources to `io` or `ic`. Each unit is nfet_01v8 at 0.7 um / 4 um, an LSB is three units and the reference diode at `ib` is 19 units. A 20 uA reference gives an LSB of 3.16 uA and a full scale of 401 uA, and the main tap's 30 uA gives 4.74 uA and 602 uA. Every one of the four outputs has its own array on the shared gate line. The switches are 0.42 um / 0.15 um per LSB, so every bit drops the same few millivolts.

## Ports

| Block | Port | Notes |
|---|---|---|
| summer | pre_p ... post_n | held samples, 1.0 to 1.2 V common mode, about 27 fF per pin |
| summer | it_pre, it_main, it_post | pair tails, sunk by the tap DACs, main at 0.28 to 0.33 V at full scale |
| summer | ic_pre, ic_main, ic_post | dummy tails, sunk by the tap DACs, pre and post at 0.27 V at slow with the code at 0 |
| summer | sp, sm, so | sign bits, CMOS levels, 0 adds the tap |
| summer | out_p, out_n | to the slicer, 1.18 to 1.41 V common mode over the corners |
| tapdac | b0 ... b6 | code magnitude, CMOS levels, b6 is the MSB |
| tapdac | ib | 20 uA (pre, post) or 30 uA (main) from bias into the reference diode |
| tapdac | io0 ... io3 | code x LSB, one output per summer |
| tapdac | ic0 ... ic3 | (127 - code) x LSB |

## Benches

`summer_tap` drives the summer with three real tap DACs fed by the bias block, whose 20 uA reference sits beside 100 Mohm. The held samples come through 1 kohm (noiseless, for the follower's output resistance) and 30 fF of route at the th_quad output common mode of the corner. The deck reads that level first from a real rx_term, ctle and th_quad at rest with slice 0 tracking (`held_cm_v`), and sets its sources to it. Each output carries 7.5 fF of route, a data slicer and the error slicer, both in reset, as summer 0 does in the lane. Unless a figure says otherwise, the tap under test is at code 127, the other two taps are at code 0 and every sign bit is 0. The deck writes its operating point, and `benches/op_check.py` fails the run when a node lies more than 0.3 V outside the rails.

| Figure | Definition |
|---|---|
| gain_TAP | slope at zero input (±10 mV) |
| gain_TAP_300mv | output swing over input swing for ±300 mV |
| lin_err_TAP_pct | largest deviation from the zero-input slope over ±300 mV, over the slope times 300 mV |
| lin_err_TAP_150mv_pct | the same over ±150 mV |
| linear_range_TAP_mv | smallest input at which the deviation exceeds 5 % of the linear output |
| gain_TAP_cN | slope at zero input with the tap at code N |
| out_cm_shift_mv | common-mode change between main alone, all taps at 0 and all taps at 127 |
| out_noise_mv | output noise, differential, 100 kHz to 100 GHz, main at 127 (all_taps: all three at 127) |
| lin_err_worst_pct | worst of the three lin_err_TAP_pct |
| held_cm_v | th_quad output common mode read from the real blocks at rest |
| settle_ps | ±200 mV step on main, from its input crossing to the last time the output is outside 1 % of its step |
| settle_from_source_ps | the same, timed from the bench source |

The circuit of `summer_tap` (supply, front end and th_quad at rest, codes, tap DACs, held samples, summer and slicers) lives in `benches/summer_fixture.sp`, which `summer_noise` includes as well. The model and lane benches take the summer's noise for the block record from `summer_noise`. It reads the held common mode from the real th_quad, writes one operating point with main at code 127 and pre and post at 0 for the operating-point check, and runs the `.noise` analysis of `summer_tap` in that state.

Before the changes below, `summer_noise` printed 0.892254 mV at tt, equal in every digit to `summer_tap` in the model bench's record run of commit 645c071. At slow and fast it printed 0.933362 and 0.851149 mV, equal to `summer_tap` run beside it (schematic, run folders `thdecks/tt`, `thdecks/slow` and `thdecks/fast`). It took 6, 7 and 6 CPU s, against 124 s for `summer_tap` in the record run at tt and 133 and 106 s at slow and fast. The full `summer_tap` printed a byte-identical log at tt before and after its circuit moved into the include (`signoff sim signoff/rx.toml summer_tap --corner tt`, run folders `thdecks/old_summer` and `thdecks/new_summer`).

`tapdac` sweeps the code from 0 to 127 in one DC sweep with every output held at 0.8 V, once at 30 uA (main) and once at 20 uA (pre and post). DNL is taken from each output's own end-point LSB, and the worst over the four outputs and both references is printed. The LSB and full-scale figures are those of the 20 uA sweep, and the 30 uA sweep prints its own DNL, full scale and compliance.

## Results (schematic)

From `signoff sim signoff/rx.toml summer_tap --corner C` on the schematic of this commit. Pre and post are identical cells, and post gives the same figures as pre.

| Figure | tt | slow | fast |
|---|---|---|---|
| held_cm_v | 1.080 | 1.150 | 0.997 |
| gain_main | 1.61 | 1.59 | 1.53 |
| gain_main_300mv | 1.27 | 1.30 | 1.14 |
| lin_err_main_pct | 21.1 | 17.9 | 25.4 |
| lin_err_main_150mv_pct | 4.6 | 4.2 | 5.4 |
| linear_range_main_mv | 160 | 170 | 150 |
| gain_main_c16 / c32 / c64 | 0.47 / 0.78 / 1.19 | 0.45 / 0.77 / 1.17 | 0.45 / 0.75 / 1.14 |
| gain_main_negative | -1.61 | -1.59 | -1.53 |
| gain_pre | 0.349 | 0.342 | 0.335 |
| gain_pre_300mv | 0.221 | 0.241 | 0.194 |
| lin_err_pre_pct | 36.7 | 29.4 | 42.0 |
| linear_range_pre_mv | 110 | 130 | 100 |
| gain_pre_c16 / c32 / c64 | 0.079 / 0.142 / 0.236 | 0.076 / 0.138 / 0.230 | 0.076 / 0.138 / 0.228 |
| lin_err_worst_pct | 36.7 | 29.4 | 42.0 |
| out_cm_mv | 1294 | 1177 | 1414 |
| out_cm_shift_mv | 7.6 | 1.0 | 7.5 |
| tail_main_mv | 300 | 331 | 277 |
| out_noise_mv | 0.78 | 0.82 | 0.75 |
| out_noise_all_taps_mv | 0.83 | 0.89 | 0.81 |
| settle_ps | 269 | 317 | 237 |
| settle_from_source_ps | 311 | 359 | 279 |
| supply_ma | 1.86 | 1.70 | 2.03 |

The bench took 106, 130 and 116 CPU s at tt, slow and fast with a load average of 12 to 23 on eight cores, most of it in the two slicers and the three DACs of the noise and sweep analyses.

The project rows in `signoff/rx.toml` hold gain_main (at least 1.5), settle_ps (400 ps), lin_err_worst_pct (5 %) and out_noise_mv (0.7 mV) at tt, slow and fast. Linearity and noise miss and stand in the pending list with these figures.

Before the changes below, a 10-sample mismatch run of `summer_tap` at tt gave an output offset of 5.1 mV rms with main at full scale (about 3.1 mV rms at the input). It was not repeated on the present design.

## Larger main tail

The ±200 mV step on main settled in 441 ps at fast against 400 ps (Design review, T4). The output can swing no further than the main tail times the load, 401 uA x 795 ohm = 319 mV, and the step asks for 320 mV, so it switched the pair almost fully. We ran the `summer_tap` transient with the tail node saved (a reduced copy of the deck on the same fixture, which printed the previous design's settle_ps and out_noise_mv to every digit of `summer_tap`). At fast the tail dipped from 340 to 326 mV as the pair passed through balance and came back with a time constant near 150 ps through the DAC's drain capacitance. The steered pair passed that recharge current to one output, which overshot by 1.5 % and came within 1 % only 440 ps after the input crossing.

We gave the main tap DAC 30 uA from the bias (XMP4 at 1.5 times XMP0 in the same fingers), so the main tail is 602 uA, and raised its degeneration from 129 to 151 ohm per side. The pair stays at 24 um / 0.15 um and runs at 12.5 uA/um, where the nfet_01v8_lvt table at tt gives gm/ID 14.8, so gm is 4.5 mS and gm Rs goes from 0.41 to 0.67. On the 720 ohm load of the next section the gain holds at 1.61. The output can now swing 602 uA x 720 ohm = 433 mV. In the same transient at fast the tail now dips by 6 mV (292 to 286 mV) and the output overshoots by 0.4 %. The main quad stays at 6 um (50 uA/um, gm/ID 7.5), and the main dummies grew to 6 um / 1 um to keep their density.

A first try widened the pair to 36 um to keep its density and its tail level, on a plain 686 ohm load with pre and post unchanged. It settled in 327, 439 and 275 ps at tt, slow and fast (reduced copy), because the wider pair raised the time constant of the held input from 60 to 73 ps at tt (AC of the fixture, 1 kohm into route and pin). The 24 um pair costs the tail 20 mV at fast instead (277 mV against 297 mV), where the 30 uA DAC still gives 96.7 % of the current it gives at 0.6 V (own DC sweep of the tap DAC at code 127).

Rows and figures that moved, before (commit c9f5fa2) and after (the design in the blocks, which also carries the next section's change), from `signoff sim signoff/rx.toml summer_tap --corner C`:

| Figure | Row | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|---|
| settle_ps | summer_settling | 267 | 269 | 395 | 317 | 441 | 237 |
| gain_main | summer_gain | 1.60 | 1.61 | 1.58 | 1.59 | 1.52 | 1.53 |
| lin_err_main_pct | | 37.0 | 21.1 | 30.3 | 17.9 | 42.0 | 25.4 |
| linear_range_main_mv | | 110 | 160 | 120 | 170 | 100 | 150 |
| tail_main_mv | | 341 | 300 | 376 | 331 | 313 | 277 |

The settling row is now met at every corner. The window of held levels over which it holds was not measured again.

## Pre and post at a quarter scale

Output noise was 0.89, 0.93 and 0.85 mV at tt, slow and fast against 0.7 mV, and the pre and post dummy pairs gave 43 % of its power at tt (Design review, T5). With main at full scale and pre and post at code 0, those dummies carry the whole 401 uA of their taps. The trained lane uses at most 12 of 127 codes for pre and post (lane notes, trained codes), so we cut their full scale to a quarter.

We did this in the summer. Each side of the pre and post pairs and dummies is split 1:3 by fingers, and the larger part drains to vdd, so only a quarter of the tap current reaches the outputs. The output part of a dummy has a quarter of the gm, and the spill part shares its source node and adds no differential noise. The tap DACs and the bias keep 20 uA for pre and post. A 5 uA reference would have cut the current itself, but `tapdac` with its reference at 5 uA gave a worst DNL of 0.93 LSB in 30 samples at tt (bench reference edited in the working tree, not kept), against 0.53 LSB at 20 uA and a row of 0.99 LSB, because the units then run close to weak inversion.

Pre and post now put 0.6 mA less into each summer's load. A plain load would have needed 1165 ohm for the same output level, which slows the output and asks for more main degeneration than the tail can afford. The load is therefore a divider, 812 ohm to vdd and 6.36 kohm to vss per side, or 720 ohm at 0.89 vdd. Both parts are res_high_po, so the ratio holds over the res corners.

Rows and figures that moved, from the same runs as the table above:

| Figure | Row | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|---|
| out_noise_mv | summer_noise | 0.892 | 0.778 | 0.933 | 0.817 | 0.851 | 0.747 |
| lin_err_worst_pct | summer_linearity | 37.0 | 36.7 | 30.3 | 29.4 | 42.0 | 42.0 |
| out_noise_all_taps_mv | | 0.96 | 0.83 | 0.96 | 0.89 | 0.94 | 0.81 |
| gain_pre | | 1.60 | 0.349 | 1.58 | 0.342 | 1.52 | 0.335 |
| out_cm_shift_mv | | 6.0 | 7.6 | 5.0 | 1.0 | 7.8 | 7.5 |
| supply_ma | | 1.28 | 1.86 | 1.23 | 1.70 | 1.33 | 2.03 |

Noise still misses at every corner. At tt the .noise totals by device (reduced copy, same 0.778 mV) split the power as follows:

| Source | mV² | Share |
|---|---|---|
| main pair | 0.219 | 36 % |
| load, both resistors of the divider | 0.148 | 24 % |
| main degeneration | 0.073 | 12 % |
| pre and post dummies | 0.071 | 12 % |
| main quad | 0.064 | 11 % |
| pre and post quads on their keep-alive current | 0.030 | 5 % |

The load and the main pair together are set by the output capacitance and the main gain, so the next step down would be a larger output capacitance traded against settling margin. With 20 fF more on each output, slow read 0.706 mV and 365 ps (reduced copy, ideal capacitors, not kept).

The worst tap for linearity is now pre or post, whose pair is the old one at a quarter of the output. Their degeneration went from 129 to 135 ohm to keep it no worse than before.

The summer draws 0.59 mA more at tt. Of that, 0.2 mA is the larger main tail and 0.41 mA the divider, while the pre and post current that now spills to vdd was drawn before as well. The main DAC's fold and gate diode scale with its reference and draw 510 uA instead of 340 uA. For a lane of four summers that comes to about 2.5 mA, or 3.6 pJ/bit at 1.8 V and 1.25 Gb/s. The lane's energy row was not rerun.

### Range of the pre and post codes

The logic holds pre and post between -127 and +127. At full scale a pre or post tap now weighs 0.349, 0.342 and 0.335 at tt, slow and fast, against 1.60, 1.58 and 1.52 before.

The trained lane's codes were set on the old scale, where a tap's weight per code is more than twice as large near code 0 as its average over the range, because the pair runs near weak inversion at a small tail. Read on the old and the present design with main at 127 (reduced copy, pre swept at each code), the trained weights need these codes now:

| Corner | Trained pre, post (old codes) | Their weights | Codes for the same weights now | Largest weight now |
|---|---|---|---|---|
| tt | -2, -8 | 0.056, 0.204 | about -11, -51 | 0.351 |
| slow | -3, -6 | 0.078, 0.150 | about -16, -35 | 0.345 |
| fast | -1, -12 | 0.029, 0.286 | about -6, -94 | 0.334 |

The logic can therefore still set every weight that the trained lane used, but post at fast needs 85 % of the new range, so a quarter leaves little room. A channel with more post-cursor than the project's own, or an offset in the tap, would run post into its rail at fast. A split of 1:2 (a third of the old full scale) would give a third more room for a third more dummy noise power, and was not tried. The lane and model benches were not rerun, so the codes that the logic now finds are not measured.

## With the faster followers

The runs above held the summer at the old follower's held common mode. The followers now run at 400 uA (th_quad notes), which raises the held level to 1.224, 1.304 and 1.134 V at tt, slow and fast. On the merge of both changes `summer_tap` gave (schematic, `signoff sim signoff/rx.toml summer_tap --corner C`):

| Figure | tt | slow | fast |
|---|---|---|---|
| settle_ps (at most 400) | 272 | 323 | 236 |
| gain_main (at least 1.5) | 1.617 | 1.505 | 1.546 |
| out_noise_mv (at most 0.7) | **0.773** | **0.796** | **0.745** |
| lin_err_worst_pct (pre and post) | **36.5** | **30.4** | **42.0** |
| lin_err_main_pct | 20.8 | 24.0 | 25.2 |
| tail_main_mv | 421 | 457 | 390 |
| out_cm_mv | 1289 | 1168 | 1410 |

Settling now meets 400 ps at every corner, and the higher held level lifts the main tail node 90 to 125 mV further above the DAC's compliance. The main gain at slow keeps only 0.005 above its limit, because the quads have less headroom under the higher input.

## Open points

- Linearity over ±300 mV cannot be met together with a main-tap gain of 1.5. Main now swings at most 602 uA x 720 ohm, about ±430 mV, against the ±450 mV that a gain of 1.5 at ±300 mV asks, and it stays within 5 % up to about ±160 mV. Pre and post keep the old pair at a quarter of the output and stay within 5 % only to about ±110 mV, so they set the worst figure. The model must take each tap's measured transfer, not a gain.
- Output noise is 0.75 to 0.82 mV against 0.7 mV. Most of what is left is the main pair, its degeneration and the load, which together scale with the main gain over the output capacitance. Referred to the input it is 0.48 mV at tt.
- Post at fast needs 85 % of the new pre and post range for the trained lane's weight (see above).
- At slow the pre and post dummy tails sit at 0.27 V with the code at 0, where the DAC gives about 6 % less current than at 0.6 V (own DC sweep). Only a quarter of that reaches the outputs, and the common mode moves 1.0 mV.
- Each held output drives three summer pairs, 27 fF a pin at tt (AC of the fixture). The th_quad benches carry a stand-in of the summers whose tails all mirror one reference, and they were not rerun with the new main tail.
- The supply current is 1.86 mA at tt against the 1.2 mA budget, because of the divider, the larger main tail, the keep-alive resistors and the dummy gate divider.

## Problems met

- With the held samples at a fixed 1.1 V and 4 um stand-ins for the slicer, settling read 399 ps at slow and 373 ps at fast. With the held level read from the real th_quad and the real slicers as load it read 388 ps at slow and 441 ps at fast before the larger main tail. A follower of 12 um instead of 20 um raised the held level by 104 mV, which brought fast to 389 ps but slow to 414 ps, so it was not kept.
- nfet_01v8 devices drawn as nf fingers of 0.42 um gave a current several hundred times too low (nf 8) or a fatal model error (nf 16), which points to a model bin chosen for the total width rather than the finger. The DAC units and switches are therefore instances with `m`, and `mult` carries the same count so that the kit's mismatch scales with the total area.
- The first cut had short dummies (8 um / 0.15 um) with their gates at vdd. With the output at 1.28 V they sat at the edge of triode, their drain conductance shunted the load, and the full-scale gain came out at 1.06 where about 1.8 was expected. The dummies are now 4 um / 1 um in strong inversion, and a divider puts their gates at 0.92 vdd, which is worth 4 % of the gain at slow.
- Each dummy pair has its own current-source tail, so its device noise reaches the output differentially. The long, strongly inverted dummies also keep that noise small.
- A tap at code 0 left its quad sources floating. After a full-swing step they drifted back over several nanoseconds and pulled the output by about 1.5 %, so the settling time read over 1 ns. Keep-alive resistors of 100 kohm now hold about 10 uA in every quad device.
- DAC units twice as wide (1.4 um) improved compliance, but their drain capacitance slowed the main tail after a full-scale swing and settling at fast rose from 220 ps to 430 ps. We went back to 0.7 um.
- Wider quad devices lower the noise but load the outputs, and 8 um gave 457 ps at slow. We settled on 6 um with a little less degeneration to keep the gain above 1.5 at fast.
- With the load in res_high_po_5p73 and the keep-alives in res_high_po_0p35 (105 um long), the poly capacitance on the outputs and quad sources left slow at 418 ps. A res_high_po_2p85 load and res_xhigh_po keep-alives brought it to 399 ps.
- The split pair's spill part first drained straight into vdd. Its drain sat 0.8 V above the output part's, its threshold dropped, and in moderate inversion the output part carried about a ninth of the current, not a quarter. Pre read a gain of 0.18, the output common mode moved 41 mV with the codes, and pre and post linearity read 42.0 % at tt (`summer_tap` at tt). The spill part now drains through its own cascode at the quad's 40 uA/um, which gives 0.35 and 7.6 mV. A cascode of 4.5 um (33 uA/um) left pre at 37.9 % at tt, and 3.75 um with 135 ohm of degeneration brought it to 36.7 % (`summer_tap` at tt).
- Pre and post dummies of 2 um / 2 um (output part) raised their tail at slow from 0.27 to 0.32 V, but doubled their noise power at tt (0.074 against 0.035 mV² for the pair), and the total read 0.817 mV at tt (reduced copy). We kept 1 um / 1 um.
- Raw ngspice runs of the same deck without signoff's start-up file (which sets `ngbehavior=hsa` among other options) gave gains 3 % higher. Every figure above is from `signoff sim` unless it says it comes from the reduced copy, which runs with signoff's start-up settings.

## Not run

- The summer was not simulated with clocked slicers (kickback), nor driven by the real th_quad followers in a transient. The 1 kohm source stands in for them.
- No summer settling case with pre or post stepping, and no mismatch run of the present summer.
- The lane and model benches were not rerun with the present summer, so the trained codes, the eye, the summer common-mode drift and the energy are not measured with it.
- The crossed corners were not rerun.
- Kickback from the slicer onto the summer output was not simulated.

## Tap DACs

The three tap DACs are one subcircuit. Seven binary-weighted banks of nfet_01v8 units (0.7 um / 4 um, three units per LSB) sit on a shared gate line, and every one of the four outputs has its own banks. Switches of 0.42 um / 0.15 um per LSB steer each bank to `io` or `ic`.

The reference from bias (20 uA for pre and post, 30 uA for main) enters a 19-unit diode at `ib`. A copy of it folds that current into a pfet_01v8 diode (11 um / 1 um), and 16 copies of that diode drive 16 times as much into a 300-unit diode on the gate line. At 20 uA that diode runs near the units' own density (1.05 uA a unit), so the gate voltage and the LSB are those of the old 19-unit reference. It is four units short of 16 x 19 to put back the 1.4 % that the fold and the PMOS mirror lose to their unequal drain voltages. The gate line carries about 30 pF of unit gates, and the 300-unit diode holds it with 2.7 mS.

The reference is stiff because the gate line is disturbed from the summer side. When a summer tail falls into triode and comes back (clock start, a code change, a large input swing), the units' channel charge moves onto the gate line. With the old 19-unit diode at 20 uA the gate line recovered with a time constant of about 150 ns, and the lane was still settling in its compared window.

We did not cascode the units. A cascode does not help at clock start, where the tails fall to 0 V and put both the cascode and the unit in triode. It would also take 0.1 to 0.15 V from a main tail that settles at 301 mV at fast with main at full scale (`tapdac_settle`), where the units at 30 uA already lose 3.4 to 3.5 % of their current at 300 mV. The stiffer reference leaves the tail headroom unchanged.

The reference costs 17 times the DAC's input (the fold and the gate diode), 340 uA for pre and post and 510 uA for main, 1.19 mA for the three DACs, or about 1.7 pJ/bit at 1.8 V and 1.25 Gb/s.

### Settling bench

`tapdac_settle` drives four real summers from three real tap DACs, each summer loaded by a real slicer held in reset. Main is at code 127, pre and post at 0, and every sign bit at 0. The main reference is 30 uA and the pre and post references 20 uA, each beside 100 Mohm. The held inputs start at 0.16 V, the level of the lane's operating point with every track switch open, which leaves the main tails at 0 V. At 10 ns they step through 500 ohm to the follower output common mode of the corner (1.177, 1.106 and 1.022 V at slow, tt and fast, from the lane bench). The tap current is read in summer 0's main tail and compared with the operating point of the settled state.

| Figure | Definition |
|---|---|
| tap_settle_ns | from the step to the last time the tap current is outside 1 % of its settled value (200 if still outside at the end of the run) |
| tap_residual_60ns_pct | tap current error 60 ns after the step |
| gate_step_mv | peak rise of the DAC gate line |
| gate_tau_ns | gate-line time constant between 30 and 60 ns after the step |
| cm_residual_60ns_mv | summer 0 output common mode 60 ns after the step, against its settled value |

The row allows 60 ns. The lane's settling window is about 130 bits (104 ns), and the rest of it is left for the clocks and the coupled input.

### Results (schematic)

`tapdac_settle` with main at 20 uA, with the old reference (19-unit diode) and with the 16-times reference:

| Figure | old, tt | old, slow | old, fast | tt | slow | fast |
|---|---|---|---|---|---|---|
| tap_settle_ns | over 200 | over 200 | over 200 | 49.1 | 57.0 | 43.7 |
| tap_residual_60ns_pct | 59.2 | 58.1 | 59.0 | 0.40 | 0.81 | 0.17 |
| gate_step_mv | 97.9 | 110.1 | 88.9 | 83.7 | 93.4 | 76.0 |
| gate_tau_ns | 156 | 187 | 135 | 11.3 | 13.1 | 10.0 |
| cm_residual_60ns_mv | -93.0 | -105.1 | -78.1 | -0.64 | -1.52 | -0.28 |
| main tail, settled (mV) | 365 | 400 | 337 | 365 | 400 | 337 |

With the old reference the output common mode 60 ns after the step sat at 1.205 V at tt, the level that the lane showed after its clocks started.

With the present summer and main at 30 uA (`signoff sim signoff/rx.toml tapdac_settle --corner C`):

| Figure | tt | slow | fast |
|---|---|---|---|
| tap_settle_ns | 42.5 | 49.6 | 37.3 |
| tap_residual_60ns_pct | 0.18 | 0.42 | 0.07 |
| gate_step_mv | 80.8 | 90.0 | 73.7 |
| gate_tau_ns | 10.2 | 12.2 | 8.8 |
| cm_residual_60ns_mv | -0.37 | -1.02 | -0.14 |
| main tail, settled (mV) | 324 | 354 | 301 |

The 30 uA reference puts 480 uA into the gate diode, whose larger gm settles the line faster.

`tapdac`, 30 mismatch samples at each corner, references at 30 and 20 uA beside 100 Mohm, outputs at 0.8 V (`signoff sim -j 1 signoff/rx.toml tapdac --corner C`):

| Figure | tt | slow | fast |
|---|---|---|---|
| dnl_worst_lsb | 0.53 | 0.45 | 0.60 |
| dnl_main_ref_lsb | 0.43 | 0.36 | 0.49 |
| nonmonotonic_steps | 0 | 0 | 0 |
| lsb_ua, nominal | 3.15 | 3.14 | 3.17 |
| lsb_ua | 3.00 to 3.25 | 3.01 to 3.22 | 3.00 to 3.27 |
| full_scale_min_ua | 381 to 412 | 382 to 408 | 381 to 415 |
| full_scale_main_ref_min_ua | 571 to 609 | 569 to 601 | 573 to 615 |
| compliance_loss_300mv_pct | 3.3 to 3.4 | 4.2 to 4.5 | 3.1 |
| compliance_main_ref_loss_300mv_pct | 4.2 to 4.4 | 7.0 to 7.6 | 3.4 to 3.5 |

The worst DNL is that of the 20 uA sweep at every corner, as the units mismatch less at the higher density. With both sweeps the bench took 132, 142 and 431 CPU s at tt, slow and fast on one core (load average 9 to 23), against 107 CPU s at tt for the single sweep of the 5 uA run.

The full-scale spread grew from 0.6 % to 2 % (sigma) with the mismatch of the PMOS mirror. DNL is not affected by the reference, since every bank shares the gate line. The worst DNL moved from 0.35 to 0.53 LSB at tt because the new devices shift the mismatch draws of the units. The old circuit with five unconnected dummy devices in front of its units gave 0.43 LSB, so the spread is that of the draws.

`bias_dc`, 20 uA beside 100 Mohm, every output into 0.8 V (`signoff sim signoff/rx.toml bias_dc --corner C`):

| Figure | tt | slow | fast |
|---|---|---|---|
| ib_*_ua (every output but main) | 20.56 | 20.39 | 20.82 |
| ib_main_ua | 30.84 | 30.61 | 31.21 |
| ib_error_worst_pct | 2.7 | 2.0 | 4.0 |
| bias_own_ua | 40.3 | 40.2 | 40.5 |
| bias_supply_ua (with the outputs) | 154.0 | 152.8 | 155.8 |
| ib_compliance_min_ua to max_ua, 0.5 to 1.2 V | 20.16 to 20.82 | 19.95 to 20.64 | 20.42 to 21.10 |

`bias_own_ua` is the block's supply current with the reference, less the six outputs that the receiving blocks count. Its rows hold it to the 0.1 mA budget and every output to 5 % of its share of the reference, which is 1.5 for main and 1 for the others. The outputs run 2 to 4 % high because the fold device sees a larger drain voltage than the reference diode.

### Problems met

- The 19-unit reference at 20 uA gave the gate line a 150 to 190 ns time constant against its 30 pF, and a tail step ran the main tap 30 to 60 % high for tens of nanoseconds. Fixed with the 16-times reference at the same density.
- A twelve-times reference gave a 14 ns time constant at tt, but from a tail at 0 V the tap was still 1.2 % off 60 ns after the step. Sixteen times leaves 0.81 % at slow.
- With the full 16 x 19 units on the gate line the nominal LSB came out 1.4 % low (3.11 uA at tt), and the main-tap gain at fast in `summer_tap` fell from 1.521 to 1.514. Four units fewer bring the LSB to 3.15 uA and that gain to 1.522.
- The settling measure first read nothing when the tap never came within 1 %, which voided the run instead of failing the row. The deck now prints 200 ns in that case.

### Operating point

Every deck of the tap DACs and the bias (`tapdac`, `tapdac_settle`, `bias_dc`) compares every node of its operating point with the rails and stops with an error when one lies more than 0.3 V outside them. `tapdac_settle` checks the start state of its transient.

### Not run

- The lane was not run with the 16-times reference or the 30 uA main reference, so its common-mode drift over the compared window and its energy with the extra 1.19 mA are not measured here.
- No code-change or large-swing step in `tapdac_settle`. Both disturb less than the start from 0 V.
- The bias outputs were not measured into the real receiving blocks, only into 0.8 V.
