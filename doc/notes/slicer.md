# Slicers

## Design

Both cells are StrongARM comparators that fire on the rising edge of their CMOS clock. The input pair is nfet_01v8_lvt (W 6 um, L 0.25 um) at the summer's 1.25 V output common mode, with an 8 um clocked tail. Half-width dummies of the input pair, each with its gate on one input and its channel on the other side's integration node, cancel the differential part of the kickback. The latch outputs (xp, xn) go through two inverters into an SR latch of NAND gates, so out_p and out_n hold the decision until the next rising edge.

The offset trim is capacitive. Binary-weighted MOS capacitors (nfet_01v8, L 0.15 um) sit on the integration node dp, and 32 fixed units sit on dn. A unit is on when its channel is driven to vss and off when it is driven to vdd. Code c leaves 64 - c units on at dp, so code 32 is balanced. The step is a ratio of capacitances on the slicer's own integration nodes, which moves with the pair's current rather than with a fixed current.

The error slicer (eslicer) has the same core and trim, with larger trim units (1.3 um against 0.95 um) because its integration nodes carry more load. Its threshold comes from 63 binary-weighted units of nfet_01v8_lvt (W 0.42 um, L 1 um) beside the input pair, each in series with a switch to the tail node. The units are biased at the input common mode (vcm_in), which a 50 kohm res_xhigh_po divider takes from in_p and in_n and a 1.9 pF MOS capacitor holds. For a positive threshold (ds low) the selected units add current at dn, and for a negative one at dp.

| Port | Direction | Meaning |
|---|---|---|
| in_p, in_n | in | summer output, 1.15 to 1.35 V common mode |
| clk | in | CMOS slicer clock, rising edge fires |
| out_p, out_n | out | CMOS decision, out_p high when in_p > in_n (plus threshold) |
| t5 .. t0 | in | offset trim, offset binary, static CMOS levels |
| d5 .. d0 | in | eslicer threshold magnitude, static |
| ds | in | eslicer threshold sign, low for positive |

## Codes

A higher trim code moves the switching threshold negative, which has the effect of adding a positive voltage at the input. During the trim search a bit is kept when out_p stays low at zero input, and dropped when out_p goes high. Code 32 is the nominal zero and the step is not uniform, because the trim is a ratio of capacitances (the steps are finer at low codes than at high ones).

The threshold is 0 mV at d = 0 for either sign. The threshold against code is compressive, with steps of about 4 mV at low codes and 3 mV near the top at tt.

## Results

Schematic, from `signoff sim` on the benches named. Delay is from clk to out_p or out_n at half supply for a 10 mV input, the worse of the two edges. Kickback is the peak differential disturbance at the slicer input behind 700 ohm per side and a 50 um route. Figures with the prefix e_ belong to the error slicer at threshold code 0.

| slicer_dc figure | tt | slow | fast |
|---|---|---|---|
| offset_mv | 0.06 | 0.06 | 0.06 |
| trim_step_mv (mean over the range) | 2.43 | 2.31 | 2.59 |
| trim_step_mid_mv (codes 31 to 33) | 2.39 | 2.28 | 2.55 |
| trim_range_low_mv, trim_range_high_mv | -84.2, +68.9 | -79.8, +65.8 | -89.9, +73.2 |
| delay_ps | 389 | 494 | 318 |
| kickback_mv | 1.9 | 1.5 | 2.3 |
| e_offset_mv | -0.04 | -0.16 | 0.04 |
| e_trim_step_mv | 2.29 | 2.09 | 2.51 |
| e_trim_range_low_mv, e_trim_range_high_mv | -78.8, +65.7 | -71.4, +60.1 | -86.4, +71.5 |
| e_delay_ps | 516 | 673 | 409 |
| e_kickback_mv | 0.85 | 0.69 | 1.05 |

