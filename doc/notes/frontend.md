# Front end notes

The front end is the termination (`rx_term`), one CTLE stage (`ctle`) and the bias mirror (`bias`). The pads are AC coupled off chip, so rx_term sets the input common mode and the ctle takes it directly on the gates of a PMOS pair.

## Design

**rx_term.** Each 50 ohm side is four res_high_po_5p73 legs of 200 ohm in parallel, so that the poly head (about 60 ohm at 5.73 um) stays a small part of each leg. The centre tap `vcm` is set by a string of seven equal res_high_po_0p35 units (about 50 uA from vdd), which puts it at 2/7 of vdd. A 2 pF MIM capacitor holds vcm against common-mode steps. We chose 2/7 of vdd (0.49 V at slow) so that the tail sources of the ctle keep 0.2 V above VSD(sat) at slow with the pair at 0.95 mA.

**ctle.** A PMOS lvt pair (W 200, L 0.5), each device in its own n-well tied to its source, is fed by two PMOS tails of 0.95 mA. Between the sources sit 870 ohm of res_high_po and two NMOS gate capacitors with their channels on vss (3.9 pF each, 1.9 pF differential). The loads are 467 ohm res_high_po to vss, giving a 0.45 V output common mode. The 20 uA at `ib` ends in an NMOS diode and is scaled by 5 and then by 9 up to the tails.

We used MOS gate capacitance for the degeneration instead of MIM. The peak frequency is set by RC products (degeneration and output pole), and with a MIM capacitor the kit's 11 % MIM corner stacked on the 14 % resistor corner. The slow and fast corners then put the peak at 479 and 832 MHz.

**cal.** While cal is high, transmission gates in series with each gate (NMOS W 16, PMOS W 8) open, and two small NMOS switches tie both gates to a local 2/7 divider (10 uA). The outputs are never shorted, so the slicer trim sees the ctle's own offset. In normal operation the series switches cost no gain at 625 MHz. The gate-to-pad transfer is +0.2 dB there, because the pair's input has a slightly negative real part, and it falls 3 dB at 2.7 GHz at slow.

**bias.** The 20 uA at `iref` ends in an NMOS diode (L 2), folds once through an NMOS copy into a PMOS lvt diode (W 20, L 2) and is copied to six PMOS outputs, of which ib_main is 1.5 times the size (30 uA for the main tap DAC, summer notes) and the rest the same size. The gate rail has 0.5 pF of MIM to vdd. The bias block draws 150 uA from vdd beside the reference.

## Ports

| Cell | Port | Direction | Level |
|---|---|---|---|
| rx_term | in_p, in_n | in | pads, AC coupled, 100 ohm differential |
| rx_term | vcm | out | 2/7 vdd centre tap, for monitoring |
| ctle | in_p, in_n | in | from the pads, common mode from rx_term |
| ctle | cal | in | CMOS, high isolates and ties the gates |
| ctle | out_p, out_n | out | 0.45 V common mode into th_quad |
| ctle | ib | in | 20 uA from bias into an NMOS diode |
| bias | iref | in | 20 uA from the bench |
| bias | ib_ctle, ib_th, ib_pre, ib_post, ib_pi | out | 20 uA each from PMOS, into a diode at 0.5 to 1.2 V |
| bias | ib_main | out | 30 uA from PMOS, into the main tap DAC's diode |

## Benches

Every ctle bench drives the pads from 50 ohm per side through the off-chip 100 nF capacitors, with 200 fF of pad load, and feeds `ib` from the bias cell, whose 20 uA reference sits beside 100 Mohm. `benches/ctle_load.sp` loads the outputs with the real th_quad over the lane's 100 um route, with slice 0 tracking and the other three holding (static phases through 1 kohm), and feeds its `ib` from the same bias cell. Every deck writes its operating point, and `benches/op_check.py` fails the run when a node lies more than 0.3 V outside the rails or vcm is more than 10 mV from 2/7 of vdd.

- `ctle_ac` gives gains from pad to output, the peak by a three-point fit on a 0.01 decade grid, the operating point and the series-switch transfer.
- `ctle_tran` compares a ±250 mV pad tone at 20 MHz and at 625 MHz with a ±10 mV one. The source is scaled from the small tone so the pads see exactly ±250 mV at every corner. With cal high it reports the gate difference, the swing on one gate, the output swing relative to normal operation, and the output offset against cal low.
- `ctle_noise` runs `.noise` on Sparse, with noiseless source resistors, and integrates the output noise divided by the pad-to-output gain from 1 MHz to 2 GHz.
- `rx_term_dc` forces ±1 mA across the pads with the ctle attached.
- `bias_dc` loads every output with 0.8 V and sweeps the ctle output from 0.5 to 1.2 V.

