# Slicers

## Design

Both cells are StrongARM comparators that fire on the rising edge of their CMOS clock. The input pair is nfet_01v8_lvt (W 6 um, L 0.25 um) at the summer's 1.1 to 1.45 V output common mode, with an 8 um clocked tail. Half-width dummies of the input pair, each with its gate on one input and its channel on the other side's integration node, cancel the differential part of the kickback. The latch outputs (xp, xn) go through two inverters into an SR latch of NAND gates, so out_p and out_n hold the decision until the next rising edge.

The offset trim is capacitive. Binary-weighted MOS capacitors (nfet_01v8, L 0.15 um) sit on the integration node dp with two fixed units, and 32 fixed units sit on dn. A unit is on when its channel is driven to vss and off when it is driven to vdd. The step is a ratio of capacitances on the slicer's own integration nodes, which moves with the pair's current rather than with a fixed current.

The error slicer (eslicer) has the same core and trim, with larger trim units (1.6 um against 0.95 um) because its integration nodes carry more load, and 2.6 fixed units on dp (two units and one of 0.96 um) where the data slicer has two. Its threshold comes from 63 binary-weighted units of nfet_01v8_lvt (W 0.42 um, L 1 um) beside the input pair, each in series with a switch to the tail node. The units are biased at the input common mode (vcm_in), which a 50 kohm res_xhigh_po divider takes from in_p and in_n and a 1.9 pF MOS capacitor holds. For a positive threshold (ds low) the selected units add current at dn, and for a negative one at dp.

| Port | Direction | Meaning |
|---|---|---|
| in_p, in_n | in | summer output, 1.1 to 1.45 V common mode |
| clk | in | CMOS slicer clock, rising edge fires |
| out_p, out_n | out | CMOS decision, out_p high when in_p > in_n (plus threshold) |
| t5 .. t0 | in | offset trim, offset binary, static CMOS levels |
| d5 .. d0 | in | eslicer threshold magnitude, static |
| ds | in | eslicer threshold sign, low for positive |

## Codes

A higher trim code moves the switching threshold negative, which has the effect of adding a positive voltage at the input. During the trim search a bit is kept when out_p stays low at zero input, and dropped when out_p goes high. In the data slicer code c leaves 65 - c units on at dp against 32 at dn, so its nominal zero lies near code 34 (+5.1 mV at code 32 at tt). In the error slicer code c leaves 65.6 - c units on at dp, so its nominal zero lies near code 35 (+7.9 mV at code 32). The step is not uniform, because the trim is a ratio of capacitances (finer at low codes than at high ones). A ratio also reaches further below mid-code than above it, which is why both slicers carry extra fixed units on dp, sized so that both ends of the range reach 62 mV at ss, 1.71 V and -20 C, where the step is smallest (Trim range at the crossed corners).

The threshold DAC adds to the slicer's offset at its trim code, so at d = 0 `slicer_eslicer` (trim code 32) reads +7 to +9 mV. The threshold is compressive against the code, with steps of 3.5 to 5.5 mV at low codes and 2 to 3.5 mV near the top.

## Kickback

Kickback is measured by `slicer_kick` on the real summer, driven by three tap DACs at 20 uA (100 Mohm shunt) with main at full scale and pre and post at zero, and with held samples at the corner's follower common mode (1.177, 1.106 and 1.022 V at slow, tt and fast) through 1 kohm and 30 fF. One summer drives a data slicer alone, as in phases 1 to 3. A second summer, fed by the same DAC outputs, drives a data slicer and the error slicer, each from its own clock driver on the same phase, as in phase 0. The figure is the largest excursion of the summer output, common mode or differential, from its value 10 ps before the clock edge, taken from the edge until the later decision on that summer. The input is 10 mV at the summer's main pair after a decision of the opposite sign, in both polarities.

The disturbance is almost entirely common mode. When the clock rises, the tail node falls by about 1 V and the integration nodes by up to 1.8 V, and that charge goes through the input pair's Cgs and Cgd into the summer's 795 ohm loads. The neutralising dummies keep the differential part near 2.4 mV, but nothing cancels the common-mode part.

The 5 mV budget is not met. We tried three changes on the tt kick bench, one polarity, with the error slicer's earlier trim array (schematic):

| Change | Common mode, data slicer alone | Common mode, phase 0 | Data-slicer delay on this bench |
|---|---|---|---|
| none | 65.8 mV | 97.0 mV | 364 ps |
| neutralising dummies removed | 66.7 mV | 98.3 mV | 353 ps |
| 2.2 um x 2.2 um cap_mim_m3_1 from each input to clk | 106 mV | 168 mV | 351 ps |
| input pair halved (W 3 um) | 43.4 mV | 60.1 mV | 440 ps |

The dummies carry almost none of the common-mode charge. Capacitors to the clock overshoot, because the clock edge arrives before the tail node falls and the integration nodes fall over a further 100 to 300 ps. Halving the pair takes off only a third and costs 80 ps of delay. Sizing cannot reach a factor of 13, so the slicer needs isolation from the summer. The next step is a small resistively loaded preamplifier per slicer (about 150 uA a side, gain 3 to 5, output pole near 60 ps), whose Cgd of about 1 fF leaves well under 1 mV at the summer output. That moves the trim and the threshold behind the preamplifier's gain, so both DACs must then be rescaled, and it needs a bias, which the slicer has no port for yet.

## Threshold on the summer

We characterised the error slicer's threshold once on the real summer of phase 0, with the data slicer and the error slicer clocked together on its output, in decks of commit 5909297 (`benches/slicer_eslicer*.sp` there). Sign-off still runs the stand-in decks described under Error slicer, because the summer decks cost 700 to 1,550 CPU s a corner against about 110 s, and the record deck, which both the model and the lane bench run, 674 CPU s at tt against about 25 s. That is about 90 CPU minutes more for each CI run, which its budget cannot carry (`review_t6` in `signoff/pending`). The summer used in these runs is that of c9f5fa2, before its larger main tail, and the followers ran at 200 uA.

`slicer_eslicer` used to drive the error slicer alone from a 700 ohm source per side with 50 um of route, and stepped the differential at that source on a grid of 0.146 mV over +-300 mV. In the lane, sum0 carries the data slicer Xsl0 and the error slicer Xesl, which fire together on sck0 and esck, and `slicer_kick` moves its common mode by 97 mV at tt at the clock edge. The threshold units are biased from vcm_in, which the 1.9 pF capacitor holds through the dip, so the stand-in could not show how the dip moves the threshold.