| slicer_eslicer, tt | d = 0 | d = 32 | d = 63 |
|---|---|---|---|
| threshold, ds low (mV) | 0.0 | 131 | 225 |
| threshold, ds high (mV) | -0.1 | -131 | -225 |

The `slicer` bench trims one data slicer and the error slicer (threshold code 0) by the sequencer's binary search at zero input, then finds the residual offset by bisection to 0.1 mV. It does this at 27 C, trims at -20 C and measures at 95 C, and trims at 95 C and measures at -20 C. The temperature is changed inside the deck with `option temp` after each `reset`, and each transient decides once from the precharged operating point. Ten mismatch samples at tt (schematic) were run with `--samples 10`.

| slicer bench, tt, 10 samples | Value |
|---|---|
| offset_trimmed_mv, worst sample | 4.05 |
| offset_trimmed_mv, best sample | 2.15 |
| data slicer trim code at 27 C | 23 to 40 |
| error slicer trim code at 27 C | 27 to 43 |

The worst residual (4.05 mV) is the error slicer trimmed at -20 C and measured at 95 C. The search keeps the largest code whose output stays low, so a residual of up to one step is expected before any drift.

## Problems met

- **Trim by current steering.** The first trim used binary devices from dp and dn to the tail with their gates on the code bits. With a gate at vdd even a long 0.42 um unit carries about as much current as the input device, so the range came out at +-200 mV. Long units (L 3 um) put hundreds of fF on the tail node and the integration nodes did not precharge. The trim was moved to capacitors on the integration nodes.
- **Narrow-width bins.** Binary units made as W 0.42 um times 2^k with nf = 2^k land a hair under the 0.42 um bin edge (6.72 / 16 in floating point), and ngspice stops with "Pclm is not positive". The same stop appears for nfet_01v8_lvt at L 0.15 um with fingers near 1 to 1.7 um at fast, and for nfet_01v8 at W 6 um nf 2 or 3 at fast. Units are now instances with m = 2^k, and every device size was checked in an operating point at tt, slow and fast.
- **Hysteresis from the SR latch.** With xp and xn driving the NAND inputs directly, the NAND input capacitance depended on the last decision and the threshold moved by +-21 mV with the previous bit. Two inverters now isolate the latch.
- **Driver bootstrapping.** With one small driver per trim bit, dp dragged the channel node of the 32-unit bit along, and the threshold stepped the wrong way between codes 31 and 32. The drivers now scale with their bit.
- **Incomplete precharge.** With 1 um precharge devices on dp and dn, the eslicer's integration nodes were still 0.1 to 0.3 V below vdd at the next edge. They are now 4 um.
- **Capacitive threshold.** A threshold bank of switched capacitors gave 92 to 157 mV at code 63 and slowed the error slicer to 920 ps at slow, because the bank loads the integration nodes at every code. Current units replaced it.
- **Common-mode droop.** Without the 1.9 pF capacitor on vcm_in, the switched units pulled vcm_in down through their Cgs as the tail fell, and code 63 gave a smaller threshold (85 mV) than code 32 (90 mV).

## Open points

- The trim step moves by -5 % at slow and +7 % at fast against tt. Across temperature alone the `slicer` bench trims at one end of the range and measures at the other (DR11).
- The threshold of the error slicer spreads with process and temperature. With 1.4 um units the top code gave 81 mV at slow, 119 mV at tt and 149 mV at fast, so we chose 1 um units, which should keep the top code near 155 mV at slow. The slicer_eslicer bench has been run at tt only, so that figure is an estimate. The step is about 3.6 mV, coarser than the 2.5 mV asked for.
- The error slicer decides in 673 ps at slow for 10 mV, close to the 800 ps guide. Its deserialiser takes the decision on the falling clock edge, 1.6 ns after the rising edge.
- The high end of the error slicer's trim range is 60.1 mV at slow with no mismatch, which leaves no margin for a sample whose offset needs the full range.
- Input-referred noise has not been simulated.
