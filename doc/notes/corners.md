# Crossed corners

The locked corners move process, supply, temperature and the passives together. Slow is ss at 1.71 V and 95 C with resistors and capacitors high, and fast is ff at 1.89 V and -20 C with them low. The specification's ranges (1.8 V +-5 %, -20 to 95 C) also allow crossings, where one of these runs against the others. We ran each block's shortest bench once at four of them, and both benches of the interpolator and its clock buffers:

| Crossing | Process | vdd | Temperature | Res and cap | What it crosses |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -20 C | high | slow transistors, cold |
| ff_hot_lowv | ff | 1.71 V | 95 C | low | fast transistors, hot, low supply |
| ss_rc_low | ss | 1.71 V | 95 C | low | passives against the transistors |
| ff_rc_high | ff | 1.89 V | -20 C | high | passives against the transistors |

These runs are not part of CI and no row of the project judges them. The locked corners are unchanged.

## How the runs were made

A private configuration (under `build/`, which is not committed) copies the project's `[library]`, `[spice]` and the benches below from the project configuration, includes no locked file and defines the four crossings. It also carries the project's and the specification's rows for those benches, without mismatch samples and without their `at` settings, so that `signoff sim` prints a verdict for each figure. Each crossing was run with `signoff sim CONFIG BENCH... --corner NAME`. A call ran its benches one at a time, and from 05:57 two calls ran side by side. A second copy with the locked slow and fast corners gave the comparison column from the same working tree.

- `tapdac` ran without mismatch, so its DNL only shows that the nominal DAC is linear and monotonic at the crossing.
- `wordmap` needs the slicer delays of its corner. At each crossing it took the `delay_ps` and `e_delay_ps` that `slicer_dc` printed at the same crossing (`--at slicer_delay=... --at eslicer_delay=...`).
- The noise, kickback, mismatch and lane benches were not run.

Every run is schematic. The runs up to 06:28:10 are on commit aaf92a7 with the uncommitted working tree of the time. The `git diff --stat` was taken at the start of each run. It listed the same 44 changed files every time. From the first bench run at 05:46:58 to the one at 06:18:32, no file under `blocks/` or `benches/` changed its counts, and only notes, `signoff/pending` and `signoff/rx.toml` moved. Before the last `wordmap` run, `blocks/eslicer.sp` and `benches/lane_bench.py` moved, and `wordmap` uses neither. The `div5_start` runs came earlier, while `benches/summer_tap.sp` and `benches/slicer_dc.sp` were still changing, which does not touch div5.

The `pi_phase` and `pi_step` runs came later, from 22:31:58, on commit 93afafd with no uncommitted change (`git diff --stat` printed nothing at the start of any of them). They used a private configuration of their own, made the same way, with the two benches, the five rows that read them (pi_dnl, pi_inl, pi_iq_spacing, pi_step_extra_edges, pi_step_missing_edges) and the four crossings beside the locked slow and fast (tt is defined too but was not run). Each bench at each corner was one call (`signoff sim CONFIG BENCH --corner NAME -j 1`), and three calls ran side by side. `pi_phase` took 6.6 to 12.5 CPU minutes and `pi_step` 3.7 to 6.9.