The summer deck includes the summer fixture of `summer_tap` (real summer, three tap DACs fed by the bias block, held common mode read from the real th_quad at rest) and places a data slicer and the error slicer on the summer output, each with its own clock driver on the same phase, as sck0 and esck leave one chain of ckbuf. Both trims are at code 32, and the data slicer's decision drives a deserialiser input, as does the error slicer's. The fixture keeps its own data and error slicer on the output, parked in reset, so the output carries two more slicer inputs than sum0 in the lane. Their effect on the threshold was not measured. Note that the fixture ties their clocks to vss, so removing them needs a change to the fixture.

- Pre and main are at code 127, post at 0, and pre and main carry the same held level. Main alone reaches only 266 mV at fast (DC sweep, schematic), below the threshold at code 63.
- The held level moves on a grid of 0.6 V / 16384 (36.6 uV) from -300 mV. Pre and main together have a gain of 3.2 at zero input, so a grid step is at most 0.12 mV at the summer output.
- The threshold is the middle of the summer outputs, read 50 ps before the clock source starts its edge, at the two neighbouring grid points that decide low and high. It is therefore referred to the slicer input, where the stand-in's figure was the source voltage (the 100 kohm vcm_in divider against 1.4 kohm of source left the input 1.4 % below it).
- Each searched edge follows a decision at -300 mV at the summer output, 3.2 ns earlier, as before.
- A search starts from the held level at which the operating point gives the expected threshold (secant steps on `op`), then steps and bisects as the record deck does. The expected thresholds at codes 0 and 32 are listed per corner, and code 63 and the negative sign are predicted from the thresholds already found. With the right start a threshold takes two decisions, and a wrong start costs decisions, never the figure.

Its record deck used the same includes and search, at codes 0, 16, 32, 48 and 63. In `signoff sim signoff/rx.toml model --corner tt` (run `model_tt`, schematic) it printed 10.03, 93.06, 159.98, 218.92 and 268.26 mV, the same as `slicer_eslicer` at codes 0, 32 and 63. The stand-in gave 84.30 mV at code 16 and 198.27 mV at code 48. On that record the logic trained to thr 32 at 0 ppm and the bench printed hmargin_ui 0.269.

| Threshold (mV) | tt, stand-in | tt, summer | slow, stand-in | slow, summer | fast, stand-in | fast, summer |
|---|---|---|---|---|---|---|
| code 0, ds low | 9.74 | 10.03 | 9.01 | 7.85 | 10.62 | 12.85 |
| code 32, ds low | 144.95 | 159.98 | 117.26 | 115.92 | 173.80 | 211.99 |
| code 63, ds low (thr_top_pos_mv) | 242.06 | 268.26 | 199.00 | 198.20 | 286.01 | 347.68 |
| code 0, ds high | 9.74 | 10.03 | 8.86 | 7.85 | 10.62 | 12.74 |
| code 32, ds high | -123.56 | -137.81 | -98.22 | -98.87 | -149.78 | -184.12 |
| code 63, ds high (thr_top_neg_mv, magnitude) | 219.36 | 244.41 | 179.22 | 179.84 | 260.08 | 318.09 |
| thr_step_mv | 3.688 | 4.099 | 3.016 | 3.022 | 4.371 | 5.315 |

On the summer the distance of the threshold from code 0 grows by 10 to 11 % at tt and by about 22 % at fast (62 mV at code 63, ds low), and moves by less than 1.4 mV at slow. The order follows the common-mode kick of phase 0 in `slicer_kick` (72, 97 and 120 mV at slow, tt and fast). At code 0 the sign now matters by 0.11 mV at fast. Both rows still hold at every corner, and the negative sign at slow stays the closest (179.8 mV against 160 mV), since slow hardly moved.

All figures are schematic, from `signoff sim signoff/rx.toml slicer_eslicer --corner C`. The stand-in figures are runs `before_tt`, `before_slow` and `before_fast` at commit c9f5fa2. The summer figures are runs `p3_tt`, `p4_slow` and `p4_fast`, made by those decks with other starting values (stand-in figures and earlier runs), and in `p3_tt` with a secant tolerance of 1 uV. That tolerance made the secant divide by zero at slow, so signoff voided an earlier slow run (`p3_slow`), which had printed the same figures as `p4_slow`. The search ends on the same two grid points from any start, and every threshold that two runs reached came out the same, so the starting values change the decisions taken and never the figure.

| CPU s a corner (load) | tt | slow | fast |
|---|---|---|---|
| stand-in, 42 decisions, `before_C` | 106 (11 to 20) | 112 (11 to 20) | 113 (11 to 20) |
| summer, decisions, run | 762, 20, `p3_tt` (4 to 10) | 698, 18, `p4_slow` (3 to 10) | 1552, 48, `p4_fast` (3 to 10) |

That bench costs 7 to 14 times as much, and with this fixture it cannot come back to the stand-in's cost, because a decision costs 32 to 39 CPU s against 2.5 s on the stand-in. The fixture holds about 1,000 transistors (three tap DACs of four outputs each, the th_quad and front end at rest, and the parked slicer pair) against 170 in the stand-in, and every one of them is evaluated at each of the 800 time points of a decision, although only the summer, the two clocked slicers and their clock drivers move. With the starting values in those decks a corner should need close to the 12 decisions that the grid requires, about 450 CPU s, but that was not run. The record deck took 674 CPU s at tt (20 decisions, load 3 to 10), against 18 to 24 s on the stand-in, and it runs in both the model and the lane bench. The model bench's record_cpu_s in `model_tt` was 887 CPU s, against 164 to 176 CPU s before (model notes).

## Noise

The input noise is found from decision statistics in `slicer_noise`. A replica of the input pair and tail, with the tail switch on and the integration nodes held near 1.2 V by kit resistors, gives the input-referred density in a .noise run (mean of 1 to 20 GHz). ngspice adds no device noise in transient, so a PWL source in series with in_p carries that density to the gate behind a 50 ohm source. Its values are seeded Gaussian samples 10 ps apart with sigma sqrt(S / (2 x 10 ps)), joined by straight lines, from 96 ps before each clock edge to 904 ps after it, and zero in between. Every latch must have split by 1.2 V at the end of its window, or the run fails. The data slicer, at trim code 34 next to its nominal zero, then decides 50 times at each of four levels near its expected sigma about its expected threshold there (0.44, 0.44 and 0.34 mV at slow, tt and fast, from `slicer_dc`), and a straight line through the probits of the levels that are neither all zeros nor all ones gives sigma (its inverse slope) and the offset. With 200 decisions the figure is good to about 15 %.

The source stands in for the input pair's thermal noise only. The replica's load resistors add about a quarter to the density, and kT/C of the precharged nodes and the latch's own noise are not in it.

## Results