The project rows in `signoff/rx.toml` hold diff_res_ohm (80 to 120 ohm), peaking_db (6 to 10 dB), peak_freq_mhz (500 to 800 MHz), dc_gain_db (at least -6 dB), both compression figures (under 1 dB) and input_noise_uv (under 500 uV) at tt, slow and fast. The fault `ctle_degeneration_cap` draws the degeneration capacitors at a tenth of their width, and ctle_peak_freq must catch it.

## Results

All figures are schematic, from `signoff sim signoff/rx.toml BENCH --corner C`, with the real th_quad as the ctle load and the 20 uA reference beside 100 Mohm. The bias_dc rows are older runs with 1 Mohm.

| Figure | Target | tt | slow | fast |
|---|---|---|---|---|
| rx_term_dc.diff_res_ohm | 80 to 120 | 100.1 | 116.6 | 84.9 |
| rx_term_dc.vcm_v | 2/7 vdd | 0.514 | 0.489 | 0.540 |
| rx_term_dc.vcm_current_ua | about 50 | 48.1 | 40.1 | 58.3 |
| ctle_ac.dc_gain_db | at least -6 | -2.37 | -2.22 | -2.58 |
| ctle_ac.peak_gain_db | | 6.67 | 6.74 | 6.25 |
| ctle_ac.peaking_db | 6 to 10 | 9.04 | 8.96 | 8.84 |
| ctle_ac.peak_freq_mhz | 500 to 800 | 631 | 506 | 788 |
| ctle_ac.out_cm_v | 0.35 to 0.55 | 0.430 | 0.498 | 0.372 |
| ctle_ac.ctle_supply_ma | about 2.0 | 1.96 | 1.93 | 2.01 |
| ctle_ac.switch_gain_625_db | | 0.19 | 0.15 | 0.17 |
| ctle_ac.switch_bw_mhz | | 3890 | 2692 | 5888 |
| ctle_tran.compression_20m_db | under 1 | 0.03 | 0.05 | 0.03 |
| ctle_tran.compression_625m_db | under 1 | 0.46 | 0.66 | 0.40 |
| ctle_tran.cal_gate_diff_uv | | 1.1 | 3.0 | 0.7 |
| ctle_tran.cal_feedthrough_uv | | 0.7 | 3.2 | 0.3 |
| ctle_tran.cal_isolation_db | | -113 | -104 | -117 |
| ctle_noise.input_noise_uv | under 500 | 178 | 217 | 152 |
| bias_dc.ib_ctle_ua (each output) | 20 | 21.59 | 21.33 | 21.94 |
| bias_dc.iref_ua | | 21.04 | 20.95 | 21.13 |
| bias_dc.ib_compliance_min_ua to max_ua | | 21.17 to 21.86 | 20.87 to 21.58 | 21.53 to 22.23 |
| bias_dc.bias_supply_ua | under 200 | 152 | 150 | 154 |

CPU time per corner: rx_term_dc 2 s, ctle_ac 3 to 4 s, ctle_noise 3 s, ctle_tran 105 to 112 s (before the cut under Bench run time), channel_ac 4 to 5 s (operating-point check only). The fault `ctle_degeneration_cap`, applied to a copy, gave 1276 MHz and 2.8 dB of peaking at tt in ctle_ac, so ctle_peak_freq and ctle_peaking both miss.

The off-switch capacitances of the kit's models are in the aF range, which is why the cal feedthrough is only microvolts.

With mismatch (`--samples 20` at tt) the ctle output offset is 3.2 mV rms (a 1 % mismatch between the tails or between the loads alone gives 4.5 mV), and the peak moves by 3.7 MHz rms. A 5-sample run of `ctle_tran` shows that cal changes the output offset by less than 7 uV, so the trim sees the ctle offset unchanged.

## Bench run time

In the CI run of 1d712a9 (wall minutes of one-thread runs on a loaded machine, three corners) `ctle_tran` took 5.8 minutes. Its six transients each ran 110 ns at a 10 ps step and read the last 50 ns. They now read one period of the 20 MHz tone (50 ns) from 10 ns on and four periods of the 625 MHz tone (6.4 ns) from 40 ns on, at the same 10 ps step: 319 ns simulated instead of 660 ns.

The cut comes from a study run at tt (the tt deck with both tones at two amplitudes, full 110 ns, gain read in windows starting every 5 to 10 ns, `/tmp/kb/study_ctle`). At 20 MHz the gain read over one period was the same to six digits from any start between 0 and 60 ns. At 625 MHz the small tone's gain over four periods was the same to six digits from 10 ns on, and the large tone's fell by 6e-5 from 10 to 60 ns, by under 1e-5 after 30 ns and not at all (six digits) after 40 ns, each against the old 50 ns window from 60 ns. A 50 ps step at 20 MHz moved the gains by 1e-6 of their value, but it was not taken.

