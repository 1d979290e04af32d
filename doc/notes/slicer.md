# Slicers

## Design

Both cells are StrongARM comparators that fire on the rising edge of their CMOS clock. The input pair is nfet_01v8_lvt (W 6 um, L 0.25 um) at the summer's 1.1 to 1.45 V output common mode, with an 8 um clocked tail. Half-width dummies of the input pair, each with its gate on one input and its channel on the other side's integration node, cancel the differential part of the kickback. The latch outputs (xp, xn) go through two inverters into an SR latch of NAND gates, so out_p and out_n hold the decision until the next rising edge.

The offset trim is capacitive. Binary-weighted MOS capacitors (nfet_01v8, L 0.15 um) sit on the integration node dp, and 32 fixed units sit on dn. A unit is on when its channel is driven to vss and off when it is driven to vdd. The step is a ratio of capacitances on the slicer's own integration nodes, which moves with the pair's current rather than with a fixed current.

The error slicer (eslicer) has the same core and trim, with larger trim units (1.45 um against 0.95 um) because its integration nodes carry more load, and three fixed units on dp where the data slicer has one. Its threshold comes from 63 binary-weighted units of nfet_01v8_lvt (W 0.42 um, L 1 um) beside the input pair, each in series with a switch to the tail node. The units are biased at the input common mode (vcm_in), which a 50 kohm res_xhigh_po divider takes from in_p and in_n and a 1.9 pF MOS capacitor holds. For a positive threshold (ds low) the selected units add current at dn, and for a negative one at dp.

| Port | Direction | Meaning |
|---|---|---|
| in_p, in_n | in | summer output, 1.1 to 1.45 V common mode |
| clk | in | CMOS slicer clock, rising edge fires |
| out_p, out_n | out | CMOS decision, out_p high when in_p > in_n (plus threshold) |
| t5 .. t0 | in | offset trim, offset binary, static CMOS levels |
| d5 .. d0 | in | eslicer threshold magnitude, static |
| ds | in | eslicer threshold sign, low for positive |

## Codes

A higher trim code moves the switching threshold negative, which has the effect of adding a positive voltage at the input. During the trim search a bit is kept when out_p stays low at zero input, and dropped when out_p goes high. Code 32 is the nominal zero of the data slicer. In the error slicer code c leaves 66 - c units on at dp against 32 at dn, so its nominal zero lies near code 36. The step is not uniform, because the trim is a ratio of capacitances (finer at low codes than at high ones). A ratio also reaches further below mid-code than above it, which is why the error slicer carries two extra fixed units on dp.

The threshold DAC adds to the slicer's offset at its trim code, so at d = 0 `slicer_eslicer` (trim code 32) reads +9 to +11 mV. The threshold is compressive against the code, with steps of 3.5 to 5.5 mV at low codes and 2 to 3.5 mV near the top.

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

## Noise

The input noise is found from decision statistics in `slicer_noise`. A replica of the input pair and tail, with the tail switch on and the integration nodes held near 1.2 V by kit resistors, gives the input-referred density in a .noise run (mean of 1 to 20 GHz). ngspice adds no device noise in transient, so a seeded trrandom source in series with in_p, stepping every 10 ps with sigma sqrt(S / (2 x 10 ps)), carries that density to the gate behind a 50 ohm source. The data slicer then decides 50 times at each of four levels near its expected sigma, and a straight line through the probits of the levels that are neither all zeros nor all ones gives sigma (its inverse slope) and the offset. With 200 decisions the figure is good to about 15 %.

The source stands in for the input pair's thermal noise only. The replica's load resistors add about a quarter to the density, and kT/C of the precharged nodes and the latch's own noise are not in it.

## Results

Schematic, from `signoff sim` on the benches named. Delay is from clk to out_p or out_n at half supply for an input 10 mV beyond the slicer's own threshold at code 32, the worse of the two edges. The trim ranges are the thresholds at codes 0 and 63 referred to zero input, which are the largest offsets the trim can null. Offsets are taken at code 32, which in the error slicer is no longer its zero.

| slicer_dc figure | tt | slow | fast |
|---|---|---|---|
| offset_mv | 0.05 | 0.05 | 0.05 |
| trim_step_mv (mean over the range) | 2.43 | 2.31 | 2.59 |
| trim_range_low_mv, trim_range_high_mv | -84.1, +69.0 | -79.7, +65.9 | -89.8, +73.3 |
| delay_ps | 389 | 494 | 318 |
| e_offset_mv | 9.62 | 8.74 | 10.40 |
| e_trim_step_mv | 2.30 | 2.09 | 2.51 |
| e_trim_range_low_mv, e_trim_range_high_mv | -69.7, +75.4 | -63.2, +68.6 | -76.2, +82.1 |
| e_delay_ps | 537 | 699 | 426 |

| slicer_eslicer figure | tt | slow | fast |
|---|---|---|---|
| thr_top_pos_mv (code 63, ds low) | 242.1 | 199.0 | 286.0 |
| thr_top_neg_mv (code 63, ds high, magnitude) | 219.2 | 179.2 | 260.1 |
| threshold at code 32, ds low | 144.9 | 117.3 | 173.8 |
| thr_step_mv (mean) | 3.69 | 3.02 | 4.37 |

