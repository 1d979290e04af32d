# Crossed corners

The locked corners move process, supply, temperature and the passives together. Slow is ss at 1.71 V and 95 C with resistors and capacitors high, and fast is ff at 1.89 V and -20 C with them low. The specification's ranges (1.8 V +-5 %, -20 to 95 C) also allow crossings, where one of these runs against the others. We ran each block's shortest bench once at four of them, and both benches of the interpolator and its clock buffers:

| Crossing | Process | vdd | Temperature | Res and cap | What it crosses |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -20 C | high | slow transistors, cold |
| ff_hot_lowv | ff | 1.71 V | 95 C | low | fast transistors, hot, low supply |
| ss_rc_low | ss | 1.71 V | 95 C | low | passives against the transistors |
| ff_rc_high | ff | 1.89 V | -20 C | high | passives against the transistors |

These runs are not part of CI. The locked corners are unchanged. Two crossings are a locked corner moved by `at`: ss_cold is the slow corner at -20 C, and ff_hot_lowv the fast corner at 1.71 V and 95 C. The slicer trim rows at ss_cold are now project rows of that kind (below); no other row of the project judges a crossing.

## How the runs were made

`benches/crossed_config.py` writes `build/crossed/crossed.toml` (not committed). It copies the project's `[library]`, `[spice]` and the benches below from `signoff/rx.toml`, includes no locked file, defines the four crossings beside the locked corners, and carries the project's and the specification's rows for those benches without mismatch samples, `at` settings or corner lists, so that `signoff sim` prints a verdict for each figure. Rows that already hold a crossing are left out. Each bench at each corner was one call, `signoff sim build/crossed/crossed.toml BENCH --corner NAME -j 1`, eight side by side on 8 cores.

- `tapdac` ran without mismatch, so its DNL only shows that the nominal DAC is linear and monotonic at the crossing.
- `wordmap` needs the slicer delays of its corner. At each crossing it took the `delay_ps` and `e_delay_ps` that `slicer_dc` printed at the same crossing (`--at slicer_delay=... --at eslicer_delay=...`); at the locked corners it takes its own.
- The noise, kickback, mismatch, settling, skew and lane benches were not run at the crossings.