| ctle_tran | tt before | tt after | slow after | fast after | Limit |
|---|---|---|---|---|---|
| CPU s | 82.6 | 45.0 | 48.7 | 43.9 | |
| compression_20m_db | 0.0305313 | 0.0305325 | 0.0501037 | 0.0317983 | under 1 |
| compression_625m_db | 0.457849 | 0.457847 | 0.661203 | 0.402488 | under 1 |
| out_pp_20m_mv, out_pp_625m_mv | 389.293, 1022.33 | 389.293, 1022.34 | 398.419, 992.955 | 377.142, 969.99 | |
| cal_gate_diff_uv | 1.05178 | 1.05178 | 3.04922 | 0.689175 | |
| cal_feedthrough_uv | 0.705796 | 0.739993 | 3.26924 | 0.348478 | |
| cal_isolation_db | -112.969 | -112.969 | -103.904 | -116.941 | |
| cal_gate_cm_v | 0.514286 | 0.514286 | 0.488571 | 0.54 | |

The slow and fast columns agree with the results table above (0.05 and 0.66 dB, 3.0 uV, 3.2 uV and -104 dB at slow; 0.03 and 0.40 dB, 0.7 uV, 0.3 uV and -117 dB at fast), which came from the old deck. Only `cal_feedthrough_uv` moved by more than the last digit at tt, by 34 nV: it is the swing of one gate under cal, a few parts in 1e6 of the tone, and it now spans a shorter window. The offsets print the same. Runs (schematic): `signoff sim signoff/rx.toml ctle_tran --corner C --out /tmp/kb/RUN` as `before_ctle_tran_tt`, `after_ctle_tran_tt`, `after_ctle_tran_slow` and `after_ctle_tran_fast`. The fault `ctle_degeneration_cap` is judged by `ctle_ac`, which did not change.

## Problems met

**Peak above 800 MHz at fast with the real th_quad as load.** The first ctle_load stand-in presented 166 fF per side. With the real th_quad (slice 0 tracking) and the lane's route the peak rose by about 6 % at every corner, to 673 MHz at tt, 540 MHz at slow and 841 MHz at fast. We widened the degeneration capacitors from 255 to 296 um, which puts the peak at 506 and 788 MHz, about 1.5 % inside each end.

**Too little peaking in the first cut.** A pair at L 0.35 (W 120) with 570 ohm and 1.15 pF gave 4.0 dB of peaking at 776 MHz. The pair's gds (gds/ID 0.46 at L 0.35) took a fifth of the load, and the degeneration was still active at the peak. We moved the pair to L 0.5 (gds/ID 0.25) and raised gm Rs/2 to about 3.

**Peak frequency outside 500 to 800 MHz with a MIM degeneration capacitor.** With 1.6 pF of MIM the peak sat at 479 MHz at slow and 832 MHz at fast. NMOS gate capacitors carry no MIM corner and brought the spread inside.

**res_xhigh_po did not help.** We tried res_xhigh_po for the degeneration and for the loads, expecting its negative temperature coefficient to cancel its corner at slow and fast. In this kit's model it moves by only 1 % from -20 to 95 C, and its 15 % corner remains, so the peak moved by less than 1 %. We went back to res_high_po.

**The first load stand-in was 18 fF heavier than th_quad.** The first stand-in (150 fF MIM and 3 um switches) presented 184 fF per side. Once th_quad was sized, we measured its input at 151 fF and rebuilt the stand-in to 166 fF including the lane's route. The peak moved from 506 to 548 MHz at slow and from 785 to 852 MHz at fast, and the degeneration capacitors were enlarged to bring it back.

**Tail current fell 15 % at ss and -20 C.** With L 0.5 tails and diode, the 1:9 copy lost 15 % when the tail VSD fell to 0.40 V against the diode's 0.85 V (ss, 1.71 V, -20 C, run with `--at temp=-20`). The tails and diode are now L 1 (gds/ID 0.09), and the supply current spans 1.88 to 2.21 mA over ss at -20 C and ff at 95 C.

## Margins and caveats

