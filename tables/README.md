# Sizing tables

The block netlists are sized from these tables, and every device comment cites the row it came from. `make tables` rebuilds all of them in a few minutes (`tables/gen_tables.py`, or `--corner tt --only gmid` for part of the set). The CSV files are generated and must not be edited by hand.

The generator reads the corners from `signoff/rx.limits.toml`, writes its own ngspice decks to a temporary folder and runs them one at a time with the same start-up settings as signoff (one thread, `ngbehavior=hsa`). The models come from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` at the corner's process, supply and temperature. For the CML stage the kit's resistor and capacitor parameters are swapped for the corner's set, as signoff does. A failed run, a failed measure or a value that is not finite stops the generator with an error.

| Corner | Process | vdd | Temperature | Res and cap |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | nominal |
| slow | ss | 1.71 V | 95 C | high |
| fast | ff | 1.89 V | -20 C | low |

## gm/ID tables

`gmid/<device>_<corner>.csv` holds one row per length and gate voltage for nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt. The device is W = 5 um in four 1.25 um fingers, with junction areas from a 0.29 um diffusion extension. Source and body sit at vss (vdd for PMOS), |VDS| is 0.9 V, and |VGS| steps from 0.2 to 1.8 V by 25 mV. Lengths are 0.15, 0.25, 0.5 and 1.0 um (0.35, 0.5 and 1.0 um for pfet_01v8_lvt).

| Column | Meaning |
|---|---|
| l_um | drawn length |
| vgs_v | applied \|VGS\| |
| id_ua_per_um | \|ID\| divided by the total width |
| gm_over_id | gm / ID in 1/V |
| ft_ghz | gm / (2 pi Cgg) |
| gds_over_id | gds / ID in 1/V |

Cgg is the intrinsic cgg plus the gate overlap capacitances, which BSIM4 reports apart. PMOS values are magnitudes.

To size a device, pick the row nearest the intended gm/ID at the chosen length, then W = ID / id_ua_per_um. Note that fingers much narrower or wider than 1.25 um fall in other model bins, so a critical device should be checked at its own finger width.

## Inverter delay

`delay/inverter_<corner>.csv` covers a CMOS inverter (nfet_01v8 and pfet_01v8, L 0.15 um, Wp = 2 Wn) at Wn of 0.42, 0.84, 1.68 and 3.36 um. The stage under test is driven through two identical inverters from a 50 ps edge, and it drives one or four copies of itself. Fingers are at most 1.68 um wide.

| Column | Meaning |
|---|---|
| wn_um, wp_um | device widths |
| fanout | 1 or 4 |
| rise_delay_ps, fall_delay_ps | input 50 % to output 50 %, named by the output edge |
| rise_slew_ps, fall_slew_ps | output 20 to 80 % |
| cin_ff | input charge over a whole edge divided by vdd, mean of both edges |

The input capacitance includes the Miller charge of the switching stage, so it does not depend on the fanout.

## CML stage

`delay/cml_<corner>.csv` covers an nfet_01v8_lvt differential pair (L 0.15 um, 5 um of width per 100 uA of tail) with res_high_po_1p41 loads to vdd. The tail is an ideal current source, which is acceptable only in this characterisation deck. The load is sized at tt for the target single-ended swing I R, in parallel legs of at least 1.5 um length. A chain of three equal stages is used, so the stage under test is driven by a real stage and loaded by one (FO1). The first stage is driven with 30 ps edges of the target swing.

| Column | Meaning |
|---|---|
| tail_ua | tail current |
| swing_target_mv | I R at tt |
| r_load_ohm, res_legs, res_l_um | load per side |
| w_pair_um | width of each pair device |
| swing_mv | measured single-ended swing at the output |
| gain | small-signal differential gain at 1 MHz |
| delay_ps | differential zero crossing, input to output, mean of both edges |
| bw_ghz | -3 dB frequency of output over input |

Because the pair is scaled with the tail, gain and delay depend mostly on the swing. At 200 mV the pair does not switch fully, so the measured swing falls short of the target.

## Interpolator cells

`tables/pi_cells.py` writes the widths of the 32 current cells in `blocks/pi.sp`. It reads the code-to-phase curve of one `pi_phase` run log at each corner, inverts the mean of the three curves for 32 equal steps of 25 ps, makes the cells symmetric (cell k equals cell 31 - k) and keeps their total width, so the interpolator's current is unchanged. The notes on the interpolator name the runs that the present widths come from.
