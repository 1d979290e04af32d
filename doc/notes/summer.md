# Summer and tap DAC notes

Each summer holds three Gilbert cells (pre, main, post) that share one pair of load resistors to vdd. A cell has an nfet_01v8_lvt input pair (24 um / 0.15 um) with 117 ohm of source degeneration per side, and its tail is the `it_*` current from a tap DAC. Above the pair sits a quad of nfet_01v8_lvt devices (6 um / 0.15 um) whose gates come from the sign bit and its complement, buffered by two inverters. The quad runs as a cascode with its gate at vdd. A sign bit at 0 adds the tap and a sign bit at 1 subtracts it.

The complement current `ic_*` of each tap flows through its own dummy pair into both outputs, so the load carries 1.2 mA at every code and the output common mode stays put. The load is 795 ohm per side (res_high_po_2p85), which puts the output near 1.28 V at tt.

The tap DAC steers seven binary-weighted NMOS current sources to `io` or `ic`. Each unit is nfet_01v8 at 0.7 um / 4 um, an LSB is three units and the reference diode at `ib` is 19 units, so 20 uA gives an LSB of 3.16 uA and a full scale of 401 uA. Every one of the four outputs has its own array on the shared gate line. The switches are 0.42 um / 0.15 um per LSB, so every bit drops the same few millivolts.

## Ports

| Block | Port | Notes |
|---|---|---|
| summer | pre_p ... post_n | held samples, 1.0 to 1.2 V common mode, about 27 fF per pin |
| summer | it_pre, it_main, it_post | pair tails, sunk by the tap DACs, 0.33 to 0.40 V at full scale |
| summer | ic_pre, ic_main, ic_post | dummy tails, sunk by the tap DACs, 0.29 V at slow with the code at 0 |
| summer | sp, sm, so | sign bits, CMOS levels, 0 adds the tap |
| summer | out_p, out_n | to the slicer, 1.12 to 1.44 V common mode over the corners |
| tapdac | b0 ... b6 | code magnitude, CMOS levels, b6 is the MSB |
| tapdac | ib | 20 uA from bias into the reference diode |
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

At tt `summer_noise` printed 0.892254 mV, equal in every digit to `summer_tap` in the model bench's record run of commit 645c071. At slow and fast it printed 0.933362 and 0.851149 mV, equal to `summer_tap` run beside it (schematic, run folders `thdecks/tt`, `thdecks/slow` and `thdecks/fast`). It took 6, 7 and 6 CPU s, against 124 s for `summer_tap` in the record run at tt and 133 and 106 s at slow and fast. The full `summer_tap` printed a byte-identical log at tt before and after its circuit moved into the include (`signoff sim signoff/rx.toml summer_tap --corner tt`, run folders `thdecks/old_summer` and `thdecks/new_summer`).

`tapdac` sweeps the code from 0 to 127 in one DC sweep with every output held at 0.8 V. DNL is taken from each output's own end-point LSB, and the worst over the four outputs is printed.

## Results (schematic)

Pre and post are identical cells and give the same figures as main. From `signoff sim signoff/rx.toml summer_tap --corner C`, schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| held_cm_v | 1.080 | 1.150 | 0.997 |
| gain_main | 1.59 | 1.57 | 1.52 |
| gain_main_300mv | 1.00 | 1.09 | 0.88 |
| lin_err_main_pct | 37.4 | 30.6 | 42.0 |
| lin_err_main_150mv_pct | 10.3 | 8.3 | 12.1 |
| linear_range_main_mv | 110 | 120 | 100 |
| gain_main_c16 / c32 / c64 | 0.37 / 0.66 / 1.08 | 0.36 / 0.64 / 1.06 | 0.37 / 0.64 / 1.04 |
| gain_main_negative | -1.59 | -1.57 | -1.52 |
| out_cm_mv | 1293 | 1140 | 1441 |
| out_cm_shift_mv | 6.0 | 4.1 | 7.8 |
| tail_main_mv | 342 | 377 | 313 |
| out_noise_mv | 0.89 | 0.93 | 0.85 |
| out_noise_all_taps_mv | 0.97 | 0.97 | 0.94 |
| settle_ps | 264 | 388 | 441 |
| settle_from_source_ps | 307 | 430 | 484 |
| supply_ma | 1.26 | 1.21 | 1.33 |

