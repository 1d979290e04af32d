# Deserialiser and word clock

The word path turns the four slicer decisions into a 20-bit word on the 62.5 MHz word clock. It has one `div5` and five `deser5` cells (four data slicers and the error slicer). Most flops are C2MOS master-slave flops without keepers (two clocked inverters, eight transistors), built from nfet_01v8 and pfet_01v8 at L 0.15 um. Both latches of such a flop are dynamic, which is acceptable where the clock runs continuously and a latch holds for at most 9.6 ns (sck and p0 at 312.5 MHz, wclk at 62.5 MHz). The load register is the exception. Its clock is gated, so its slave holds for a whole word (16 ns), and that slave is static (see below). Each cell buffers its own clocks, so a clock port presents about one inverter to the route.

The first cut used static transmission-gate flops with clocked-inverter keepers and a pass-gate mux in front of each load flop. We cut it down because the whole transistor lane is dominated by device evaluation and the five deserialisers were a third of its transistors.

| Cell | First cut | Slim | With the kept load register |
|---|---|---|---|
| deser5 | 296 | 152 | 170 |
| div5 | 98 | 66 | 66 |
| word path (5 deser5 and div5) | 1578 | 826 | 916 |

## deser5

Each deserialiser holds three 5-bit registers:

- The shift register takes `d` on the falling edge of `clk`. The slicer output moves 318 to 699 ps after the rise of its clock (`slicer_dc`, the data slicer at fast to the error slicer at slow) and then holds for 3.2 ns, so the falling edge at 1.6 ns leaves at least 0.9 ns of setup and 1.9 ns of hold. A rising-edge shift would leave a hold margin of the slicer delay minus our own clock buffer delay.
- The load register takes the shift register on the rising edge of a gated clock `gck`. A clock gate latches `ld` while `clk` is low and passes the next high phase of `clk` only when `ld` was high, so `gck` is either one whole high phase or nothing. This is the first rising edge of `clk` after the fifth bit was shifted in.
- Each load flop (`deser5_keep`) has a C2MOS master and slave, and the slave node `k` drives an output inverter whose output a weak inverter feeds back to `k`. The keeper devices are long (pfet L 1 um, nfet L 4 um, both 0.42 um wide, about 10 uA at tt), so the slave's stacked devices (60 to 90 uA) overwrite them within the load pulse. The flop inverts, and the output inverter also drives the word register, so the load register's outputs are static nodes.
- The word register takes the load register on the rising edge of `wclk`, and `q0` to `q4` are inverters driven from it.

The gate takes `clk` straight from the port, one inverter ahead of the shift clocks, so the load slave is shut before the next bit reaches the load master. The shift register takes `d` without an input inverter. The kept load flops invert, so the word register carries the inverted bit and the output inverters restore it.

The oldest bit goes to `q0`. Deserialiser k therefore puts serial bit k + 4j of the word on `q_j`, and the four data deserialisers together give word bit i = serial bit i, with slicer 0's decision as bit 0.

| Port | Direction | Connection |
|---|---|---|
| d | in | slicer k `out_p` |
| clk | in | sck_k |
| ld | in | ld_k from div5 (ld0 for the error deserialiser) |
| wclk | in | word clock |
| q0 ... q4 | out | word bits k, k+4, k+8, k+12, k+16 (error bits 0 to 4) |

## div5

Three rising-edge flops on `p0` form a ring in which q0 takes nor(q1, q2). The ring steps through (q0 q1 q2) = 000, 100, 110, 011, 001. The unused states are self-clearing: 010 goes to 001, 111 goes to 011, and 101 goes to 010 and then 001. No reset is needed.

| Output | Source | High while |
|---|---|---|
| ld0 | q0 and not q1 | state 100 |
| ld1, ld2 | ld0 retimed on the falling edge of p0 | state 100, delayed by half a p0 cycle |
| ld3 | q0 and q1 | state 110 |
| wclk | not q2 | states 000, 100, 110 (60 % duty) |

The retimed copy exists because sck1 is p0 itself. An enable taken straight from the ring state would change on the very edge that sck1 loads on.

## Timing