Schematic, from `signoff sim` on the benches named, on the working tree of 834903c with the trim change (the runs of Trim range at the crossed corners). Delay is from clk to out_p or out_n at half supply for an input 10 mV beyond the slicer's own threshold at code 32, the worse of the two edges. The trim ranges are the thresholds at codes 0 and 63 referred to zero input, which are the largest offsets the trim can null. Offsets are taken at code 32, which is no longer the zero of either slicer.

| slicer_dc figure | tt | slow | fast |
|---|---|---|---|
| offset_mv | 5.13 | 4.93 | 5.32 |
| trim_step_mv (mean over the range) | 2.39 | 2.28 | 2.55 |
| trim_range_low_mv, trim_range_high_mv | -77.6, +73.1 | -73.5, +69.9 | -82.9, +77.6 |
| delay_ps | 390 | 495 | 319 |
| e_offset_mv | 7.86 | 7.08 | 8.54 |
| e_trim_step_mv | 2.38 | 2.15 | 2.60 |
| e_trim_range_low_mv, e_trim_range_high_mv | -74.5, +75.5 | -67.5, +68.2 | -81.4, +82.4 |
| e_delay_ps | 555 | 721 | 441 |

| slicer_eslicer figure | tt | slow | fast |
|---|---|---|---|
| thr_top_pos_mv (code 63, ds low) | 244.1 | 200.6 | 288.5 |
| thr_top_neg_mv (code 63, ds high, magnitude) | 225.2 | 184.4 | 267.0 |
| threshold at code 32, ds low | 145.2 | 117.4 | 174.1 |
| thr_step_mv (mean) | 3.75 | 3.07 | 4.44 |

| slicer_kick figure | tt | slow | fast |
|---|---|---|---|
| kick_cm_mv, data slicer alone | 73.1 | 61.5 | 82.7 |
| kick_diff_mv, data slicer alone | 3.1 | 2.2 | 3.2 |
| kick_sum0_cm_mv, data and error slicer | 103.7 | 83.5 | 124.2 |
| kick_sum0_diff_mv, data and error slicer | 2.5 | 1.6 | 3.1 |

| slicer_noise figure | tt | slow | fast |
|---|---|---|---|
| input_stage_density_nv (nV/rtHz) | 5.75 | 7.56 | 5.19 |
| noise_mv | 0.32 | 0.36 | 0.38 |
| noise_offset_mv (at trim code 34) | -0.09 | -0.14 | 0.19 |

The `slicer` bench trims one data slicer and the error slicer (threshold code 0) by the sequencer's binary search at zero input, then finds the residual offset by bisection to 0.1 mV within +-12.8 mV. A residual beyond that window reads 12.75 mV, which already fails the 12 mV limit. It does this at 27 C, trims at -20 C and measures at 95 C, and trims at 95 C and measures at -20 C. The temperature is changed inside the deck with `option temp`. Each decision is one clock edge from the precharged operating point and is read once both slicers have decided. A decision still open 1.2 ns after the edge fails the run. A residual search that can no longer change the sample's worst residual stops early (see Bench run time).

| slicer bench, tt, 30 samples | Value |
|---|---|
| offset_trimmed_mv, worst sample | 4.35 (sample 29, error slicer, trimmed at -20 C, measured at 95 C) |
| offset_trimmed_mv, best sample | 1.05 |

## Bench run time

The five slicer benches took 89 CPU minutes over all corners in the last clean-clone CI run (`slicer` 37.1, `slicer_noise` 17.4, `slicer_dc` 16.4, `slicer_eslicer` 12.0, `slicer_kick` 5.9). We cut the simulated time that no decision reads and the number of decisions, and kept every figure, its grid and the trim-cold-measure-hot order.

- `slicer`, `slicer_dc` and `slicer_eslicer` no longer call `reset`. Sources are set with `alter` (a PWL as a vector) and the temperature with `option temp`, so a decision no longer re-reads the netlist, which cost 0.25 s each. The operating point does not depend on the run before it: at 27 C after a run at 95 C it gave the same SR-latch state as after a fresh load, and four residuals of `slicer` sample 1 fell in the same 0.1 mV steps with and without `reset` at 5 ps.
- A transient stops once every slicer has decided. A B source in the testbench (`done`) rises above 1.2 V when xp and xn have split by more than 1.2 V and the SR latch output agrees with them by more than 1.2 V, and `stop when v(done) > 1.2` ends the run there. An open decision runs on to the old read time and fails the run as before.
- In `slicer_dc` and `slicer_eslicer` the first edge is at 0.1 ns instead of 0.5 ns, and the input step and the searched edge moved with it. The searched edge still follows a decision at -50 mV or -300 mV, 3.2 ns earlier.
- The searches stay on the grid of the old full-range bisection (0.098 mV in `slicer_dc`, 0.146 mV in `slicer_eslicer`, 0.1 mV in `slicer`) but start in a window of 32 to 1024 grid steps around the expected threshold, taken from the thresholds already found or, for a deck's first search, from the slicer's known offset. A result in an end step of its window repeats the search over the full range, so a poor guess costs time and never a figure. This takes `slicer_dc` from 60 searched decisions to 31, `slicer_eslicer` from 72 to 42 and `slicer` from 42 to 38 a sample.
- `slicer_noise` applies its noise only from 96 ps before each clock edge to 904 ps after it, where the decisions read it. The trrandom source cannot be switched off between windows, and its breakpoint every 10 ps held the step near 2 ps for all 645 ns. A PWL of seeded Gaussian values replaces it (see Noise).
- `slicer` and the 645 ns transient of `slicer_noise` run with a 10 ps maximum step instead of 5 ps, and the `slicer_dc` searches with 7.5 ps. At 7.5 ps every `slicer_dc` figure came out the same as at 5 ps at tt, slow and fast, while 10 ps moved `trim_range_high_mv` and `trim_range_low_mv` by one grid step. `slicer_eslicer` keeps 5 ps, because 7.5 ps moved `thr_1_32_mv` at slow by one grid step. The `slicer_dc` delays and `slicer_kick` keep 2 ps.

`slicer_kick` was tried as one run of three edges (-10, +10, -10 mV at main) instead of two runs of two. The figures were the same to 4 uV, but the run cost as much as the two it replaced, because the time it dropped was the quiet, cheap part. The deck is unchanged.

The 10 ps step was checked on `slicer` sample 1 with a 16-step bisection (0.4 uV) at code 40 for both slicers. The threshold moved by at most 40 uV against 5 ps, and 2.5 ps already moved one by 20 uV, so 40 uV is within the scatter of the time grid and below the 0.1 mV grid of the figure. In the 30-sample run, 15 of the 180 residuals moved by one 0.1 mV step (8 down, 7 up), all 180 trim codes stayed the same, and 3 of the 30 sample figures moved by 0.1 mV. In `slicer_noise` the 200 decisions came out the same at 5 ps and 10 ps (4, 10, 34 and 44 ones).