- The ratio of the fast to the slow peak frequency stayed at 1.55 to 1.56 for every variant we tried (pair W 140 to 280, degeneration 0.6 to 1.4 kohm), against 1.6 allowed. It is set by the output pole, where the load resistor and the th_quad MIM hold capacitor both follow their corners, and by the pair's gm over temperature. The margins are 1.2 % at slow and 1.5 % at fast.
- The peak moves by about -2 % for every 10 fF added to each output. If th_quad's input changes by more than about 5 fF from 151 fF, the width of XCs_p and XCs_n must be retuned (ctle_ac at slow and fast).
- In bias_dc, which still has 1 Mohm in parallel with its 20 uA source, the resistor adds about 1 uA to iref, and the mirror's VDS difference adds 2.6 %, so each output carries 21.3 to 21.9 uA. We tried L 4 in the NMOS diode and copy, which gained only 0.4 %.
- Off the signoff pairs of process and temperature, the ctle keeps its targets: ss at -20 C peaks at 595 MHz with 9.3 dB, and ff at 95 C at 677 MHz with 7.6 dB. rx_term measured 111.7 and 88.6 ohm there.

## What was not run

- The ctle has not been run with a clocked th_quad as its load. Its benches hold slice 0 in track.
- Noise and compression were not run with mismatch, and nothing was run on an extracted layout.

## Cost of ctle_tran

After the cut described under Bench run time, `ctle_tran` still simulated 319 ns in six transients at 10 ps. Three of its waits guarded settling that the figures do not need, and we cut them.

| Pass | Read before | Read after | What the wait guarded |
|---|---|---|---|
| 20 MHz, small tone | 10 to 60 ns | 0 to 50 ns | nothing visible at six digits in the study of the earlier cut |
| 20 MHz, large tone | 10 to 60 ns | 0 to 50 ns | as above |
| 625 MHz, small tone | 40 to 46.4 ns | 10 to 16.4 ns | the start of the tone, settled to six digits by 10 ns |
| 625 MHz, large tone | 40 to 46.4 ns | unchanged | the slow fall of the large-signal gain |
| 20 MHz, cal high | 10 to 60 ns | unchanged | an output transient in the first 3 ns, which would raise that pass's output swing from 44 to 55 nV |
| 625 MHz, cal high | 40 to 46.4 ns | unchanged | see below |

Each cut pass checks its own window. A 20 MHz pass fails if the output peak or trough lies within 5 ns of either end of the period, and the small 625 MHz tone fails if its output swing over the last two periods differs from the first two by more than 1e-5 (it read 0 at every corner). A failed check prints an error and no figure. With the small tone read from 2 ns the check gave 1.1e-3 and failed, as it should.

The simulated time fell from 319 to 269 ns, and the transient points at tt from 31,968 to 26,968 (78,375 to 65,798 Newton iterations). The operating points cost 0.2 s each here, so they were left alone.

We also read the cal-high 625 MHz pass from 15 ns. It moved `cal_feedthrough_uv` at fast from 0.348478 to 0.354544 uV, because there the 625 MHz swing of one gate sets that figure and still drifts slowly (at tt it fell from 0.644 to 0.595 uV between windows starting at 10 and 40 ns). That pass keeps its 40 ns wait.

Every printed figure came out the same as before at all three corners. The runs are `signoff sim signoff/rx.toml ctle_tran --corner C`, schematic, before on commit c9f5fa2 (runs `ref_ctle_tran`, `ref_ctle_tran_slow`, `ref_ctle_tran_fast`) and after on the working tree committed with this section (runs `new3_ctle_tran_C` and, for tt after the last edit of the check, `final_ctle_tran_tt`).

| Figure | tt | slow | fast |
|---|---|---|---|
| compression_20m_db | 0.0305325 | 0.0501037 | 0.0317983 |
| compression_625m_db | 0.457847 | 0.661203 | 0.402488 |
| pad_pp_20m_mv, pad_pp_625m_mv | 500, 499.872 | 499.999, 499.811 | 499.999, 499.784 |
| out_pp_20m_mv, out_pp_625m_mv | 389.293, 1022.34 | 398.419, 992.955 | 377.142, 969.99 |
| cal_gate_diff_uv | 1.05178 | 3.04922 | 0.689175 |
| cal_feedthrough_uv | 0.739993 | 3.26924 | 0.348478 |
| cal_isolation_db | -112.969 | -103.904 | -116.941 |
| cal_gate_cm_v | 0.514286 | 0.488571 | 0.54 |

The offsets printed the same numerical zeros (1e-10 mV) before and after.

| CPU s (user + system) | tt | slow | fast |
|---|---|---|---|
| before | 50.1 (load 13) | 40.9 (load 9.5) | 44.5 (load 10) |
| after | 36.1 and 40.9 (load 9 to 10) | 36.1 (load 10) | 33.5 (load 10) |
| before and after back to back, tt | 40.9 | 33.9 (load 11) | |

The spread between runs of the same deck is as large as the saving, so the point count is the firmer figure, a sixth less. The aim of 25 CPU s a corner is not reached. Only the large 625 MHz pass (40 ns wait) and the cal-high passes remain long, and cutting those moves printed figures.
