# Training logic

## Design

`rx_logic` is synthesisable SystemVerilog on wclk, under `rtl/`, one module a file. Every flop resets asynchronously on rst_n low, and every output comes straight from a flop. The word and error inputs are registered once on entry, and the detector works on that registered word.

| Module | Contents |
|---|---|
| rx_logic | top, input and output registers, sign-magnitude conversion |
| rx_sequencer | states, time-outs, status, threshold sign, centring |
| rx_detector | per-word votes of the Mueller-Muller detector, of the LMS and the centring hits |
| rx_loop_filter | proportional and integral paths, fractional phase accumulator, Gray code register |
| rx_lms | sign-sign integrator, used for pre, post and the error threshold |
| rx_trim | binary search of the five slicer trims |
| rx_prbs7_gen, rx_prbs7_check | PRBS7 (x^7 + x^6 + 1) and its self-synchronising checker |
| rx_regs | register block |

The ports are those of the architecture's logic table, plus two.

| Port | Width | Direction | Meaning |
|---|---|---|---|
| cal | 1 | out | high during offset trim, isolates and ties the CTLE inputs (R3) |
| thr_sign | 1 | out | error-slicer threshold sign (eslicer `ds`), high for a negative threshold |

Tap outputs are sign and magnitude, bit 7 high for a negative weight, as the summer takes them. pi_code is the Gray code of the binary phase and is loaded into its own flops on the same edge as the phase (R2).

### Detector

Word bit i is serial bit i and error bit j is the error slicer's decision on serial bit 4j. For each error sample k = 4j we take d_k from word bit 4j, d_(k+1) from bit 4j+1 and d_(k-1) from bit 4j-1, or from bit 19 of the word before when j = 0. A sample is used when d_k has the threshold's sign (d_k = +1 for thr_sign low, d_k = -1 for thr_sign high). The error slicer compares against +thr or -thr, so sgn(e_k) is +1 when its output is high, for either sign. Per used sample:

- phase vote sgn(e_k)(d_(k-1) - d_(k+1))/2, in -1, 0, +1
- tap votes sgn(e_k) d_(k+1) (pre) and sgn(e_k) d_(k-1) (post), applied as c_j <- c_j - mu sgn(e_k) d_(k-j)
- threshold vote +1 when the sample lies beyond the threshold (err XOR thr_sign), else -1
- a centring hit when the sample lies inside the threshold