Every run is schematic. The runs of the first table are on commit 834903c with no change to any block or bench (`git status` listed only the new generator), on 2026-12-22 from 01:02 to 01:10 UTC, wordmap to 01:10:39. They took 56 CPU minutes over the seven corners (the decks' own CPU lines; 7.5 to 8.8 a crossing, pi_phase 3.0 of them at ss_cold). The tt column comes from the same calls.

## Results on 834903c

Schematic, one run each. A figure that misses its budget is marked in bold. The slow, fast and tt columns are the locked corners from the same tree. The budgets without a row are the block's own from its notes.

| Bench | Figure | Budget | ss_cold | ff_hot_lowv | ss_rc_low | ff_rc_high | slow | fast | tt |
|---|---|---|---|---|---|---|---|---|---|
| rx_term_dc | diff_res_ohm | 80 to 120 | 111.7 | 88.6 | 88.2 | 112.1 | 116.6 | 84.9 | 100.1 |
| rx_term_dc | vcm_v |  | 0.489 | 0.489 | 0.489 | 0.540 | 0.489 | 0.540 | 0.514 |
| bias_dc | ib_error_worst_pct | at most 5 | 0.37 | 3.63 | 1.97 | 4.03 | 1.97 | 4.03 | 2.74 |
| bias_dc | bias_own_ua | at most 100 | 40.1 | 40.4 | 40.2 | 40.5 | 40.2 | 40.5 | 40.3 |
| ctle_ac | peaking_db | 6 to 10 | 9.74 | 7.71 | 7.87 | 9.95 | 8.93 | 8.83 | 9.04 |
| ctle_ac | peak_freq_mhz | 500 to 800 | 591 | 648 | 606 | 630 | 503 | 788 | 630 |
| ctle_ac | dc_gain_db | at least -6 | -1.55 | -3.28 | -2.96 | -1.94 | -2.22 | -2.58 | -2.37 |
| th_quad_gap | gap_ps | at least 20 | 201 | 126 | 195 | 114 | 196 | 114 | 142 |
| th_quad_gap | sample_error_mv |  | 0.130 | 0.170 | 0.160 | 0.122 | 0.214 | 0.057 | 0.098 |
| th_quad_tran | gain | 0.7 to 0.95 | 0.834 | 0.833 | 0.826 | 0.860 | 0.796 | 0.850 | 0.850 |
| th_quad_tran | settle_error_pct | at most 1 | 0.28 | 0.84 | 0.92 | 0.43 | 0.01 | 0.39 | 0.70 |
| th_quad_tran | held_error_pct | at most 1 | 0.68 | 0.32 | **1.01** | 0.19 | **1.15** | 0.02 | 0.37 |
| th_quad_tran | droop_uv | at most 1000 | 113 | 104 | 148 | 101 | 130 | 88 | 93 |
| th_quad_tran | feedthrough_db | at most -30 | -37.5 | -40.1 | -34.7 | -49.4 | -44.4 | -45.1 | -41.4 |
| th_quad_tran | supply_ma |  | 3.22 | 3.90 | 3.67 | 3.75 | 3.48 | 3.87 | 3.68 |
| summer_tap | gain_main | at least 1.5 | 1.730 | **1.345** | **1.326** | 1.811 | 1.505 | 1.546 | 1.617 |
| summer_tap | settle_ps | at most 400 | 300 | 269 | 280 | 291 | 323 | 236 | 272 |
| summer_tap | lin_err_worst_pct | at most 5 | **39.1** | **32.0** | **33.6** | **36.6** | **30.4** | **42.0** | **36.5** |
| summer_tap | out_noise_mv | at most 0.7 | **0.751** | **0.786** | **0.789** | **0.745** | **0.796** | **0.745** | **0.772** |
| summer_tap | supply_ma |  | 1.74 | 1.92 | 1.87 | 1.87 | 1.72 | 2.04 | 1.88 |
| tapdac | dnl_worst_lsb | below 1 (no mismatch) | 2.74e-08 | 1.23e-08 | 1.28e-06 | 1.73e-08 | 1.28e-06 | 1.73e-08 | 3.07e-10 |
| tapdac | nonmonotonic_steps | 0 (no mismatch) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| slicer_dc | trim_range_high_mv | at least 60 | **58.9** | 72.3 | 65.9 | 73.3 | 65.9 | 73.3 | 69.0 |
| slicer_dc | trim_range_neg_mv | at least 60 | 71.2 | 87.4 | 79.7 | 89.8 | 79.7 | 89.8 | 84.1 |
| slicer_dc | e_trim_range_high_mv | at least 60 | 62.5 | 79.0 | 68.9 | 81.7 | 68.6 | 82.1 | 75.4 |
| slicer_dc | e_trim_range_neg_mv | at least 60 | **58.3** | 71.7 | 63.4 | 75.9 | 63.2 | 76.2 | 69.7 |
| slicer_dc | delay_ps |  | 465 | 374 | 494 | 318 | 494 | 318 | 389 |
| slicer_dc | e_delay_ps |  | 653 | 526 | 700 | 426 | 699 | 426 | 537 |
| slicer_eslicer | thr_top_pos_mv | at least 160 | 200.3 | 264.3 | 200.5 | 284.1 | 199.0 | 286.0 | 242.1 |
| slicer_eslicer | thr_top_neg_mv | at least 160 | 181.9 | 240.3 | 180.5 | 258.3 | 179.2 | 260.1 | 219.4 |
| div5_start | div5_start_failures | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| div5_start | div5_ck_to_wclk_ps |  | 606 | 418 | 610 | 356 | 610 | 356 | 455 |
| wordmap | wordmap_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| wordmap | words_checked | at least 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| wordmap | wordmap_load_hold_droop_mv | at most 100 | 5.76 | 8.63 | 9.81 | 3.57 | 9.80 | 3.23 | 3.77 |
| wordmap | wordmap_load_setup_ps |  | 969 | 1186 | 992 | 1243 | 992 | 1243 | 1140 |
| wordmap | wordmap_load_hold_ps |  | 1282 | 1135 | 1300 | 1074 | 1300 | 1075 | 1159 |
| pi_phase | dnl_worst_lsb | at most 0.5 | 0.496 | 0.088 | 0.256 | 0.240 | 0.456 | 0.224 | 0.172 |
| pi_phase | inl_worst_lsb | at most 0.5 | **0.824** | 0.137 | 0.182 | **0.919** | **0.904** | **0.917** | 0.479 |
| pi_phase | iq_spacing_error_ps | at most 3 | **5.4** | 1.1 | 2.7 | 2.6 | **6.8** | 1.0 | 2.5 |
| pi_phase | phase_spacing_error_ps |  | 3.34 | 2.90 | 3.44 | 2.47 | 3.29 | 2.55 | 2.87 |
| pi_phase | phase_code0_ps |  | 1920 | 1304 | 1490 | 1600 | 1965 | 1194 | 1545 |
| pi_phase | duty_error_pct |  | 0.36 | 1.26 | 0.49 | 1.00 | 0.64 | 0.83 | 0.69 |
| pi_phase | sck_offset_ps |  | 32.0 | 43.3 | 50.6 | 28.6 | 52.7 | 26.5 | 35.0 |
| pi_phase | out_swing_mv | at least 250 | 395 | 367 | 364 | 409 | 276 | 433 | 410 |
| pi_phase | out_cm_below_vdd_mv | 200 to 450 | 326 | 234 | 246 | 317 | 321 | 242 | 282 |
| pi_phase | pi_supply_ma | at most 2.0 | 1.61 | 1.70 | 1.60 | 1.76 | 1.58 | 1.77 | 1.67 |
| pi_phase | ckbuf_supply_ma | at most 1.5 | 0.36 | 0.54 | 0.43 | 0.55 | 0.41 | 0.59 | 0.48 |
| pi_step | extra_edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pi_step | missing_edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pi_step | max_edge_displacement_ps |  | 37.6 | 27.9 | 32.4 | 34.6 | 38.4 | 28.5 | 31.1 |
| pi_step | edges_checked |  | 176 | 176 | 176 | 176 | 176 | 175 | 175 |

Every run passed its operating-point check, and every bench ran to the end.

## Where blocks miss

No block stops working at a crossing. The word path, the divider, the termination, the CTLE, the bias, the track gaps, the track settling, the error-slicer threshold and the interpolator's edges stay within their budgets at all four. These figures miss:

- th_quad's first held sample after a full step is 1.01 % off at ss_rc_low against 1 %, as at the locked slow corner (1.15 %, pending as `th_held_error`). Its track settling now stays within 1 % at every crossing (0.84 % at ff_hot_lowv and 0.92 % at ss_rc_low, which read 1.17 and 1.21 % before the followers were given 400 uA).
- The summer's main-tap gain falls to 1.345 at ff_hot_lowv and 1.326 at ss_rc_low against at least 1.5 (1.28 and 1.30 before its main tail was enlarged). Both crossings have the low load resistor at 1.71 V and 95 C. The tail current comes from the 20 uA bench reference and does not follow the resistors, and with gm Rs of 0.67 the gain follows the absolute load resistance more than the ratio of load to degeneration. The slicer noise referred to the pad (DR13) grows at these two crossings by the same ratio.
- The summer's linearity (32.0 to 39.1 % against 5 %) and output noise (0.745 to 0.789 mV against 0.7 mV) miss at every crossing, as they do at the locked corners.
- The data slicer's trim reached +58.9 mV and the error slicer's -58.3 mV at ss_cold against at least 60 mV. Cold slow transistors give the smallest trim step. Mended below.
- The interpolator's INL misses at the two crossings with the passives high, 0.82 LSB at ss_cold and 0.92 LSB at ff_rc_high, as at both locked corners (0.90 and 0.92 LSB), and stays at 0.14 and 0.18 LSB at the two crossings with them low, the quadrant bow of the interpolator notes. The I to Q spacing misses at ss_cold, 5.4 ps against 3 ps, as at slow (6.8 ps), at the first code of a quadrant. These figures are those of the runs on 93afafd to within 0.02 LSB and 0.4 ps.

## The slicer trim, mended

Both slicers' trim ranges were re-centred with fixed units on dp, and the error slicer's units widened from 1.45 to 1.6 um (slicer notes, Trim range at the crossed corners, with the variants tried). `slicer_dc`, `slicer_eslicer` and `wordmap` then ran again at the four crossings and the three locked corners (same calls, working tree on 834903c with the change, 2026-12-22 from 01:17 to 01:29 UTC; wordmap at the crossings with the new slicer delays of each, and at the locked corners with its constants moved to the new error-slicer delays, each at its corner's own temperature):

| Bench | Figure | Budget | ss_cold | ff_hot_lowv | ss_rc_low | ff_rc_high | slow | fast | tt |
|---|---|---|---|---|---|---|---|---|---|
| slicer_dc | trim_range_high_mv | at least 60 | 62.5 | 76.7 | 69.9 | 77.6 | 69.9 | 77.6 | 73.1 |
| slicer_dc | trim_range_neg_mv | at least 60 | 65.7 | 80.5 | 73.5 | 82.9 | 73.5 | 82.9 | 77.6 |
| slicer_dc | e_trim_range_high_mv | at least 60 | 62.0 | 79.2 | 68.5 | 82.0 | 68.2 | 82.4 | 75.5 |
| slicer_dc | e_trim_range_neg_mv | at least 60 | 62.3 | 76.7 | 67.8 | 81.0 | 67.5 | 81.4 | 74.5 |
| slicer_dc | delay_ps |  | 467 | 376 | 495 | 319 | 495 | 319 | 390 |
| slicer_dc | e_delay_ps |  | 671 | 543 | 721 | 441 | 721 | 441 | 555 |
| slicer_eslicer | thr_top_pos_mv | at least 160 | 201.8 | 266.7 | 202.1 | 286.6 | 200.6 | 288.5 | 244.1 |
| slicer_eslicer | thr_top_neg_mv | at least 160 | 186.7 | 246.9 | 185.7 | 265.2 | 184.4 | 267.0 | 225.2 |
| wordmap | wordmap_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| wordmap | words_checked | at least 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| wordmap | wordmap_load_hold_droop_mv | at most 100 | 5.59 | 8.62 | 9.84 | 3.23 | 9.84 | 3.23 | 4.00 |
| wordmap | wordmap_load_setup_ps |  | 970 | 1186 | 992 | 1244 | 992 | 1243 | 1140 |
| wordmap | wordmap_load_hold_ps |  | 1269 | 1135 | 1300 | 1075 | 1300 | 1075 | 1159 |

The least end of either trim is 62.0 mV, at ss_cold. The error slicer decides 15 to 21 ps later than before; the word map still reads every bit right, with the load register's setup at least 970 ps. The rows `slicer_trim_pos_cold`, `slicer_trim_neg_cold`, `eslicer_trim_pos_cold` and `eslicer_trim_neg_cold` hold the four ends at ss_cold in CI.

## Earlier runs

The crossings were first run on commit aaf92a7 (block benches) and 93afafd (pi_phase and pi_step), before the track-and-hold followers, the summer's main tail and the interpolator weights changed; this file's history keeps those tables. Their misses were the same in kind, except th_quad's track settling at ff_hot_lowv and ss_rc_low (1.17 and 1.21 %), which the 400 uA followers mended.