| slicer_kick figure | tt | slow | fast |
|---|---|---|---|
| kick_cm_mv, data slicer alone | 65.8 | 51.6 | 76.9 |
| kick_diff_mv, data slicer alone | 2.4 | 1.6 | 2.2 |
| kick_sum0_cm_mv, data and error slicer | 97.0 | 72.3 | 120.1 |
| kick_sum0_diff_mv, data and error slicer | 2.2 | 1.5 | 2.4 |

| slicer_noise figure | tt | slow | fast |
|---|---|---|---|
| input_stage_density_nv (nV/rtHz) | 5.75 | 7.56 | 5.19 |
| noise_mv | 0.37 | 0.34 | 0.43 |
| noise_offset_mv | 0.12 | 0.01 | 0.15 |

One corner costs about 4 to 6 CPU minutes of `slicer_dc`, 4 of `slicer_eslicer`, 1 to 2 of `slicer_kick` and 6 of `slicer_noise` on this machine.

The `slicer` bench trims one data slicer and the error slicer (threshold code 0) by the sequencer's binary search at zero input, then finds the residual offset by bisection to 0.1 mV within +-12.8 mV. A residual beyond that window reads 12.75 mV, which already fails the 12 mV limit. It does this at 27 C, trims at -20 C and measures at 95 C, and trims at 95 C and measures at -20 C. The temperature is changed inside the deck with `option temp` after each `reset`. Each decision is one clock edge from the precharged operating point, read 1.2 ns after the edge, and a decision still open then fails the run.

| slicer bench, tt, 30 samples | Value |
|---|---|
| offset_trimmed_mv, worst sample | 4.15 (error slicer, trimmed at -20 C, measured at 95 C) |
| offset_trimmed_mv, best sample | 1.05 |
| CPU time of the run | 2,204 s (37 CPU minutes, 73 s a sample), against about 85 CPU minutes before the read time and the residual window were cut |

## Problems met

- **Trim by current steering.** The first trim used binary devices from dp and dn to the tail with their gates on the code bits. With a gate at vdd even a long 0.42 um unit carries about as much current as the input device, so the range came out at +-200 mV. Long units (L 3 um) put hundreds of fF on the tail node and the integration nodes did not precharge. The trim was moved to capacitors on the integration nodes.
- **Narrow-width bins.** Binary units made as W 0.42 um times 2^k with nf = 2^k land a hair under the 0.42 um bin edge (6.72 / 16 in floating point), and ngspice stops with "Pclm is not positive". The same stop appears for nfet_01v8_lvt at L 0.15 um with fingers near 1 to 1.7 um at fast, and for nfet_01v8 at W 6 um nf 2 or 3 at fast. Units are now instances with m = 2^k, and every device size was checked in an operating point at tt, slow and fast (the 1.45 um error-slicer unit too).
- **Hysteresis from the SR latch.** With xp and xn driving the NAND inputs directly, the NAND input capacitance depended on the last decision and the threshold moved by +-21 mV with the previous bit. Two inverters now isolate the latch.
- **Driver bootstrapping.** With one small driver per trim bit, dp dragged the channel node of the 32-unit bit along, and the threshold stepped the wrong way between codes 31 and 32. The drivers now scale with their bit.
- **Incomplete precharge.** With 1 um precharge devices on dp and dn, the eslicer's integration nodes were still 0.1 to 0.3 V below vdd at the next edge. They are now 4 um.
- **Capacitive threshold.** A threshold bank of switched capacitors gave 92 to 157 mV at code 63 and slowed the error slicer to 920 ps at slow, because the bank loads the integration nodes at every code. Current units replaced it.
- **Common-mode droop.** Without the 1.9 pF capacitor on vcm_in, the switched units pulled vcm_in down through their Cgs as the tail fell, and code 63 gave a smaller threshold (85 mV) than code 32 (90 mV).
- **Error-slicer trim range.** With 1.3 um units the trim reached only +60.1 mV above mid-code at slow. Wider units (1.45 um) gave +61.7 mV, because the larger array also loads dp and the ratio compresses. Two extra fixed units on dp then moved the whole range up by about two steps.
- **Kickback understated.** Behind 700 ohm per side and a 50 um route the differential kick read 1.9 mV, and the common-mode part was not measured at all. On the real summer the common mode moves 66 to 97 mV (see Kickback).
- **Noise source and clock edge.** A trrandom source whose step instants fell on the clock's breakpoint stopped the transient with "timestep too small". A 4 ps delay on the noise source avoids it.

## Open points

- Kickback is 13 to 19 times over its budget (slicer_kick, schematic) and needs the preamplifier above.
- The error slicer decides in about 700 ps at slow for 10 mV, close to the 800 ps guide. Its deserialiser takes the decision on the falling clock edge, 1.6 ns after the rising edge.
- The trim step moves by about -5 % at slow and +7 % at fast against tt. Across temperature alone the `slicer` bench trims at one end of the range and measures at the other (DR11).