The sign turns every 16 words wherever the detector runs, so that samples of both polarities are used and every alignment of the K28.5 D16.2 idle pair gives phase information (R1). The first 4 words after a turn were sliced against the old sign and their votes are dropped. That guard covers a path of up to 3 words from a code change to the registered word (the plant's latency is 2).

### Loop filter

The net phase vote of a word (-5 to +5) and the detector offset make an error in units of 1/256 vote. The phase accumulator counts 1/2^20 step.

- Proportional path: kp/64 step a vote, kp from 0 to 16, 4 (a sixteenth of a step a vote) after reset. The contribution is clipped at a quarter step a word.
- Integral path: the frequency moves by ki/4096 step a word per vote, ki 2 after reset, and is added to the accumulator every word.
- The accumulator moves the code by at most one step a word. What a step leaves over stays in the accumulator, so neither the proportional fraction nor a clipped remainder is lost (DR7). It is bounded at four steps.
- A positive vote (sampling early) moves the code up. CTRL bit 1 reverses this if the interpolator's sense proves the other way.
- A word registered at edge n moves pi_code at edge n+1. On the plant, whose latency is 2 words, the loop delay is therefore 3 words from a code to the code it causes.
- At +-100 ppm the frequency settles near +-0.064 step a word. The integral register wanders with every vote, so it also keeps an average over about 256 words. Wherever the integral path is held (pre bursts, centring, idle) the loop turns at that average, and the integral restarts from it on release.

### Offset trim

Trim runs once after reset with cal high, the main tap at its register code, pre and post at their seed codes, thr at 0 and the interpolator code held (R3, DR9). All five slicers are searched together, from bit 5 down to bit 0, starting at code 32. Each trial waits 4 words and then counts the slicer's 80 decisions over 16 words. A bit is kept when the majority is low, because a higher code moves the slicer's threshold negative. After bit 0 one more count at the final codes decides the range check. A slicer fails when its search ends at code 63 (low at every code) or at code 0 while still high there. A failure ends in status 9 with the codes held, and STATUS bits 8 to 4 show which slicers failed.

### Sign-sign LMS

Each of pre, post and thr has an accumulator of net votes, and the code moves one step after 2^shift of them (16 after reset). A step that would pass a rail is dropped with its votes. Pre and post are held between -127 and +127, thr between 0 and 63.

### PRBS7 checker

Out of sync, the checker seeds its generator from the last seven bits of a word and is in sync after one word without error. In sync the generator runs on its own, so every wrong bit is counted once and never enters the prediction. A word with 6 or more wrong bits drops sync. The counter runs whenever the logic is enabled and not in trim, saturates at 65535, and is cleared by a write to its address.

## Sequencer

The sequencer leaves reset after 64 words when CTRL bit 0 (run) is set, which it is after reset. Clearing run returns it to reset, and setting it again starts a new bring-up with a new trim.

| Status | State | What runs | Ends |
|---|---|---|---|
| 0 | reset | seeds loaded into pre, post and thr, loop cleared, codes held | after 64 words |
| 1 | trim | binary search with cal high | at the search's end, at most 512 words |
| 2 | acquire | CDR (both paths) and thr-only LMS from its seed (DR4) | locked, at most 16384 words |
| 3 | adapt | 8 cycles of 256 words: CDR and post for 224 words, then pre for 32 words with the proportional and integral paths held (DR5) | after 2048 words |
| 4 | centre | sweep, move to the middle, re-adapt, offset (DR15, R4) | after the steps below, about 2,550 words |
| 5 | track | CDR with the offset and thr LMS, pre and post frozen | idle_req |
| 6 | idle | every code held, interpolator turning at the average frequency | idle_req low |
| 7 | resume | full-step proportional path and thr LMS (R5) | after RESUME words (64), or idle_req |
| 9 | failed in trim | a slicer's output did not change sign, or time-out | run cleared |
| A | failed in acquire | no lock within 16384 words | run cleared |
| C | failed in centre | no phase of the sweep passed | run cleared |

In a failed state every code is held, the interpolator does not turn and cal is low. Track and idle are steady states with no time-out. Adapt and centre are bounded by their own word counts.

Lock in acquire is tested only once thr has settled, which is when it has turned back 4 times or has not moved for 256 words (at a rail). Lock is then two consecutive windows of 256 valid words whose net phase votes sum to within the LOCK register (48).

Centring holds the proportional path, turns at the average frequency, and sets thr to the adapted level times CENTRE fraction/16 (half after reset):

1. The code is stepped down by the half range (8 codes after reset), one step a word.
2. At each code up to +8, 4 words settle and hits are counted over the next 64 words. A code passes with no more hits than the CENTRE hit limit (0). The first and last passing codes are kept in CENTRE_SPAN.
3. The code moves back to the middle of the first and last passing codes, rounded down.
4. thr returns to its adapted value, and pre and post adapt together for 1024 words with the proportional path still held.
5. The net phase votes of the next 256 valid words are summed, and the offset register is loaded with their negative, so the detector's mean is zero at the centre when the loop is released into track.

After idle, resume moves the code one whole step each word by the sign of the net vote, and in the CTRL default direction when the votes balance, for RESUME words. Track's gains then return.

## Register map

Registers are 16 bits at addresses 0x00 to 0x17, written on wclk when we is high. rdata is registered, so it shows the register that addr selected at the last edge. Unused addresses read 0.

| Address | Name | Access | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | ID | read | 0x4B01 | identifies the logic |
| 0x01 | CTRL | read, write | 0x0001 | bit 0 run, bit 1 reverse the phase sense, bit 2 full-step default direction (0 up, 1 down) |
| 0x02 | STATUS | read | 0x0000 | bits 3-0 status code, 8-4 failed trims (d0 to d3, e), 9 thr settled, 10 locked, 11 PRBS7 in sync |
| 0x03 | MAIN | read, write | 0x007F | main tap code, sign and magnitude |
| 0x04 | PRE_SEED | read, write | 0x0000 | pre seed, during trim and at the start of adapt |
| 0x05 | POST_SEED | read, write | 0x0000 | post seed, likewise |
| 0x06 | THR_SEED | read, write | 0x0018 | error threshold at the start of acquire |
| 0x07 | LOOP_GAIN | read, write | 0x0044 | bits 4-0 kp (1/64 step a vote, at most 16), bits 8-5 ki (1/4096 step a word per vote) |
| 0x08 | LMS_STEP | read, write | 0x0024 | bits 2-0 tap shift, bits 5-3 threshold shift (2^shift votes a code) |
| 0x09 | CENTRE | read, write | 0x0088 | bits 3-0 threshold fraction in 16ths, 7-4 half range in codes, 15-8 hits allowed |
| 0x0A | LOCK | read, write | 0x0030 | net votes allowed in a lock window |
| 0x0B | RESUME | read, write | 0x0040 | words of full-step proportional path after idle |
| 0x0C | PHASE | read | 0x0000 | binary interpolator code |
| 0x0D | FREQUENCY | read | 0x0000 | integral path, 1/16384 step a word, signed |
| 0x0E | OFFSET | read | 0x0000 | detector offset, 1/256 vote a word, signed |
| 0x0F | TAP_PRE | read | 0x0000 | pre code now |
| 0x10 | TAP_POST | read | 0x0000 | post code now |
| 0x11 | THRESHOLD | read | 0x0018 | bits 5-0 thr, bit 6 thr_sign |
| 0x12 | TRIM_D01 | read | 0x2020 | trim_d0 in bits 5-0, trim_d1 in bits 13-8 |
| 0x13 | TRIM_D23 | read | 0x2020 | trim_d2, trim_d3 |
| 0x14 | TRIM_E | read | 0x0020 | trim_e |
| 0x15 | PRBS_ERRORS | read, write clears | 0x0000 | PRBS7 bit errors |
| 0x16 | PRBS_WORDS | read, write clears | 0x0000 | words compared in sync |
| 0x17 | CENTRE_SPAN | read | 0x0000 | first (bits 7-0) and last (15-8) passing offset of the sweep, signed |

Read-only registers show their values in the sequencer's reset state, where thr already holds its seed.

## Checks and results

| Check | Result |
|---|---|
| `make rtl-lint` (Verilator 5.046, `--lint-only -Wall`) | no warning |
| `make rtl-synth` (Yosys 0.69, read_slang, `synth -top rx_logic`) | 6031 generic cells, 594 flops, no latch |
| `signoff sim signoff/rx.toml reset --corner tt` (Icarus 13, no analog corner) | unknown_output_bits = 0 |
| tests/test_logic_units.py (cocotb 2.1 on Icarus) | 17 cases pass: PRBS7 checker 3, trim 3, loop filter 6, detector 2, registers 3 |
| tests/test_reset_bench.py | 16 cases pass |
| `signoff sim signoff/rx.toml logic --corner tt` (Verilator 5.046, cocotb 2.1, plant on the synthetic record) | failures = 33, cases = 12 |
| tests/test_logic_bench.py | 9 cases pass |

The `reset` bench samples all 85 output bits once before the first clock edge with rst_n low, after each of four clock edges in reset, and at 128 words after release, with every input driven and the register address stepping through all 64 addresses. Because every flop resets asynchronously the outputs must be known in reset too, and they are counted there. A planted unknown on the tap_pre reset (in the unit test) reads 40.

The unit tests use behavioural stand-ins in Python. The trim cases search five comparators with offsets of -62 to +45 mV at 2.4 mV a code and must land exactly on the largest code whose output stays low, within one code with 0.5 mV rms noise, and end in the failure mask 0b10010 for offsets of +100 and -100 mV. The PRBS7 cases count seven planted errors in four words exactly, drop and regain sync on a burst, and never sync on words with their bit order reversed. The loop filter cases check a sixteenth of a step a vote over 160 words (10 steps), the quarter-step clip, the reversed sense, full step with its default direction, the hold, and a commanded slew on top of 0.3 step a word whose three excess steps must come out later. The detector cases compare 600 random words with the formulas written in +-1 arithmetic, beside four cases worked by hand. The register cases read all 64 addresses in the reset state, write two patterns to every writable register, and check that trim starts with cal high, thr at 0 and the seeds on pre and post.

We also ran the whole logic on the model's plant in cocotb as a private smoke test (not a project figure), with the plant's synthetic single-pole record (no corner), the main tap at 60 and 10,000 to 14,000 words. It went through trim (codes 31 and 32 for zero offsets), acquire, adapt, centre and track at +100 and -100 ppm, from thr seeds of 0, 24 and 63, and with the idle pair as data. With the logic as it stands, 3,000 words of idle moved the phase by 71 ps at +100 ppm and by 53 ps at -100 ppm, and the 400 words after resume had no checker error at either. Track at -100 ppm then counted 13 bit errors in the next 1,650 words, which the logic bench will have to explain. Over 6,250 words of idle at +100 ppm the phase did not move (1,602 ps before and after) in an earlier run. No logic bench on the corners' records has been run.

## Closed-loop bench

The command bench `logic` (`benches/logic_bench.py`) builds `rx_logic` with Verilator 5.046 and runs the cases of `tests/logic/bench_cases.py` in cocotb 2.1. Every word clock the testbench reads the logic's codes, calls the model's plant once (`model/plant.py`, latency 2 words, noise and 5 ps rms jitter on), and drives the word and error inputs from its answer. The plant takes binary interpolator codes, so the testbench decodes pi_code from Gray code first, as the interpolator does. The sequencer's phase register starts at 0 after reset, so a case that starts from another code adds that code to the logic's code before the plant sees it. MAIN is written after reset to the byte whose output at the held main cursor equals the threshold DAC's mid-range value (code 32), and everything else keeps its reset value.

The plant runs on the synthetic single-pole record of `model/blocks.py`, with clean blocks and no corner's figures in it, because no bench builds a block record from the tt block simulations yet. The bench prints this on its first line. Setting `LOGIC_BENCH_RECORD` to a block record file puts a corner's figures under every case. The DR15 case builds its own channels: a matched 0.4 m line with 16 dB of loss at 625 MHz, all of it from skin effect or half of it, fitted by `model.channel.fit` (scikit-rf) with a FEXT term 30 dB down, behind a CTLE of one zero (210 MHz) and two poles (950 MHz, 2.4 GHz) with about 8 dB of peaking. That front end is written for the bench and is not the CTLE's measured response.

The bench prints one line per check, `failures` (failed checks, a case that left no result counts as one) and `cases` (cases that reported). A case that misses stays in and is counted. Seeds are fixed. The whole bench took 237 to 268 CPU s in our runs, about 60 % of it in the DR5 case. The statistical eye of the DR15 case uses 7 near bits, a 100 uV grid and an 8 ps phase step, because at the model's defaults one phase costs 0.3 CPU s on a line fit.

| Case | What is checked | Result (synthetic record, +-100 ppm as given) |
|---|---|---|
| registers | all 64 addresses read their reset values with run cleared, two patterns written to every writable register read back, ID is read-only | pass |
| trim | offsets of +31, -46, +12, -21 and +40 mV and a 4 mV pedestal: every trim within 1 code of the code that nulls its whole path, status 2 after trim, cal high with thr 0, the pre and post seeds and pi held during trim (R3) | pass, codes 17, 49, 25, 39, 13 against 18, 50, 25, 39, 14 |
| trim_fails | +100 mV on d1, beyond the trim range: status 9, failed-trim mask 0b00010, every code held and cal low for 1,000 words | pass |
| lock_plus_100ppm | lock within acquire's time-out, track reached, FREQUENCY averaged over 512 reads within 10 % of 0.064 step a word, PRBS7 error-free over 2,048 words of track, and the track phase within 2 steps of the centre that the sweep chose, through re-adapt and the offset load (R4) | pass, lock after 1,470 words, +0.0624 step a word, 0 errors, +0.81 steps from the centre |
| lock_minus_100ppm | the same at -100 ppm | pass, lock after 1,540 words, -0.0650 step a word, 0 errors, +0.72 steps from the centre |
| taps | pre and post in track within 4 codes of the point where the sign-sign votes of pre and post balance on the model at the settled phase | pass, pre 0 and post -9 against -1 and -9 |
| idle_resume | 100 us of idle at +100 ppm: status 6 and every code but pi held, then back in track and PRBS7 error-free over 2,000 words from 2 us after release | miss, 444 errors in 1,766 words; the phase moved 320 ps in idle |
| dr4_acquire | lock within acquire's time-out from thr seeds 0 and 63 and codes 0, 32, 64 and 96, at +100 and -100 ppm (16 runs) | pass, lock after 1,281 to 1,613 words of acquire |
| dr5_adapt | 20 seeds at +100 and 20 at -100 ppm: the lock phase (mean of 64 words) moves under 2 steps from the start to the end of adapt, and no tap ends at a rail | miss, 28 of 40 runs: 21 moved earlier by 2.2 to 13.9 steps, and 7 at -100 ppm never locked (status A) |
| dr15_centre | hmargin at the phase the logic settles on within 0.02 UI of the best-phase figure, with the logic's codes and the locked-phase histogram of 2,048 words, skin-only and half-skin fits | miss, skin only 0.205 UI against 0.264 UI at the best phase; half skin never locked (status A) |
| r1_idle_pair | K28.5 D16.2 as data at the four alignments (codes 0, 32, 64, 96), +100 ppm: lock, frequency within 10 %, mean phase within 0.25 UI of the held pulse peak | pass, -28 to +2 ps from the peak |
| dr2_word_map | deserialisers 1 and 2 swapped: the checker counts errors or never syncs, no lock is declared and acquire ends in status A | miss on the last check: trim ends in status 9 with d1 and d2 failed, before acquire; 2,688 checker errors, no lock declared |

The bench's own measurements have unit tests (`tests/test_logic_bench.py`): Gray decoding of all 128 codes, the deserialiser swap, the phase mean across the wrap, the best-phase margin with unequal values in both orders and mirrored, the sign-sign balance point on a pulse with a known 30 mV post-cursor (post at -38 for main at 127) and on its mirror with a pre-cursor, the line loss at 625 MHz, and garbled, empty or missing results, which must count as failures or stop the bench.

In the dr2_word_map case the two swapped slicers' searches read each other's decisions, so they pull apart to codes 0 and 63 and the logic reports a failed trim. That is the logic flagging the permuted map, but the check as written asks for status A, so the case stays a miss until the check is reviewed.

The logic fault `faults/logic_mm_sign.patch` takes d(k+1) for d(k-1) in the phase vote, which negates it. On a copy with the patch the bench counted 55 failures against 33 on the clean tree. Lock was still declared at +-100 ppm, while the loop slipped cycles (PRBS7 errors in track, learned frequency -0.008 step a word at +100 ppm).

## Problems met

- **Lock never found.** The lock window compared a signed sum against an unsigned limit, so every negative sum failed. The bound is now a signed value.
- **Centring did not step.** The sweep advanced its cursor but gave no step command, so the code moved down by the half range and then down again on the way back. The last word of each count now steps the code.
- **Offset too coarse.** With the offset in sixteenths of a vote, the mean at the centre of the synthetic record rounded to 1, and the loop slid back to the detector's own zero in track. The offset is now in 1/256 vote.
- **Drift while held.** Holding the integral register froze its momentary value, which wanders with every vote. At -100 ppm the phase drifted 280 ps while pre re-adapted, and pre ran to -111. A held loop now turns at the average frequency.
- **Phase and post walked in track.** With post adapting in track, one -100 ppm run on the synthetic record moved the phase by 675 ps in 1,000 words while post grew from -13 at the start of track to -75, and the checker counted 433 errors in idle. This is the walk of DR5 with post in place of pre, since a single-pole pulse gives the detector little pre-cursor to anchor on. Post is now frozen in track and resume.
- **thr at a rail.** With the main tap at 127 on the synthetic record, thr sat at 63 and never turned back, so lock was never tested. thr also counts as settled after 256 words without a move.
- **Lock walks in adapt (DR5, open).** On the synthetic record the lock phase moved earlier by 2.2 to 13.9 steps over adapt in 21 of 40 runs, as post took out the post-cursor that anchors the detector on a single-pole pulse. The logic bench's dr5_adapt case shows it. No fix is in the logic yet.
- **Integral runaway in acquire (open).** In 7 of 20 seeds at -100 ppm the integral register ran to its clamp of one step a word early in acquire, and the code then turned at that rate for the rest of the 16,384 words without lock. The lock test never passed, so acquire ended in status A.
- **Resume leaves the frequency wrong (open).** In resume the integral path keeps integrating the full-step votes. In the idle_resume case the phase had walked to 337 ps after the held pulse peak in track (post at -69), idle moved it a further 480 ps, and resume then stepped the code down for all 64 words, so track slipped cycles at about 0.2 step a word and the checker counted 444 errors. Holding the integral path in resume, and the walk in track, are for the logic's next revision.
- **Lock declared with the detector inverted.** With the phase vote negated (the logic fault) the lock windows still passed at +-100 ppm, because a loop that slips cycles also nets near zero votes over 256 words. The bench catches it through the learned frequency and the checker, not through the lock bit.
- **Icarus.** A non-blocking write to one bit of a packed array element with a variable index does not elaborate in Icarus 13, so the trim keeps its trials in an unpacked array. `checker` is a keyword and may not name an instance.

## Open points

- The plant takes pi_code as a binary code, while the logic puts out Gray code for pi (R2). The logic bench converts before it calls the plant.
- On the synthetic record the track phase wandered by up to 150 ps over 3,000 words after release, because the detector's mean hardly changes over a few steps there and the offset cannot pin the centre. Whether this holds on the corners' records is for the logic bench.
- After reset the main tap is 127. On the synthetic record that puts the adapted threshold at its rail, so the logic bench sets MAIN from the model's figures.
- The logic bench's plant runs on the synthetic record until a bench builds the tt block record from its own block simulations.
- On the plant, whose phase table rises with the code, the logic locks with CTRL bit 1 clear and learns a positive frequency at +100 ppm, so the reset sense is right for any record the model accepts.
- The logic's OpenROAD flow is not built.