| Start (UTC) | Crossing | Benches | Tree at the start |
|---|---|---|---|
| 05:42:01 to 05:45:30 | all four, one call each | div5_start | 44 files, 2197 to 2263 lines added |
| 05:46:58 | ss_cold | slicer_dc, rx_term_dc, bias_dc, ctle_ac, th_quad_gap, th_quad_tran, summer_tap, tapdac, slicer_eslicer | 44 files, 2313 added, 780 removed |
| 05:57:44 | ss_rc_low | as above | 44 files, 2340 added, 789 removed |
| 05:59:09 | ss_cold | wordmap at 465 and 653 ps | as above |
| 06:00:27 | ff_hot_lowv | as at 05:46:58 | 44 files, 2344 added, 789 removed |
| 06:11:50 | ss_rc_low | wordmap at 494 and 700 ps | 44 files, 2369 added, 793 removed |
| 06:13:58 | ff_rc_high | as at 05:46:58 | 44 files, 2370 added, 794 removed |
| 06:16:40 | ff_hot_lowv | wordmap at 374 and 526 ps | 44 files, 2371 added, 795 removed |
| 06:18:32 | slow and fast (locked) | div5_start, rx_term_dc, bias_dc, ctle_ac, th_quad_tran, tapdac, th_quad_gap, summer_tap | 44 files, 2374 added, 795 removed |
| 06:28:10 | ff_rc_high | wordmap at 318 and 426 ps | 44 files, 2383 added, 793 removed |
| 22:31:58 | ss_cold, ff_hot_lowv, ss_rc_low, one call each | pi_phase | 93afafd, no changes |
| 22:38:34 | ff_rc_high | pi_phase | as above |
| 22:38:57 | slow (locked) | pi_phase | as above |
| 22:39:36 | fast (locked) | pi_phase | as above |
| 22:46:07 | ss_cold | pi_step | as above |
| 22:49:59 | ff_hot_lowv | pi_step | as above |
| 22:50:40 | ss_rc_low | pi_step | as above |
| 22:52:12 | ff_rc_high | pi_step | as above |
| 22:53:58 | slow (locked) | pi_step | as above |
| 22:54:30 | fast (locked) | pi_step | as above |

## Results

Schematic, one run each. A figure that misses its budget is marked in bold. The slow and fast columns are the locked corners from the same tree.

| Bench | Figure | Budget | ss_cold | ff_hot_lowv | ss_rc_low | ff_rc_high | slow | fast |
|---|---|---|---|---|---|---|---|---|
| rx_term_dc | diff_res_ohm | 80 to 120 | 112 | 88.6 | 88.2 | 112 | 117 | 84.9 |
| rx_term_dc | vcm_v |  | 0.489 | 0.489 | 0.489 | 0.54 | 0.489 | 0.54 |
| bias_dc | ib_error_worst_pct | at most 5 | 0.296 | 3.63 | 1.91 | 4.03 | 1.91 | 4.03 |
| bias_dc | bias_own_ua | at most 100 | 40.1 | 40.4 | 40.2 | 40.5 | 40.2 | 40.5 |
| ctle_ac | peaking_db | 6 to 10 | 9.76 | 7.71 | 7.87 | 9.95 | 8.96 | 8.84 |
| ctle_ac | peak_freq_mhz | 500 to 800 | 593 | 648 | 608 | 630 | 506 | 788 |
| ctle_ac | dc_gain_db | at least -6 | -1.55 | -3.28 | -2.96 | -1.94 | -2.22 | -2.58 |
| th_quad_gap | gap_ps | at least 20 | 201 | 126 | 195 | 114 | 196 | 114 |
| th_quad_gap | sample_error_mv |  | 4.03 | 3.72 | 4.02 | 4.18 | 4.28 | 2.85 |
| th_quad_tran | gain | 0.7 to 0.95 | 0.883 | 0.859 | 0.867 | 0.884 | 0.87 | 0.871 |
| th_quad_tran | settle_error_pct | at most 1 | 0.502 | **1.17** | **1.21** | 0.697 | 0.441 | 0.629 |
| th_quad_tran | held_error_pct | at most 1 | 0.778 | 0.708 | **1.85** | 0.0873 | **1.83** | 0.157 |
| th_quad_tran | droop_uv | at most 1000 | 180 | 282 | 418 | 142 | 644 | 714 |
| th_quad_tran | feedthrough_db | at most -30 | -38.8 | -37.3 | -38.7 | -35.9 | -31.0 | -37.3 |
| summer_tap | gain_main | at least 1.5 | 1.8 | **1.28** | **1.3** | 1.81 | 1.58 | 1.52 |
| summer_tap | settle_ps | at most 400 | 279 | 285 | 270 | 322 | 395 | **441** |
| summer_tap | lin_err_worst_pct | at most 5 | **39.7** | **31.8** | **34.1** | **36.7** | **30.3** | **42.0** |
| summer_tap | out_noise_mv | at most 0.7 | **0.871** | **0.899** | **0.919** | **0.856** | **0.933** | **0.851** |
| tapdac | dnl_worst_lsb | below 1 (no mismatch) | 3e-08 | 2e-09 | 1e-06 | 2e-08 | 1e-06 | 2e-08 |
| tapdac | nonmonotonic_steps | 0 (no mismatch) | 0 | 0 | 0 | 0 | 0 | 0 |
| slicer_dc | offset_mv |  | 0.0488 | 0.0488 | 0.0488 | 0.0488 | not run | not run |
| slicer_dc | trim_range_high_mv | at least 60 | **58.9** | 72.3 | 65.9 | 73.3 | not run | not run |
| slicer_dc | trim_range_neg_mv | at least 60 | 71.2 | 87.4 | 79.7 | 89.8 | not run | not run |
| slicer_dc | e_trim_range_high_mv | at least 60 | 62.6 | 79.0 | 68.9 | 81.8 | not run | not run |
| slicer_dc | e_trim_range_neg_mv | at least 60 | **58.3** | 71.7 | 63.4 | 75.9 | not run | not run |
| slicer_dc | delay_ps |  | 465 | 374 | 494 | 318 | not run | not run |
| slicer_dc | e_delay_ps |  | 653 | 526 | 700 | 426 | not run | not run |
| slicer_eslicer | thr_top_pos_mv | at least 160 | 200 | 264 | 200 | 284 | not run | not run |
| slicer_eslicer | thr_top_neg_mv | at least 160 | 182 | 240 | 181 | 258 | not run | not run |
| div5_start | div5_start_failures | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| div5_start | div5_ck_to_wclk_ps |  | 606 | 418 | 610 | 356 | 610 | 356 |
| wordmap | wordmap_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| wordmap | words_checked | at least 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| wordmap | wordmap_load_hold_droop_mv | at most 100 | 5.76 | 8.63 | 9.81 | 3.58 | 9.80 | 3.23 |
| wordmap | wordmap_load_setup_ps |  | 970 | 1186 | 992 | 1243 | 992 | 1243 |
| wordmap | wordmap_load_hold_ps |  | 1281 | 1135 | 1300 | 1073 | 1300 | 1075 |
| wordmap | wordmap_slicer_delay_ps |  | 467 | 376 | 495 | 320 | 496 | 320 |