Times are in ns from a rise of p0, for the word whose bit 0 is decided at 2.4 ns (sck0 = P3). Bit n is decided by slicer n mod 4 on the rise of sck_(n mod 4), 0.8 ns after bit n-1. The ring enters state 100 at 16.0. Margins are ideal clock to clock and leave out the divider and buffer delays, which the bench measures.

| Deserialiser | clk | ld | Bits decided | Load edge | ld high | ld setup | ld hold | Word setup | Word hold |
|---|---|---|---|---|---|---|---|---|---|
| 0 | sck0 (P3) | ld0 | 2.4 to 15.2 | 18.4 | 16.0 to 19.2 | 2.4 | 0.8 | 10.4 | 5.6 |
| 1 | sck1 (P0) | ld1 | 3.2 to 16.0 | 19.2 | 17.6 to 20.8 | 1.6 | 1.6 | 9.6 | 6.4 |
| 2 | sck2 (P1) | ld2 | 4.0 to 16.8 | 20.0 | 17.6 to 20.8 | 2.4 | 0.8 | 8.8 | 7.2 |
| 3 | sck3 (P2) | ld3 | 4.8 to 17.6 | 20.8 | 19.2 to 22.4 | 1.6 | 1.6 | 8.0 | 8.0 |
| error | sck0 (P3) | ld0 | 2.4 to 15.2 | 18.4 | 16.0 to 19.2 | 2.4 | 0.8 | 10.4 | 5.6 |

The word clock rises at 28.8, when the ring enters state 000, and the next loads start at 34.4. The word leaves the word register a clock-to-output delay after 28.8 and holds for 16 ns. The divider's own delay moves every ld edge and wclk later by the same amount (0.36 to 0.61 ns from p0 to wclk), which adds to ld hold and takes from ld setup. The clock gate samples ld on the rise of clk, exactly where the first cut's mux flop did, so the ld setup and hold in the table still apply.

Which of the five slicer-0 decisions starts a word depends on the state the ring powers up in. The word order does not, so the logic aligns the symbols itself. Words before the first full load after power-up carry stale bits.

## Benches

`div5_start` starts eight dividers from all eight ring states with `.ic` on both latches of each flop (the slave output and the master node), checks that each started where it was set, and from the third p0 cycle on checks a 16 ns word period, a 3.2 ns ld0 pulse, ld1 1.6 ns and ld3 3.2 ns after ld0, and wclk 12.8 ns after ld0.

`wordmap` runs the divider and all five deserialisers with stand-in slicers (PWL sources with 100 ps edges through 1 kohm) on PRBS7 segments. Clocks come from bench trapezoids with 50 ps edges through kit inverters. Each stand-in changes its midpoint one slicer delay after the half-supply crossing of its own sck. The delays are the clock-to-output figures of `slicer_dc` (schematic), kept as two parameters at the top of the deck:

| Parameter | tt | slow | fast |
|---|---|---|---|
| slicer_delay (data slicers) | 389 ps | 494 ps | 318 ps |
| eslicer_delay (error slicer) | 537 ps | 699 ps | 426 ps |

The deck picks the column by supply, which tells the three corners apart. Any other corner must set both parameters (`--at slicer_delay=...`). The sck drivers' own delay depends on the corner, so a short run without an operating point measures it first, and the deck then places the stand-in edges with it. The delays as placed are read back from the waveforms and printed (`wordmap_slicer_delay_ps`, `wordmap_eslicer_delay_ps`), and a readback outside 0 to 1.5 ns counts as an error. For each wclk rise it computes the expected first bit from the timing above and compares all 25 outputs 3.2 ns later. Words that would hold bits from before the pattern start are skipped. The run pauses at 20 ns, takes the ring's phase from the first wclk rise and ends 0.4 ns after the read of the second word that holds no bit from before the pattern (59.6 ns at tt). If the first such word is taken before 33.2 ns, the second load after 20 ns, which the margins below read, comes after that read, and the run then goes on to 64 ns. Either way two whole words after the first full load are read for any power-up state of the ring, and fewer than two checked words counts as an error. At every corner the checked words start at bits 12 and 32. In each of them, every swapped pair of adjacent deserialisers gives at least 2 wrong data bits, every shift of one or four bits at least 6, and a one-bit shift of the error bits at least 3. Any first bit from 4 to 36 still gives at least 2 wrong bits for each of these faults. The deck uses KLU and a 100 ps maximum step.