A tt rerun after the latest tap DAC change gave a gain of 1.60 and 267 ps, with the other figures within 1 %. The bench costs 110 to 135 CPU s a corner on a loaded machine (75 to 95 s alone), most of it in the two slicers and the three DACs of the noise and sweep analyses.

The project rows in `signoff/rx.toml` hold gain_main (at least 1.5), settle_ps (400 ps), lin_err_worst_pct (5 %) and out_noise_mv (0.7 mV) at tt, slow and fast. Settling at fast, linearity and noise miss and stand in the pending list with these figures.

A 10-sample mismatch run of `summer_tap` at tt gave an output offset of 5.1 mV rms with main at full scale (about 3.1 mV rms at the input).

| Figure | tt, 30 samples | slow, 30 samples | fast, 30 samples |
|---|---|---|---|
| dnl_worst_lsb | 0.34 | 0.31 | 0.38 |
| nonmonotonic_steps | 0 | 0 | 0 |
| lsb_ua | 3.27 to 3.37 | 3.25 to 3.33 | 3.29 to 3.40 |
| compliance_loss_300mv_pct | 3.4 | 4.6 | 3.1 |

The bench reference is 21.2 uA because of its 1 Mohm shunt, so the LSB reads about 5 % above 3.16 uA.

## Open points

- Linearity over ±300 mV cannot be met together with a main-tap gain of 1.5. The load must carry 1.2 mA at every code and the output common mode must stay near 1.28 V, so the load is near 800 ohm and the differential output can never exceed 400 uA x 800 ohm, about ±320 mV. A gain of 1.5 at ±300 mV asks for ±450 mV. The taps stay within 5 % up to about ±110 mV. The model must take each tap's measured transfer, not a gain.
- Output noise is 0.88 to 0.96 mV against 0.7 mV. With the load fixed by the common mode and the output pole fixed by settling, the output capacitance cannot exceed about 100 fF, and kT/C with the main pair's own noise already gives about 0.6 mV. Referred to the input it is 0.56 mV at tt.
- Settling depends on the held common mode, and the corners move it the wrong way at both ends. At fast the th_quad output sits at 1.00 V, the main tail at 0.31 V, near the tap DAC's compliance, and the step settles in 441 ps. The same fast deck with the held level forced to 1.1 V gives 385 ps. At slow the held level is 1.15 V and settling takes 388 ps, but a level of 1.25 V gives 414 ps, because the quads are then close to triode. The summer therefore meets 400 ps only for held levels between about 1.08 and 1.20 V, a window of about 120 mV, while the th_quad output moves 150 mV from slow to fast (most of it the ctle output, which follows the res corner). A ctle output common mode that does not follow the res corner, or more tail headroom in the tap DAC, would close this. The test steps main over ±200 mV, which is harsher than the lane, where main is held a UI before the summer's window and only pre moves at its start.
- At slow the dummy tails sit at 0.29 V with a tap at code 0, where the DAC has lost about 5 % of its current. The common mode still moves only 3.6 mV.
- Each held output drives three summer pairs, about 80 fF in all. The th_quad benches now carry the real summers, and the follower's lag into this load costs th_quad 1.8 % of held error at slow.
- The supply current is 1.31 mA against the 1.2 mA budget, because of the keep-alive resistors and the dummy gate divider.

## Problems met

- With the held samples at a fixed 1.1 V and 4 um stand-ins for the slicer, settling read 399 ps at slow and 373 ps at fast. With the held level read from the real th_quad and the real slicers as load it reads 388 ps at slow and 441 ps at fast (see the open points). A follower of 12 um instead of 20 um raised the held level by 104 mV, which brought fast to 389 ps but slow to 414 ps, so it was not kept.
- nfet_01v8 devices drawn as nf fingers of 0.42 um gave a current several hundred times too low (nf 8) or a fatal model error (nf 16), which points to a model bin chosen for the total width rather than the finger. The DAC units and switches are therefore instances with `m`, and `mult` carries the same count so that the kit's mismatch scales with the total area.
- The first cut had short dummies (8 um / 0.15 um) with their gates at vdd. With the output at 1.28 V they sat at the edge of triode, their drain conductance shunted the load, and the full-scale gain came out at 1.06 where about 1.8 was expected. The dummies are now 4 um / 1 um in strong inversion, and a divider puts their gates at 0.92 vdd, which is worth 4 % of the gain at slow.
- Each dummy pair has its own current-source tail, so its device noise reaches the output differentially. The long, strongly inverted dummies also keep that noise small.
- A tap at code 0 left its quad sources floating. After a full-swing step they drifted back over several nanoseconds and pulled the output by about 1.5 %, so the settling time read over 1 ns. Keep-alive resistors of 100 kohm now hold about 10 uA in every quad device.
- DAC units twice as wide (1.4 um) improved compliance, but their drain capacitance slowed the main tail after a full-scale swing and settling at fast rose from 220 ps to 430 ps. We went back to 0.7 um.
- Wider quad devices lower the noise but load the outputs, and 8 um gave 457 ps at slow. We settled on 6 um with a little less degeneration to keep the gain above 1.5 at fast.
- With the load in res_high_po_5p73 and the keep-alives in res_high_po_0p35 (105 um long), the poly capacitance on the outputs and quad sources left slow at 418 ps. A res_high_po_2p85 load and res_xhigh_po keep-alives brought it to 399 ps.
- Raw ngspice runs of the same deck without signoff's start-up file (which sets `ngbehavior=hsa` among other options) gave gains 3 % higher. Every figure above is from `signoff sim`.

