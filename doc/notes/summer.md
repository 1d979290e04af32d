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

`summer_tap` drives the summer with three real tap DACs (20 uA each with a 1 Mohm shunt), feeds the held samples at 1.1 V through 1 kohm and 30 fF of route, and loads each output with 10 fF, 7.5 fF of route and one nfet_01v8_lvt (4 um / 0.15 um) slicer input device. Unless a figure says otherwise, the tap under test is at code 127, the other two taps are at code 0 and every sign bit is 0.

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
| settle_ps | ±200 mV step on main, from its input crossing to the last time the output is outside 1 % of its step |
| settle_from_source_ps | the same, timed from the bench source |

`tapdac` sweeps the code from 0 to 127 in one DC sweep with every output held at 0.8 V. DNL is taken from each output's own end-point LSB, and the worst over the four outputs is printed.

## Results (schematic)

Pre and post are identical cells and give the same figures as main.

| Figure | tt | slow | fast |
|---|---|---|---|
| gain_main | 1.64 | 1.62 | 1.56 |
| gain_main_300mv | 1.05 | 1.14 | 0.91 |
| lin_err_main_pct | 36.3 | 29.7 | 41.7 |
| lin_err_main_150mv_pct | 9.8 | 8.0 | 11.8 |
| linear_range_main_mv | 110 | 120 | 100 |
| gain_main_c16 / c32 / c64 | 0.39 / 0.69 / 1.12 | 0.38 / 0.67 / 1.10 | 0.38 / 0.67 / 1.07 |
| gain_main_negative | -1.64 | -1.62 | -1.56 |
| out_cm_mv | 1275 | 1122 | 1435 |
| out_cm_shift_mv | 5.4 | 3.5 | 5.4 |
| out_noise_mv | 0.92 | 0.96 | 0.88 |
| out_noise_all_taps_mv | 0.97 | 0.98 | 0.97 |
| settle_ps | 270 | 399 | 373 |
| settle_from_source_ps | 313 | 441 | 416 |
| supply_ma | 1.31 | 1.25 | 1.34 |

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
- Settling at slow is 399 ps against 400 ps, so there is no margin left. The test steps main over ±200 mV, which is harsher than the lane, where main is held a UI before the summer's window and only pre moves at its start.
- At slow the dummy tails sit at 0.29 V with a tap at code 0, where the DAC has lost about 5 % of its current. The common mode still moves only 3.6 mV.
- Each held output drives three summer pairs, about 80 fF in all. The th_quad benches load it with 4 um pairs, which is about a sixth of this.
- The supply current is 1.31 mA against the 1.2 mA budget, because of the keep-alive resistors and the dummy gate divider.

## Problems met

- nfet_01v8 devices drawn as nf fingers of 0.42 um gave a current several hundred times too low (nf 8) or a fatal model error (nf 16), which points to a model bin chosen for the total width rather than the finger. The DAC units and switches are therefore instances with `m`, and `mult` carries the same count so that the kit's mismatch scales with the total area.
- The first cut had short dummies (8 um / 0.15 um) with their gates at vdd. With the output at 1.28 V they sat at the edge of triode, their drain conductance shunted the load, and the full-scale gain came out at 1.06 where about 1.8 was expected. The dummies are now 4 um / 1 um in strong inversion, and a divider puts their gates at 0.92 vdd, which is worth 4 % of the gain at slow.
- Each dummy pair has its own current-source tail, so its device noise reaches the output differentially. The long, strongly inverted dummies also keep that noise small.
- A tap at code 0 left its quad sources floating. After a full-swing step they drifted back over several nanoseconds and pulled the output by about 1.5 %, so the settling time read over 1 ns. Keep-alive resistors of 100 kohm now hold about 10 uA in every quad device.
- DAC units twice as wide (1.4 um) improved compliance, but their drain capacitance slowed the main tail after a full-scale swing and settling at fast rose from 220 ps to 430 ps. We went back to 0.7 um.
- Wider quad devices lower the noise but load the outputs, and 8 um gave 457 ps at slow. We settled on 6 um with a little less degeneration to keep the gain above 1.5 at fast.
- With the load in res_high_po_5p73 and the keep-alives in res_high_po_0p35 (105 um long), the poly capacitance on the outputs and quad sources left slow at 418 ps. A res_high_po_2p85 load and res_xhigh_po keep-alives brought it to 399 ps.
- Raw ngspice runs of the same deck without signoff's start-up file (which sets `ngbehavior=hsa` among other options) gave gains 3 % higher. Every figure above is from `signoff sim`.

## Not run

- The summer was not simulated with the real slicer, which did not exist yet, nor with the real th_quad followers.
- No summer settling case with pre or post stepping, and no mismatch run of the summer beyond 10 samples at tt.
- Kickback from the slicer onto the summer output was not simulated.