| tt, 10 ps check on slicer sample 1 (threshold, uV) | data 27 C | error 27 C | data 95 C | error 95 C | data -20 C | error -20 C |
|---|---|---|---|---|---|---|
| 2.5 ps | 1770.1 | 610.0 | 1210.0 | 1690.0 | 2150.2 | -149.8 |
| 5 ps | 1770.1 | 610.0 | 1210.0 | 1690.0 | 2129.9 | -149.8 |
| 10 ps | 1770.1 | 590.0 | 1170.1 | 1690.0 | 2150.2 | -149.8 |

CPU time depends on what else the machine runs (the load went from about 1 to about 10 during this work), so each bench was also run beside its old deck, one thread each, at the same time. The old deck is the `run.sp` that `signoff sim` wrote for the run before. All figures are schematic, from `signoff sim signoff/rx.toml BENCH --corner tt` in the runs named, at tt.

| Bench | CPU before (s, before_BENCH_tt) | CPU after (s, run) | Old and new deck side by side (s) | Ratio |
|---|---|---|---|---|
| slicer, 30 samples | 1833 | 659 (after1_slicer_tt) | 70.7 and 27.2 (sample 1), 64.1 and 21.7 (sample 2) | 0.36 |
| slicer_noise | 254 | 149 (final_slicer_noise_tt) | 295 and 149 | 0.50 |
| slicer_dc | 213 | 142 (final2_slicer_dc_tt) | 331 and 142 | 0.43 |
| slicer_eslicer | 188 | 105 (final_slicer_eslicer_tt) | 197 and 105 | 0.53 |
| slicer_kick | 60 | unchanged | | 1 |

Scaled by these ratios, the CI run's 89 minutes become about 42 (slicer 13.4, slicer_noise 8.7, slicer_dc 7.1, slicer_eslicer 6.4, slicer_kick 5.9), which is still above the 30-minute budget. What remains is mostly the active part of each decision, the edges and the regeneration, at the present steps. The time that was cut was largely quiet, and a quiet time point costs less than an active one, so the CPU fell by less than the number of time points. A tighter truncation tolerance with a 50 ps ceiling (`trtol=1`) halved `slicer_dc` but moved its trim ranges by two to three grid steps, so it is not used.

| Figure at tt | Before | After |
|---|---|---|
| slicer offset_trimmed_mv, 30 samples | 1.05 to 4.15 (sigma 0.852) | 1.05 to 4.15 (sigma 0.851) |
| slicer_dc offset_mv, e_offset_mv | 0.0488, 9.6191 | 0.0488, 9.6191 |
| slicer_dc trim_step_mv, e_trim_step_mv | 2.4306, 2.3035 | 2.4306, 2.3035 |
| slicer_dc trim_step_mid_mv, e_trim_step_mid_mv | 2.3926, 2.2949 | 2.4414, 2.2949 |
| slicer_dc trim_range_low_mv, trim_range_high_mv | -84.131, 68.994 | -84.131, 68.994 |
| slicer_dc e_trim_range_low_mv, e_trim_range_high_mv | -69.678, 75.439 | -69.678, 75.439 |
| slicer_dc delay_ps, e_delay_ps | 388.9, 536.9 | 388.9, 536.9 |
| slicer_eslicer thr_0_0, thr_0_32, thr_0_63 (mV) | 9.7412, 144.95, 242.06 | 9.7412, 144.95, 242.06 |
| slicer_eslicer thr_1_0, thr_1_32, thr_1_63 (mV) | 9.7412, -123.56, -219.21 | 9.7412, -123.56, -219.36 |
| slicer_eslicer thr_step_mv | 3.6877 | 3.6877 |
| slicer_noise input_stage_density_nv | 5.7483 | 5.7483 |
| slicer_noise noise_mv, noise_offset_mv | 0.366, 0.117 | 0.318, 0.048 |

At slow and fast every changed bench was run once with the new deck (runs final_BENCH_slow and final_BENCH_fast, and p75_slicer_dc_slow and p75_slicer_dc_fast for the 7.5 ps `slicer_dc`, whose figures equal those of the 5 ps runs). The old decks were not run there, so the comparison is with the Results table as it stood, from earlier runs of the old decks.

| Figure | slow, old table | slow, new deck | fast, old table | fast, new deck |
|---|---|---|---|---|
| slicer_dc offset_mv, trim_step_mv | 0.05, 2.31 | 0.0488, 2.3112 | 0.05, 2.59 | 0.0488, 2.5887 |
| slicer_dc trim_range_low_mv, trim_range_high_mv | -79.7, +65.9 | -79.736, 65.869 | -89.8, +73.3 | -89.795, 73.291 |
| slicer_dc e_offset_mv, e_trim_step_mv | 8.74, 2.09 | 8.7402, 2.0926 | 10.40, 2.51 | 10.400, 2.5127 |
| slicer_dc e_trim_range_low_mv, e_trim_range_high_mv | -63.2, +68.6 | -63.232, 68.603 | -76.2, +82.1 | -76.221, 82.080 |
| slicer_dc delay_ps, e_delay_ps | 494, 699 | 493.7, 699.5 | 318, 426 | 318.3, 426.2 |
| slicer_eslicer thr_top_pos_mv, thr_top_neg_mv | 199.0, 179.2 | 199.00, 179.22 | 286.0, 260.1 | 286.01, 260.08 |
| slicer_eslicer threshold at code 32 (ds low), thr_step_mv | 117.3, 3.02 | 117.26, 3.0157 | 173.8, 4.37 | 173.80, 4.3713 |
| slicer_noise input_stage_density_nv | 7.56 | 7.557 | 5.19 | 5.187 |
| slicer_noise noise_mv, noise_offset_mv | 0.34, 0.01 | 0.349, 0.028 | 0.43, 0.15 | 0.347, 0.116 |
| CPU of the new deck (s) | | dc 119, eslicer 107, noise 124 | | dc 127, eslicer 90, noise 138 |

At slow only three of the four noise levels fell between all zeros and all ones, as the figure allows. No search needed its fallback at any corner.

Two thresholds moved by one grid step at tt. `trim_step_mid_mv` (half of code 31 less code 33) moved by half a step and `thr_1_63_mv` by one step. In `slicer_eslicer` the old edge times and a search over the full +-300 mV gave the same -219.36 mV in the new deck, so the step comes from the new deck's numerics (the extra B source and the runs without `reset`), not from the windows or the earlier edge. The noise figures come from a new draw of noise, and 0.318 mV lies within the 15 % that 200 decisions resolve.