The bench also reads the kept slave nodes `k` of the four data deserialisers' load registers between two loads. The droop figure is the worst loss of level toward the other rail, and the overshoot figure is the worst excursion past the rail, which comes from clock and data coupling. The row `load_register_droop` holds the droop under 100 mV at each corner at 95 C, where leakage is worst. Within 100 mV of its rail the node leaves the output inverter's off device in deep subthreshold (under 1 nA/um at 0.2 V in the gm/ID tables at slow).

Both decks check their operating point. Every net of the bench, div5 and deser5 (617 in `wordmap`, 331 in `div5_start`, the flops' inner nodes included) must lie within 0.3 V of the rails at the first time point, and each one outside counts as an error or a start failure.

Results (schematic, `signoff sim signoff/rx.toml BENCH --corner CORNER`; the last row is `wordmap` at each corner's process and supply at 95 C, as the droop row runs it):

| Figure | tt | slow | fast |
|---|---|---|---|
| div5_start_failures (of 8) | 0 | 0 | 0 |
| div5_ck_to_wclk_ps | 455 | 610 | 356 |
| words_checked | 2 | 2 | 2 |
| wordmap_errors | 0 | 0 | 0 |
| wordmap_slicer_delay_ps (as placed) | 390 | 496 | 320 |
| wordmap_eslicer_delay_ps (as placed) | 518 | 675 | 410 |
| wordmap_load_setup_ps | 1140 | 992 | 1243 |
| wordmap_load_hold_ps | 1159 | 1300 | 1075 |
| wordmap_word_setup_ps | 8519 | 8686 | 8407 |
| wordmap_word_hold_ps | 5153 | 4999 | 5260 |
| wordmap_load_hold_droop_mv | 4.0 | 9.8 | 3.2 |
| wordmap_load_hold_overshoot_mv | 71 | 68 | 70 |
| wordmap_load_hold_droop_mv at 95 C | 4.1 | 9.8 | 10.6 |
| wordmap CPU time (s) | 116 | 108 | 116 |
| div5_start CPU time (s) | 41 | 41 | 50 |

The slim cells without keepers gave a droop of 5.0, 8.7 and 18.2 mV at the three corners and 235 mV at fast at 95 C. At the four crossed corners of the note "Crossed corners" (ss cold, ff hot at 1.71 V, and ss and ff with the passives against the transistors), `div5_start` starts from all eight states and `wordmap` reads every bit right, with the slicer delays of each crossing and at most 9.8 mV of droop. The CPU times were taken on a loaded machine, where the previous deck took 74 s at fast.

The margins are the worst of the four data deserialisers at their ports, clock to clock. The load register's clock-to-output delay was not measured on its own and still comes off the word setup figure, which leaves several ns either way. The word register's own dynamic nodes are covered only by the word check, not by the droop figure.

## Bench run time

In the CI run of 1d712a9 (wall minutes of one-thread runs on a loaded machine, three corners) `wordmap` took 11.5 and `div5_start` 5.2 minutes.

| Bench | CPU s at tt before | After | What changed |
|---|---|---|---|
| div5_start | 52.3 (3191 points) | 45.4 (2341 points) | run ends at 44 ns instead of 60 ns |
| wordmap | 149.6 for its two runs (27 and 95 C), 185.6 later under a load of 14 to 20 | 204.6 under a load of 13 to 14 | run ends 0.4 ns after the second checked word is read, 59.6 ns at tt instead of 64 ns |

| div5_start figure | tt before | tt after | slow after | fast after |
|---|---|---|---|---|
| div5_start_failures (of 8) | 0 | 0 | 0 | 0 |
| div5_ck_to_wclk_ps | 454.64 | 454.64 | 610.31 | 356.06 |
| op_nets_checked | 331 | 331 | 331 | 331 |

Every start state printed the same word period and lags to the last digit at tt before and after. Every measure of `div5_start` starts at 10 ns, and wclk repeats every 16 ns, so the second wclk rise after 10 ns, the latest instant it reads, comes by 42 ns whatever the ring's phase (39.9 ns at tt, 40.1 ns at slow). A ring that reached the word cycle only after 26 ns would now fail where the old run could still have passed it, so the check is at most stricter. The slow and fast columns match the results table above. Runs (schematic): `signoff sim signoff/rx.toml div5_start --corner C --out /tmp/kb/RUN` as `before_div5_start_tt`, `after_div5_start_tt`, `after_div5_start_slow` and `after_div5_start_fast`; `wordmap` as `before_wordmap_tt`.

`wordmap` reads its second word 59.3 ns into the run at tt. A fixed end at 60.8 ns was tried and dropped, because the 64 ns end is what leaves two whole words for any power-up phase of the ring. The deck now pauses at 20 ns, finds the ring's phase from the first wclk rise and sets its end from it (see Benches), so the run ends at 59.5 to 59.8 ns at every corner and at 95 C, and still runs to 64 ns for a phase that needs it. The first part of the corner's cost stays: the clock-lag run without an operating point (7 CPU s at tt), the operating point of the main run (10 s) and the parsing of the deck twice (about 5 s). The lag run ends at 4.4 ns and reads up to 3.6 ns, and ending it sooner would change its own step, so it was left.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| words_checked | 2 | 2 | 2 | 2 | 2 | 2 |
| wordmap_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| wordmap_slicer_delay_ps | 390.477 | 390.477 | 495.51 | 495.51 | 319.503 | 319.503 |
| wordmap_eslicer_delay_ps | 538.691 | 538.691 | 700.6 | 700.6 | 427.242 | 427.242 |
| wordmap_load_setup_ps | 1140.45 | 1140.45 | 991.74 | 991.74 | 1243.33 | 1243.33 |
| wordmap_load_hold_ps | 1159.4 | 1159.4 | 1300.4 | 1300.4 | 1075.32 | 1075.32 |
| wordmap_word_setup_ps | 8519.33 | 8519.33 | 8685.7 | 8685.7 | 8406.82 | 8406.82 |
| wordmap_word_hold_ps | 5153.19 | 5153.19 | 4999.1 | 4999.1 | 5259.34 | 5259.34 |
| wordmap_load_hold_droop_mv | 3.77318 | 3.77318 | 9.7962 | 9.7962 | 3.23106 | 3.23106 |
| wordmap_load_hold_overshoot_mv | 65.708 | 65.708 | 66.899 | 66.899 | 69.91 | 69.91 |
| wordmap_load_hold_droop_mv at 95 C | 4.32212 | 4.32212 | 9.7962 | 9.7962 | 10.5869 | 10.5869 |
| CPU s for the two runs | 185.6 | 204.6 | 190.3 | 168.1 | 190.9 | 182.4 |

Every figure printed the same digits before and after. The pause at 20 ns sets a breakpoint, and some inner readings moved in their sixth digit (the lowest level on the kept slave nodes of one deserialiser by 0.1 uV at tt), below the printed figures. The CPU times are user plus system time of `signoff sim` (two runs a corner, 27 and 95 C, the two alike at slow), or of the two ngspice runs for the before runs at slow and fast, which ran the control section of c9f5fa2's deck in the run files that signoff wrote for the new deck beside it (at tt the two runs came at different times). The machine was at a load of 7 to 20 on 8 cores, and the CPU time of one deck moved by 10 % from run to run, more than the 7 % of simulated time saved. The ceiling of 2 CPU minutes a corner is not met: the two runs a corner take 168 to 205 s under this load. Runs (schematic): `signoff sim signoff/rx.toml wordmap --corner C --out /work/runs/skew/RUN` as `ref_wordmap_tt` (commit c9f5fa2), `new_wordmap_tt`, `new_wordmap_slow` and `new_wordmap_fast` (the deck committed with this note), and the plain ngspice runs `old_wordmap_slow` and `old_wordmap_fast`.

## Problems met

- The first timing plan took all four load enables from the ring state on the rising edge of p0. Working out the table showed that ld1 would then change on the sck1 edge it loads on. ld1 and ld2 now come from the falling-edge retime flop.
- The first `div5_start` run put `.ic` on `xdiv0.xq0.q`, which is a port of the flop and so has no node of that name. ngspice only warned, and every divider started from its DC solution. The `.ic` now names the parent net (`xdiv0.q0`) and the bench checks each start level at 0.5 ns.
- A start-level check treated any negative reading as a failed measure, and a low output of a few uV below ground tripped it. The sentinel is now below -0.5 V.
- `wordmap` took 11.5 min at tt with a 20 ps time step and 7 to 10 min a corner with a 50 ps step, on 180 bits. The slim cells, KLU, a 100 ps step and two checked words bring it to about one CPU minute a corner.
- The first `wordmap` loop read one wclk rise past the last word it checks. At fast that rise fell after the end of the run, and the failed measure counted as an error although every word was right. The loop now stops at the last rise that leaves a whole word and its read point inside the run.
- The first slim clock gate was a NOR of the buffered clock `ckb` and the latched enable. At the end of each load pulse the next shifted bit reached the load master while the load slave was still closing, and held highs on the load register rose 0.33 V above vdd at slow and 0.42 V at fast (2.31 V on a 1.89 V supply). Wider gate devices only brought fast to 0.32 V. The gate is now a NAND of the port clock and the enable, so the slave shuts before the shift clocks move, and the overshoot is 0.12 to 0.14 V. It costs two transistors (the enable inverter), hence 152 rather than 150.
- Cutting the run to 56 ns left only one checked word at tt, because the ring powered up at a later phase than in the first cut. The run now ends where the ring's own phase puts the second checked word (see Benches).
- A loop index written as `xdes$k.l$j` in a `meas` vector name was read as a variable `k.l`. It must be written `xdes{$k}.l$j`.
- The load register's dynamic slave lost 235 mV in a word at ff, 1.89 V and 95 C (18 mV at fast, which is cold), from subthreshold and junction leakage over the 16 ns hold. A weak keeper on the slave node now holds it to 10.6 mV there. The keeper costs four transistors a bit, and dropping the input inverter gives two back, so a deserialiser has 170 transistors instead of 152. In `wordmap` the kept cells cost about 5 % more CPU time than the slim ones (78 s against 74 s at fast under the same load).
- The stand-in slicers first changed 200 ps after the source edge of their sck, which put their midpoint only about 80 ps after the sck crossing, since the bench's sck drivers take 110 to 175 ps. They now sit at the measured slicer delays from the sck crossing.

We did not run the whole lane with the slim cells, and no mismatch run was made on the word path.

## Cost of div5_start

The run described under Bench run time read from 10 ns and ended at 44 ns. Two p0 rises (about 4.3 ns) take every ring out of its unused states, so the read now starts at 7.2 ns. That lies after the p0 fall at 5.9 ns, which retimes ld1 and ld2 from the state of the second rise, and before the first output of the third rise (7.77 ns at fast, the earliest edge read). The second wclk rise after 7.2 ns then follows the twelfth p0 rise at the latest, at 36.90 ns at slow, and the run ends at 38 ns. A ring still in an unused state at 7.2 ns counts as a start failure. With the read moved to 2 ns as a test, state 5 (in 010 there) failed and the failure count read 1. The deck also uses KLU now. At tt KLU alone printed every figure and start-state line unchanged and cut the analysis time from 41 to 34 s.

The transient points at tt fell from 2341 to 2026 (8024 to 6943 Newton iterations). Back to back at tt (load 11 on 8 cores), the old deck took 45.4 CPU s and the new one 31.2 s.

| Figure | tt before | tt after | slow after | fast after |
|---|---|---|---|---|
| div5_start_failures (of 8) | 0 | 0 | 0 | 0 |
| div5_ck_to_wclk_ps | 454.64 | 454.64 | 610.31 | 356.06 |
| op_nets_checked | 331 | 331 | 331 | 331 |
| CPU s (user + system) | 46.6 (load 14) | 29.0 (load 7) | 31.4 (load 7) | 34.7 (load 7) |

The slow and fast figures match the table under Bench run time, which came from the old deck. The start-state lines now read some rings one word earlier. The word period of states 5 to 7 reads 15.9996 or 15.9997 ns instead of 16.0004 ns, and the lags of states 1 to 3 and 5 to 7 moved by at most 0.4 ps, against tolerances of 100 to 400 ps. Runs (schematic): `signoff sim signoff/rx.toml div5_start --corner C`, before on commit c9f5fa2 (run `ref_div5_start`) and after on the working tree committed with this section (runs `new_div5_start_C`).

The aim of 25 CPU s a corner is not reached on this machine. The word check needs two wclk rises 16 ns apart after the rings have cleared, so about 31 ns of the 38 ns are read.