## Not run

- The summer was not simulated with clocked slicers (kickback), nor driven by the real th_quad followers in a transient. The 1 kohm source stands in for them.
- No summer settling case with pre or post stepping, and no mismatch run of the summer beyond 10 samples at tt.
- Kickback from the slicer onto the summer output was not simulated.

## Tap DACs

The three tap DACs are one subcircuit. Seven binary-weighted banks of nfet_01v8 units (0.7 um / 4 um, three units per LSB) sit on a shared gate line, and every one of the four outputs has its own banks. Switches of 0.42 um / 0.15 um per LSB steer each bank to `io` or `ic`.

The 20 uA from bias enters a 19-unit diode at `ib`. A copy of it folds 20 uA into a pfet_01v8 diode (11 um / 1 um), and 16 copies of that diode drive 320 uA into a 300-unit diode on the gate line. That diode runs near the units' own density (1.05 uA a unit), so the gate voltage and the LSB are those of the old 19-unit reference. It is four units short of 16 x 19 to put back the 1.4 % that the fold and the PMOS mirror lose to their unequal drain voltages. The gate line carries about 30 pF of unit gates, and the 300-unit diode holds it with 2.7 mS.

The reference is stiff because the gate line is disturbed from the summer side. When a summer tail falls into triode and comes back (clock start, a code change, a large input swing), the units' channel charge moves onto the gate line. With the old 19-unit diode at 20 uA the gate line recovered with a time constant of about 150 ns, and the lane was still settling in its compared window.

We did not cascode the units. A cascode does not help at clock start, where the tails fall to 0 V and put both the cascode and the unit in triode. It would also take 0.1 to 0.15 V from a tail that sits at 338 mV at fast with main at full scale, where the units already lose 3.1 to 4.4 % of their current at 300 mV. The stiffer reference leaves the tail headroom unchanged.

The change costs 340 uA per DAC (the 20 uA fold and the 320 uA gate diode), 1.02 mA for the three DACs, or about 1.5 pJ/bit at 1.8 V and 1.25 Gb/s.

### Settling bench

`tapdac_settle` drives four real summers from three real tap DACs, each summer loaded by a real slicer held in reset. Main is at code 127, pre and post at 0, every sign bit at 0, and each reference is 20 uA beside 100 Mohm. The held inputs start at 0.16 V, the level of the lane's operating point with every track switch open, which leaves the main tails at 0 V. At 10 ns they step through 500 ohm to the follower output common mode of the corner (1.177, 1.106 and 1.022 V at slow, tt and fast, from the lane bench). The tap current is read in summer 0's main tail and compared with the operating point of the settled state.

| Figure | Definition |
|---|---|
| tap_settle_ns | from the step to the last time the tap current is outside 1 % of its settled value (200 if still outside at the end of the run) |
| tap_residual_60ns_pct | tap current error 60 ns after the step |
| gate_step_mv | peak rise of the DAC gate line |
| gate_tau_ns | gate-line time constant between 30 and 60 ns after the step |
| cm_residual_60ns_mv | summer 0 output common mode 60 ns after the step, against its settled value |

The row allows 60 ns. The lane's settling window is about 130 bits (104 ns), and the rest of it is left for the clocks and the coupled input.

### Results (schematic)