### Second pass

In the CI run of 1d712a9 (wall minutes on a loaded machine) the 30-sample `slicer` run took 20.9 minutes. Each decision is already one clock edge from the precharged operating point and stops once both slicers have decided, and 86 % of a sample's CPU is the transient of its 38 decisions (`rusage` on sample 1: 24.2 s of analysis, 21.0 s of it transient, 3285 time points, 1440 equations with the mismatch models). So the one cut is in the number of decisions.

A residual search now stops once neither slicer's result can change the sample's figure: when each bracket has a tested decision at both ends (so the result lies inside the window and no fallback search would follow) and both brackets lie closer to zero than the worst residual of the temperatures already searched. The figure is the worst residual of the sample, so it comes out exactly as before. The log then prints the bracket (`within 3.2 mV ... below the worst residual 4.15 mV`) in place of that temperature's residuals. The first temperature always runs to the end, and the trim searches are unchanged.

| slicer, tt, 30 samples | Before | After |
|---|---|---|
| decisions (all samples) | 1140 | 1055 |
| CPU s, `signoff sim` | 643 | 634 (under a heavier load) |
| CPU s, sample 1 old and new side by side | 19.2 (38 decisions) | 16.4 (33 decisions) |
| offset_trimmed_mv | 1.05 to 4.15 (sigma 0.851) | 1.05 to 4.15 (sigma 0.851), each of the 30 samples the same |

The 30 figures were compared sample by sample. The bench runs at tt only (the row has samples), so there is no slow or fast run. Runs (schematic): `signoff sim signoff/rx.toml slicer --corner tt --out /tmp/kb/RUN` as `before_slicer_tt` and `after_slicer_tt`, and the side-by-side pair in plain ngspice on their `tt_sample_1/run.sp`. The other slicer benches were not changed in this pass.

## Record decks

The `model` and `lane` benches take the slicer figures of the block record from three decks cut to what the record reads, so that no slicer deck runs more than twice a corner. `slicer_dc_record`, `slicer_eslicer_record` and `slicer_noise_record` include the fixture of their full deck (`slicer_dc_parts.sp`, `slicer_eslicer_parts.sp`, `slicer_noise_parts.sp`) and the control steps that set its drive, take a decision and check the operating point, so the circuit, loads, drive, common modes, clocking and time step are those of the full deck. The full decks use the same includes and still run in their own benches for the project rows. Each printed exactly the same figures at tt before and after the move into the includes (`signoff sim signoff/rx.toml BENCH --corner tt`, runs `before_BENCH` and `after_BENCH`).

- `slicer_dc_record` searches both slicers at trim code 32 and the data slicer at codes 0 and 63. The mean trim step comes from codes 0 and 63, as in `slicer_dc`. Codes 31 and 33, the error slicer's trim range and the delays are left out.
- `slicer_eslicer_record` searches the positive sign at threshold codes 0, 16, 32, 48 and 63.
- A search (`slicer_search_step.sp`) first decides at the lower end of the grid step where the threshold lay at that corner, then 1, 2, 4 ... grid steps away until the decision turns, and bisects the last move. It ends on the same two neighbouring grid points as the full search, so a wrong start costs decisions and never the figure. A threshold beyond the search range prints an error, and so do an incomplete decision, an operating point outside the rails and a failed `meas`, which we checked by breaking each in a copy of the deck (runs in `faults`). With the start right, a threshold takes two decisions.
- `slicer_noise_record` is `slicer_noise` with a 200 ps ceiling on the time step instead of 10 ps. The noise points still set the step inside each noise window, and at tt the ones at the four levels came out the same (4, 10, 34 and 44).

The record used to hold the threshold at codes 0, 32 and 63 only. We measured codes 8 to 56 at tt with the same search (run `exp/tt/es_between`), and the model's straight lines between 0, 32 and 63 lay up to 7 mV (1.7 steps of the threshold DAC) below them. Codes 16 and 48 bring every code measured between the table's codes within 0.73 of a step.

| Threshold less code 0, tt (mV) | 8 | 16 | 24 | 40 | 48 | 56 |
|---|---|---|---|---|---|---|
| measured | 39.55 | 74.56 | 107.67 | 163.33 | 188.53 | 212.40 |
| model, codes 0, 32, 63 | 33.80 | 67.60 | 101.40 | 160.27 | 185.33 | 210.39 |
| model, codes 0, 16, 32, 48, 63 | 37.28 | | 104.88 | 161.87 | | 211.88 |

With the five-code table in place of the three-code one in the tt record of run `base_model_tt`, the logic trained at 0 ppm to thr 31 instead of 32, post −9 instead of −8 and pi code 115 instead of 116 (run `train_tt`).

Every figure the record reads came out the same as from the full deck at tt. At slow and fast the full decks were not run again, so the comparison is with their figures in Results and Bench run time. Runs are schematic, in `/work/runs/slicerdecks`: the full decks in the tt record of `base_model_tt` (commit 645c071) and the record decks through the bench's `block_deck` in `new_tt`, `new_slow` and `new_fast`.

| Figure (resolution) | tt, full deck | tt, record deck | slow, full deck | slow, record deck | fast, full deck | fast, record deck |
|---|---|---|---|---|---|---|
| offset_mv (0.098 mV) | 0.0488 | 0.0488 | 0.0488 | 0.0488 | 0.0488 | 0.0488 |
| e_offset_mv (0.098 mV) | 9.6191 | 9.6191 | 8.7402 | 8.7402 | 10.400 | 10.400 |
| trim_step_mv (0.0016 mV) | 2.4306 | 2.4306 | 2.3112 | 2.3112 | 2.5887 | 2.5887 |
| thr_0_0_mv (0.146 mV) | 9.7412 | 9.7412 | | 9.0088 | | 10.620 |
| thr_0_32_mv (0.146 mV) | 144.946 | 144.946 | 117.26 | 117.261 | 173.80 | 173.804 |
| thr_0_63_mv (0.146 mV) | 242.065 | 242.065 | 199.00 | 198.999 | 286.01 | 286.011 |
| thr_step_mv from codes 0 and 63 | 3.6877 | 3.6877 | 3.0157 | 3.0157 | 4.3713 | 4.3713 |
| noise_mv (about 13 %) | 0.3176 | 0.3176 | 0.349 | 0.3494 | 0.347 | 0.3469 |
| noise_offset_mv | 0.048 | 0.048 | 0.028 | 0.028 | 0.116 | 0.116 |