The locked `wordmap` figures are from `signoff sim signoff/rx.toml wordmap` on the same kept cells (05:27 to 05:41). `slicer_dc` and `slicer_eslicer` were not rerun at the locked corners, for lack of time, and the slicer note gives their locked figures.

### Interpolator and clock buffers

`pi_phase` and `pi_step` run pi and ckbuf with their bench loads. The slow and fast columns are the locked corners from the same tree as the crossings, and they repeat the figures in the interpolator notes. The budgets without a row are the block's own from those notes.

| Bench | Figure | Budget | ss_cold | ff_hot_lowv | ss_rc_low | ff_rc_high | slow | fast |
|---|---|---|---|---|---|---|---|---|
| pi_phase | dnl_worst_lsb | at most 0.5 | 0.496 | 0.088 | 0.256 | 0.236 | 0.456 | 0.232 |
| pi_phase | inl_worst_lsb | at most 0.5 | **0.824** | 0.137 | 0.181 | **0.906** | **0.918** | **0.917** |
| pi_phase | iq_spacing_error_ps | at most 3 | **5.4** | 1.1 | 2.7 | 2.2 | **6.8** | 0.9 |
| pi_phase | phase_spacing_error_ps |  | 3.34 | 2.90 | 3.44 | 2.47 | 3.29 | 2.55 |
| pi_phase | phase_code0_ps |  | 1920 | 1304 | 1490 | 1600 | 1965 | 1194 |
| pi_phase | duty_error_pct |  | 0.356 | 1.26 | 0.488 | 0.999 | 0.635 | 0.829 |
| pi_phase | sck_offset_ps |  | 32.0 | 43.3 | 50.6 | 28.6 | 52.7 | 26.5 |
| pi_phase | out_swing_mv | at least 250 | 395 | 367 | 364 | 408 | 275 | 434 |
| pi_phase | out_cm_below_vdd_mv | 200 to 450 | 326 | 234 | 246 | 317 | 321 | 243 |
| pi_phase | pi_supply_ma | at most 2.0 | 1.61 | 1.70 | 1.60 | 1.76 | 1.58 | 1.77 |
| pi_phase | ckbuf_supply_ma | at most 1.5 | 0.358 | 0.538 | 0.434 | 0.547 | 0.414 | 0.588 |
| pi_step | extra_edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pi_step | missing_edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pi_step | max_edge_displacement_ps |  | 37.7 | 28.0 | 32.4 | 34.5 | 38.5 | 29.1 |
| pi_step | edges_checked |  | 203 | 204 | 204 | 204 | 203 | 203 |