`tapdac_settle`, with the old reference (19-unit diode at 20 uA) and with the 16-times reference:

| Figure | old, tt | old, slow | old, fast | tt | slow | fast |
|---|---|---|---|---|---|---|
| tap_settle_ns | over 200 | over 200 | over 200 | 49.1 | 57.0 | 43.7 |
| tap_residual_60ns_pct | 59.2 | 58.1 | 59.0 | 0.40 | 0.81 | 0.17 |
| gate_step_mv | 97.9 | 110.1 | 88.9 | 83.7 | 93.4 | 76.0 |
| gate_tau_ns | 156 | 187 | 135 | 11.3 | 13.1 | 10.0 |
| cm_residual_60ns_mv | -93.0 | -105.1 | -78.1 | -0.64 | -1.52 | -0.28 |
| main tail, settled (mV) | 365 | 400 | 337 | 365 | 400 | 337 |

With the old reference the output common mode 60 ns after the step sat at 1.205 V at tt, the level that the lane showed after its clocks started.

`tapdac`, 30 mismatch samples at each corner, 20 uA beside 100 Mohm, outputs at 0.8 V:

| Figure | tt | slow | fast |
|---|---|---|---|
| dnl_worst_lsb | 0.53 | 0.45 | 0.60 |
| nonmonotonic_steps | 0 | 0 | 0 |
| lsb_ua, nominal | 3.15 | 3.14 | 3.17 |
| lsb_ua | 3.00 to 3.25 | 3.01 to 3.22 | 3.00 to 3.27 |
| full_scale_min_ua | 381 to 412 | 382 to 408 | 381 to 415 |
| compliance_loss_300mv_pct | 3.3 to 3.4 | 4.2 to 4.5 | 3.1 |

The full-scale spread grew from 0.6 % to 2 % (sigma) with the mismatch of the PMOS mirror. DNL is not affected by the reference, since every bank shares the gate line. The worst DNL moved from 0.35 to 0.53 LSB at tt because the new devices shift the mismatch draws of the units. The old circuit with five unconnected dummy devices in front of its units gave 0.43 LSB, so the spread is that of the draws.

`bias_dc`, 20 uA beside 100 Mohm, every output into 0.8 V:

| Figure | tt | slow | fast |
|---|---|---|---|
| ib_*_ua (each output) | 20.56 | 20.39 | 20.82 |
| ib_error_worst_pct | 2.7 | 1.9 | 4.0 |
| bias_own_ua | 40.3 | 40.2 | 40.5 |
| bias_supply_ua (with the outputs) | 143.7 | 142.6 | 145.4 |
| ib_compliance_min_ua to max_ua, 0.5 to 1.2 V | 20.16 to 20.82 | 19.95 to 20.64 | 20.42 to 21.10 |

`bias_own_ua` is the block's supply current with the reference, less the six outputs that the receiving blocks count. Its rows hold it to the 0.1 mA budget and every output to 5 % of the reference. The outputs run 2 to 4 % high because the fold device sees a larger drain voltage than the reference diode.

### Problems met

- The 19-unit reference at 20 uA gave the gate line a 150 to 190 ns time constant against its 30 pF, and a tail step ran the main tap 30 to 60 % high for tens of nanoseconds. Fixed with the 16-times reference at the same density.
- A twelve-times reference gave a 14 ns time constant at tt, but from a tail at 0 V the tap was still 1.2 % off 60 ns after the step. Sixteen times leaves 0.81 % at slow.
- With the full 16 x 19 units on the gate line the nominal LSB came out 1.4 % low (3.11 uA at tt), and the main-tap gain at fast in `summer_tap` fell from 1.521 to 1.514. Four units fewer bring the LSB to 3.15 uA and that gain to 1.522.
- The settling measure first read nothing when the tap never came within 1 %, which voided the run instead of failing the row. The deck now prints 200 ns in that case.

### Operating point

Every deck of the tap DACs and the bias (`tapdac`, `tapdac_settle`, `bias_dc`) compares every node of its operating point with the rails and stops with an error when one lies more than 0.3 V outside them. `tapdac_settle` checks the start state of its transient.

### Not run

- The lane was not run with the new reference, so its common-mode drift over the compared window and its energy with the extra 1.02 mA are not measured here.
- No code-change or large-swing step in `tapdac_settle`. Both disturb less than the start from 0 V.
- The bias outputs were not measured into the real receiving blocks, only into 0.8 V.