The resolution of noise_mv is statistical. In 20,000 simulated fits of 50 decisions at each of the four levels at tt, 68 % fell within 0.87 to 1.11 of the true sigma. Halving the decisions would widen that to 0.86 to 1.20, with 2 to 4 % of fits more than 1.5 times too large. On the tt record, a slicer noise 30 % higher or lower moved the model's eye at the locked phase by 0.1 mV and hmargin by at most 0.0002 UI, so the model hardly reads it, but the decisions were not cut.

| CPU s (load) | slicer_dc or record deck | slicer_eslicer or record deck | slicer_noise or record deck | All three |
|---|---|---|---|---|
| full decks, tt (about 6), `base_model_tt` | 158 | 139 | 145 | 442 |
| full decks, tt (2 to 5), `exp/tt/dc_old_instr` and `exp/tt/noise_old_instr` | 157 | | 168 | |
| record decks, tt (3), `new_tt` and `new_tt2` | 16.4, 16.9 | 23.6, 18.3 | 74.7, 71.8 | 114.7, 107.0 |
| record decks, slow (3), `new_slow` | 14.7 | 36.3 | 76.6 | 127.6 |
| record decks, fast (3), `new_fast` | 16.2 | 30.5 | 82.9 | 129.6 |

The two threshold record decks run 6 and 10 transients where the full decks run 33 and 42. At slow and fast `slicer_eslicer_record` started from guessed thresholds at codes 16 and 48 and took 16 decisions. With the starts since set from those runs it took 10 (22.7 and 22.0 CPU s, `new2_slow` and `new2_fast`). The 50 CPU s aimed at is not reached, because of the noise deck. Its 200 decisions cost about 0.35 CPU s each, nearly all in the noise windows, where every 10 ps noise point is a breakpoint that ngspice follows with four or five time points.

## Trim range at the crossed corners

The architecture asks for at least ±60 mV of trim in 6 bits. At the crossing of slow transistors and cold (ss, 1.71 V, -20 C, passives high) the data slicer's trim reached +58.9 mV at code 0 and the error slicer's -58.3 mV at code 63 (`slicer_dc` at that crossing on commit 834903c, crossed-corner notes), because cold slow devices give the smallest step (2.07 mV for the data slicer against 2.43 mV at tt). The data slicer's range was lopsided (+69.0, -84.1 mV at tt), and the error slicer's had too little span there (120.8 mV from end to end).

We tried the fixed units on dp and the width of the error slicer's units, each variant once with `slicer_dc` at that crossing and at slow, on copies of the tree (schematic, own configuration from `benches/crossed_config.py`). Ends at ss, 1.71 V, -20 C:

| Variant | Data slicer fixed units on dp | Data +, - (mV) | Error unit W, fixed units on dp | Error +, - (mV) | Error delay at slow |
|---|---|---|---|---|---|
| before | 1 | **58.9**, 71.2 | 1.45 um, 3 | 62.5, **58.3** | 699 ps |
| 1 | 3 | 66.1, 60.1 | 1.45 um, 2 | **59.3**, 63.4 | 698 ps |
| 2 | 2 | 62.5, 65.7 | 1.6 um, 3 | 63.2, 60.0 | 722 ps |
| 3 | 4 | 69.6, **54.7** | 1.6 um, 4 | 66.5, **54.8** | 724 ps |
| 4 | 3 | 66.1, 60.1 | 1.75 um, 3 | 63.2, 61.5 | 743 ps |
| 5 | 3 | 66.1, 60.1 | 1.75 um, 4 | 66.4, **56.0** | 746 ps |
| 6 | 2 and one of 0.42 um | 64.1, 63.2 | 1.6 um, 2 and one of 0.96 um | 62.0, 62.3 | 721 ps |
| 7 | 2 | 62.5, 65.7 | 1.75 um, 2 and one of 1.4 um | 62.6, 62.6 | 743 ps |
| 8 | 2 | 62.5, 65.7 | 1.9 um, 3 | 62.6, 62.5 | not read |

A fixed unit moves both ends the same way, by about +3.5 mV at code 0 and -5.5 mV at code 63 for the data slicer. Wider error-slicer units widen the span by less than their width, because they also load dp: 1.6 um gave 2 % more span than 1.45 um, 1.75 um 3 %, and each cost about 20 ps of delay at slow. We kept the data slicer with two fixed units (variant 2, the simpler of the two within 0.7 mV) and the error slicer of variant 6: 1.6 um units and 2.6 fixed units, both ends 62 mV at the crossing for 21 ps of delay at slow. The figures after the change are under Results; at the four crossings the least end is 62.0 mV (crossed-corner notes).

The nominal zero of both slicers moved off code 32 (to near 34 and 35), so `slicer_noise` now runs the data slicer at code 34, where its threshold is 0.3 to 0.5 mV. At code 32 all 200 decisions came out low at tt, slow and fast ("fewer than two levels between all zeros and all ones"). At code 34 with the levels about zero the decisions at tt were 2, 3, 13 and 25 ones of 50 and the fit read 0.47 mV; with the levels about the expected threshold they are 8, 21, 36 and 48, and the fit reads 0.32 mV as before the change.

The project rows `slicer_trim_pos_cold`, `slicer_trim_neg_cold`, `eslicer_trim_pos_cold` and `eslicer_trim_neg_cold` now hold all four ends at the slow corner moved to -20 C, which is that crossing, and cost one more `slicer_dc` run (20 to 60 CPU s).

## Problems met