Every run passed its operating-point check (2896 nodes), and the two readings of code 2 in `pi_phase` agreed within 0.3 ps on oi and oq, against the 2.5 ps that the deck allows.

## Where blocks miss

No block stops working at a crossing. Every bench ran to the end with a sound operating point, and the word path, the divider, the termination, the CTLE, the bias, the track gaps, the error-slicer threshold and the interpolator's edges stay within their budgets at all four. These figures miss:

- th_quad settles to 1.17 % (ff_hot_lowv) and 1.21 % (ss_rc_low) in 0.6 UI against 1 %, where both locked corners settle within 0.7 %. The held error reaches 1.85 % at ss_rc_low, as at the locked slow corner (1.83 %). Both crossings put low passives at 1.71 V and 95 C, which no locked corner combines.
- The summer's main-tap gain falls to 1.28 (ff_hot_lowv) and 1.30 (ss_rc_low) against at least 1.5. Both crossings have a low load resistor without the fast corner's 1.89 V, where the locked corners keep 1.58 (slow) and 1.52 (fast). The gain follows the load resistor, so the slicer noise referred to the pad (the design review's DR13) grows at these two crossings.
- The summer's linearity (31.8 to 39.7 % against 5 %) and output noise (0.86 to 0.92 mV against 0.7 mV) miss at every crossing, as they do at the locked corners. Its settling stays within 400 ps at the crossings (270 to 322 ps), while the locked fast corner took 441 ps in this tree.
- The data slicer's positive trim range is 58.9 mV and the error slicer's negative range 58.3 mV at ss_cold, against at least 60 mV. Cold slow transistors shrink the trim step (2.07 mV for the data slicer).
- The interpolator's INL misses at the two crossings with the passives high, 0.82 LSB at ss_cold and 0.91 LSB at ff_rc_high, as at both locked corners (0.92 LSB), and stays at 0.14 and 0.18 LSB at the two crossings with them low. It is the quadrant bow described in the interpolator notes, on oi and oq alike. At ss_cold and ff_rc_high the phase reads late near the start of each quadrant (worst at codes 3 to 5, by 0.82 and 0.91 LSB) and early by 0.65 to 0.85 LSB near codes 18 to 22. This is the shape of the slow corner, and the fast corner has the opposite bow. Two pairs of corners differ only in res and cap. ff at 1.89 V and -20 C bows one way with the passives high (ff_rc_high) and the other way with them low (fast), and ss at 1.71 V and 95 C falls from 0.92 LSB with them high (slow) to 0.18 LSB with them low (ss_rc_low). In these runs the passive corner therefore sets the bow more than the transistors do. The runs cannot tell the input filter from the load resistors and the mixing capacitor, which all move together.
- The I to Q spacing misses at ss_cold, 5.4 ps against 3 ps, as at slow (6.8 ps). As at slow, the worst readings are at the first code of a quadrant (code 32 at -5.4 ps, 64 at -4.5 ps and 96 at -4.4 ps), where oi reads late. The oi step into code 32 is 37.4 ps and the next one 19.9 ps, against 36.4 and 19.6 ps at slow, and the same step gives the DNL of 0.496 LSB at ss_cold, just inside its 0.5 LSB. Codes 30, 31 and 94 also exceed 3 ps at ss_cold (3.1 to 3.8 ps), with oq late against oi. A long step into the first code of a quadrant followed by a short one shows at ss_cold and slow (about 37 and 20 ps), less at ss_rc_low (31 and 21 ps, within budget) and not at the two ff crossings or fast. It follows the slow transistors in these runs, and its cause is still not traced.

All of these belong to blocks outside the word path and stand here as the failing cases. Nothing was changed in those blocks.