- **Trim by current steering.** The first trim used binary devices from dp and dn to the tail with their gates on the code bits. With a gate at vdd even a long 0.42 um unit carries about as much current as the input device, so the range came out at +-200 mV. Long units (L 3 um) put hundreds of fF on the tail node and the integration nodes did not precharge. The trim was moved to capacitors on the integration nodes.
- **Narrow-width bins.** Binary units made as W 0.42 um times 2^k with nf = 2^k land a hair under the 0.42 um bin edge (6.72 / 16 in floating point), and ngspice stops with "Pclm is not positive". The same stop appears for nfet_01v8_lvt at L 0.15 um with fingers near 1 to 1.7 um at fast, and for nfet_01v8 at W 6 um nf 2 or 3 at fast. Units are now instances with m = 2^k, and every device size was checked in an operating point at tt, slow and fast (the 1.6 um and 0.96 um error-slicer units in `slicer_dc` at the three corners and the four crossings).
- **Hysteresis from the SR latch.** With xp and xn driving the NAND inputs directly, the NAND input capacitance depended on the last decision and the threshold moved by +-21 mV with the previous bit. Two inverters now isolate the latch.
- **Driver bootstrapping.** With one small driver per trim bit, dp dragged the channel node of the 32-unit bit along, and the threshold stepped the wrong way between codes 31 and 32. The drivers now scale with their bit.
- **Incomplete precharge.** With 1 um precharge devices on dp and dn, the eslicer's integration nodes were still 0.1 to 0.3 V below vdd at the next edge. They are now 4 um.
- **Capacitive threshold.** A threshold bank of switched capacitors gave 92 to 157 mV at code 63 and slowed the error slicer to 920 ps at slow, because the bank loads the integration nodes at every code. Current units replaced it.
- **Common-mode droop.** Without the 1.9 pF capacitor on vcm_in, the switched units pulled vcm_in down through their Cgs as the tail fell, and code 63 gave a smaller threshold (85 mV) than code 32 (90 mV).
- **Error-slicer trim range.** With 1.3 um units the trim reached only +60.1 mV above mid-code at slow. Wider units (1.45 um) gave +61.7 mV, because the larger array also loads dp and the ratio compresses. Two extra fixed units on dp then moved the whole range up by about two steps.
- **Trim range cold and slow.** Both slicers missed 60 mV by 1.1 and 1.7 mV at ss, 1.71 V and -20 C, a crossing that no locked corner holds. Fixed by re-centring both ranges and widening the error slicer's units (Trim range at the crossed corners).
- **Kickback understated.** Behind 700 ohm per side and a 50 um route the differential kick read 1.9 mV, and the common-mode part was not measured at all. On the real summer the common mode moves 66 to 97 mV (see Kickback).
- **Noise source and clock edge.** A trrandom source whose step instants fell on the clock's breakpoint stopped the transient with "timestep too small". A 4 ps delay on the noise source avoided it, and the PWL noise points keep the same 4 ps offset from the clock's breakpoints.
- **Trim code lost before the residual search.** Once the `slicer` bench set its codes with `alter` instead of `alterparam`, the residual search ran at the code of the last trial decision rather than the trimmed one, and sample 1 read -0.85 mV instead of 1.75 mV. The deck now writes the trimmed codes before the residual search.

## Open points

- Kickback is 13 to 19 times over its budget (slicer_kick, schematic) and needs the preamplifier above.
- The error slicer decides in about 700 ps at slow for 10 mV, close to the 800 ps guide. Its deserialiser takes the decision on the falling clock edge, 1.6 ns after the rising edge.
- The error slicer keeps a trace of its previous decision. At tt and code 32 its threshold is 9.59 mV after a decision at -50 mV and 9.75 mV from the precharged operating point (16-step bisection on the slicer_dc testbench outside signoff, 0.4 uV, schematic), while the data slicer's is 0.050 mV both ways. `slicer_dc` and `slicer_eslicer` search after a decision, but the `slicer` mismatch run decides from the operating point, so its error-slicer residuals leave out this 0.16 mV.
- The trim step moves by about -5 % at slow and +7 % at fast against tt. Across temperature alone the `slicer` bench trims at one end of the range and measures at the other (DR11).
- The threshold decks that sign-off runs are still on the 700 ohm stand-in (see Threshold on the summer). A leaner fixture, the summer with its tails mirrored as in the th_quad benches and the fixture's own slicer pair brought out, would let them run on the summer at a cost sign-off can carry.

## Bench cost

Continuous integration must land on two cores, so each slicer bench is cut to what its rows and the block record read. We cut simulated time that no measurement reads and decisions that cannot change a figure, and kept every code, sample, corner, grid and tolerance, and the time step wherever a decision is taken. Only the ceiling between the noise windows of `slicer_noise` was raised, which moved no decision. Every decision still starts from the precharged operating point or follows the same previous decision as before, except the negative polarity of `slicer_kick`, and the clock keeps the lane's 3.2 ns period.

### What each stretch guards

| Bench | Stretch | What it guards | Change |
|---|---|---|---|
| `slicer_dc` | one transient a searched decision (about 4.3 ns at 7.5 ps) | the previous decision at -50 mV, which moves the error slicer's threshold by 0.16 mV, the precharge and the input step | kept, but 10 decisions instead of 31 |
| `slicer_dc` | delay runs at 2 ps | the delay figures | kept |
| `slicer_noise` | noise from 96 ps before each clock edge | nothing, because the tail is off and the integration nodes are held until about 100 ps after the edge | noise starts at the edge (4 ps after it, off the clock's breakpoint) |
| `slicer_noise` | noise until 904 ps after the edge | the decision, which is taken once the latch has split | noise ends at 904, 704 and 604 ps at slow, tt and fast |
| `slicer_noise` | 10 ps ceiling between the noise windows | the precharge, which the truncation error already follows | 200 ps ceiling, as in `slicer_noise_record` |
| `slicer_noise` | 6.7 ns after the last decision is read | nothing | the run ends at 639 ns |
| `slicer_noise` | `alterparam` and `reset` for the input levels | nothing but the new levels | the levels are written into the sources with `alter` |
| `slicer_kick` | 0.4 ns before the first edge | nothing, the run starts from an operating point | first edge at 0.1 ns |
| `slicer_kick` | 1.0 to 1.2 ns after the last decision of each run | nothing | the run stops once every slicer has decided |
| `slicer_kick` | a second run with its own operating point and `reset` | the opposite polarity | one run of three edges (-10, +10 and -10 mV at main) |
| `slicer` | residual bisections at every temperature pair | only the worst residual is read | pairs across the temperature range first, then a bound test |

In `slicer_dc` a search now starts at the expected threshold, from a table per corner of code 32 and of the other codes less code 32, and steps away by 1, 2, 4 ... grid steps until the decision turns (`slicer_search_step.sp`, as in `slicer_dc_record`). It ends on the same two neighbouring grid points that the bisection found, so a wrong start costs decisions and never a figure, and a threshold beyond +-200 mV stops the run. With the table right each code takes two decisions for both slicers. Each code's thresholds are logged.

In `slicer_noise` the same Gaussian values as before are drawn, on the same 10 ps points, and the points of each window are picked out of that draw, so every decision sees the noise it saw before up to the end of its window. ngspice has no gather, so the deck interpolates the draw at the kept indices, which returns each value unchanged (`tests/test_slicer_noise_window.py`). Every latch must still have split by 1.2 V at the end of its window, or the run fails. The latest split came 786, 544 and 407 ps after the edge at slow, tt and fast, which leaves 118 to 197 ps. The window at slow stays at 904 ps, because 804 ps left only 18 ps.

In `slicer_kick` the third edge follows the second edge's +10 mV decision, as the second run's edge followed its first. Nodes that settle slowly, probably the tap DACs' gate line (about 11 ns), carry the earlier kicks forward, and they show at the microvolt level (see the figures below). The 2 ps step was kept over the whole run, because ngspice cannot change the ceiling within a transient.

In `slicer` the pair trimmed at -20 C and measured at 95 C runs first, then 95 C and -20 C, then 27 C. Once a worst residual is known, both slicers decide at +(worst - 0.05 mV) and at -(worst - 0.05 mV), which are points of the 0.1 mV grid. If both slicers decide high at the first and low at the second, neither residual can exceed the worst and the pair ends after two decisions. Otherwise the pair is bisected as before. These two decisions are far from threshold and end early. The figure is the worst residual of the sample, so it comes out exactly as before. Reading each decision from the latch once it had split by 1.2 V, without waiting for the SR latch, saved nothing on sample 1 (14.4 against 14.3 CPU s), so the read is unchanged.

### CPU and counts

CPU seconds are user plus system of `/usr/bin/time -f "%U %S %e"` around `signoff sim signoff/rx.toml BENCH --corner C --out /work/runs/slcost/RUN`, one thread per ngspice run, with the load of the eight-core machine as `uptime` gave it. Before is commit c9f5fa2 (runs `ref_BENCH`), after is the working tree that this change commits (runs `f_`, `n2_` and `k1_`). The load moves the CPU of the same run by up to about 25 %, so the counts are the firmer figures.

| Bench | Corner | CPU before (s, load) | CPU after (s, load) | Counts before | Counts after |
|---|---|---|---|---|---|
| `slicer_dc` | tt | 120.3 (10 to 14) | 55.5 (6 to 7) | 31 searched decisions, 2 delay runs | 10 searched decisions, 2 delay runs |
| `slicer_dc` | slow | | 55.1 (6 to 7) | | 10 and 2 |
| `slicer_dc` | fast | | 50.9 (6 to 7) | | 10 and 2 |
| `slicer_noise` | tt | 160.9 (11 to 14) | 70.9 (9 to 11) | 645.5 ns, 100 noise steps a window | 639 ns, 70 noise steps a window |
| `slicer_noise` | slow | | 100.3 (6 to 7) | | 90 noise steps a window |
| `slicer_noise` | fast | | 73.9 (4 to 6) | | 60 noise steps a window |
| `slicer_kick` | tt | 103.7 (12 to 13) | 97.6 (9 to 11) | 10.8 ns in two runs, about 5,500 time points and 13,600 iterations | 7.07 ns in one run, 3,586 time points and 9,271 iterations |
| `slicer_kick` | slow | | 104.6 (8 to 12) | | |
| `slicer_kick` | fast | | 92.4 (8 to 11) | | |
| `slicer`, 30 samples | tt | 935.3 (13 to 22) | 690.3 (6 to 10) | 1,055 decisions | 959 decisions |

The kick counts come from plain ngspice on the `run.sp` of each run, where the first of the two old runs took 2,735 time points and 6,813 iterations. Run one after the other in plain ngspice at a load of about 10, sample 1 of `slicer` took 22.7 CPU s with the old deck (33 decisions) and 14.3 CPU s with the new one (29 decisions). `slicer_noise_record` took 55.2 CPU s before and 43.3 CPU s after at tt in plain ngspice, with the same figures (3, 4, 16 and 23 ones at the four levels, noise_mv 0.316059).

The budget is not met. `slicer` takes 23.0 CPU s a sample with its 30 samples side by side on eight cores, and 14.3 CPU s for sample 1 alone. `slicer_dc` is about 55 CPU s a corner, of which the two delay runs at 2 ps take about 18 s. At 3 ps they cost 11.5 s, but e_delay_ps moved from 536.884 to 536.889 ps, and at 4 ps delay_ps moved by 0.03 ps, so the step stays. `slicer_noise` is 70 to 100 CPU s a corner, almost all in the noise windows, where ngspice takes four to five time points for each 10 ps noise point because every point is a breakpoint. `slicer_kick` is 92 to 105 CPU s a corner. Its 7 ns at a 2 ps ceiling are set by the lane's 3.2 ns clock period and by two measured edges that each follow an opposite decision, on a circuit of 4,234 equations with three tap DACs.

### Figures

All figures are from the schematic. At tt the old decks ran in `ref_BENCH` and the new ones in `f_slicer_dc_tt`, `n2_slicer_noise`, `k1_slicer_kick` and `f_slicer`.

| Figure at tt | Before | After |
|---|---|---|
| `slicer_dc`, every printed figure | offset_mv 0.048828, trim_range_low_mv -84.131, trim_range_high_mv 68.994, e_trim_range_low_mv -69.678, e_trim_range_high_mv 75.439, delay_ps 388.92, e_delay_ps 536.88, ... | the same, each to its last printed digit |
| `slicer_noise` input_stage_density_nv, noise_mv, noise_offset_mv | 5.7483, 0.31759, 0.047988 (ones 4, 10, 34, 44) | the same |
| `slicer_kick` kick_cm_mv, kick_diff_mv | 65.368, 2.389 | the same |
| `slicer_kick` kick_sum0_cm_mv, kickback_mv | 96.192 | 96.188 |
| `slicer_kick` kick_sum0_diff_mv | 2.2522 | 2.2521 |
| `slicer` offset_trimmed_mv, 30 samples | 1.05 to 4.15 (sigma 0.851) | the same, each of the 30 samples |

In `slicer` all 90 trim codes came out the same, and so did the 35 residual pairs that both runs searched to the end.

The positive polarity of `slicer_kick` gave the same figures and delays as the old first run to the last printed digit. The negative polarity now follows two edges instead of one, and its phase 0 common mode moved from 96.1918 to 96.1863 mV, its error-slicer delay from 452.37 to 452.76 ps and the summer's common mode before the edge by 42 uV. That phase 0 figure is no longer the larger of the two, so kick_sum0_cm_mv and kickback_mv moved by 4 uV. An edge that follows more than one decision is nearer the lane, where the slicers run without pause, so we take the new figure as at least as true.

At slow and fast the old decks were not run again, so the new figures are compared with Results and Bench run time above. `slicer_dc` gave the same figures to the last digit printed there (for example trim_range_low_mv -79.736 and -89.795, e_delay_ps 699.49 and 426.23). `slicer_noise` gave noise_mv 0.349361 and 0.346882 and noise_offset_mv 0.028034 and 0.115841 against 0.349, 0.347, 0.028 and 0.116. `slicer_kick` gave kick_cm_mv 51.614 and 76.920, kick_diff_mv 1.5934 and 2.1982, kick_sum0_cm_mv 72.352 and 120.06 and kick_sum0_diff_mv 1.4952 and 2.412 against 51.6, 76.9, 1.6, 2.2, 72.3, 120.1, 1.5 and 2.4.
