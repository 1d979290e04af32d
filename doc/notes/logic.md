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
- At +-100 ppm the frequency settles near +-0.064 step a word. The integral register wanders with every vote, so it also keeps an average over about 256 words. Wherever the integral path is held (tap bursts, centring, idle, resume) the loop turns at that average, and the integral restarts from it on release.
- The sequencer can add one whole step a word (`command`) or one half step (`half_step`) to the accumulator. A half step moves the code at once and leaves minus a half step behind, so the mean phase moves by exactly half a step.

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
| 2 | acquire | CDR and thr-only LMS from its seed (DR4), the integral path held at zero until thr has settled | locked, at most 16384 words |
| 3 | adapt | 32 cycles of 64 words: CDR for 32 words, then pre and post together for 32 words with the proportional and integral paths held (DR5) | after 2048 words |
| 4 | centre | sweep, move to the middle, re-adapt, second sweep, offset (DR15, R4) | after the steps below, about 2,300 to 2,500 words |
| 5 | track | CDR with the offset and thr LMS, pre and post frozen | idle_req |
| 6 | idle | every code held, interpolator turning at the average frequency | idle_req low |
| 7 | resume | full-step proportional path, integral path held at the average, thr LMS (R5) | after RESUME words (64), or idle_req |
| 9 | failed in trim | a slicer's output did not change sign, or time-out | run cleared |
| A | failed in acquire | no lock within 16384 words | run cleared |
| C | failed in centre | no phase of the sweep passed | run cleared |

In a failed state every code is held, the interpolator does not turn and cal is low. Track and idle are steady states with no time-out. Adapt and centre are bounded by their own word counts.

Lock in acquire is tested only once thr has settled, which is when it has turned back 4 times or has not moved for 256 words (at a rail). Lock is then two consecutive windows of 256 valid words whose net phase votes sum to within the LOCK register (48).

In adapt, pre and post adapt only in the bursts, with both paths of the loop held, and the CDR runs alone in between. If post adapted with the loop free, it would null the detector's post term while the loop kept the two terms equal, so the loop would walk early until the pre term was zero too (DR5). With both taps moving in the same held bursts, each nulls its own term at the same phase and the detector's balance there does not change.

Centring holds the proportional path and turns at the average frequency throughout. The sweep sets thr to the adapted level times CENTRE fraction/16 (5/16 after reset). A probe moves the code to an offset from the sweep's start code, one step a word, lets 4 words settle and counts hits over the next 64 words. It passes with no more hits than the CENTRE hit limit (0 after reset).

1. Offset 0 is probed first. If it fails, the sequencer stops in status C.
2. The late edge of the passing range is found by bisection between 0 and one code beyond the half range (20 after reset), then the early edge in the same way. That takes 5 probes a side, about 800 words in all. CENTRE_SPAN keeps the two edges.
3. The code moves to the middle of the two edges, with a half step when their sum is odd.
4. thr returns to its adapted value, and pre and post adapt together for 512 words with the proportional path still held.
5. Steps 1 to 3 run again from the new code, because the re-adapted taps move the eye's centre (by about 60 ps on the half-skin line of the logic bench).
6. The net phase votes of the next 256 valid words are summed, and the offset register is loaded with their negative, so the detector's mean is zero at the centre when the loop is released into track.

Every held word lets the phase drift by the error of the average frequency and by the interpolator's INL, so the edges are found by bisection. A full scan of 41 codes would hold the loop for about 2,800 words.

After idle, resume moves the code one whole step each word by the sign of the net vote, and in the CTRL default direction when the votes balance, for RESUME words. The integral path stays at the average frequency during resume, because the full-step votes are far larger than track's. Track's gains then return.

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
| 0x09 | CENTRE | read, write | 0x0145 | bits 3-0 threshold fraction in 16ths, 8-4 half range in codes, 15-9 hits allowed |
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
| `make rtl-synth` (Yosys 0.69, read_slang, `synth -top rx_logic`) | 6300 generic cells, 620 flops, no latch |
| `signoff sim signoff/rx.toml reset --corner tt` (Icarus 13, no analog corner) | unknown_output_bits = 0 |
| tests/test_logic_units.py (cocotb 2.1 on Icarus) | 20 cases pass: PRBS7 checker 3, trim 3, loop filter 7, detector 2, sequencer 2, registers 3 |
| tests/test_reset_bench.py | 16 cases pass |
| `signoff sim signoff/rx.toml logic --corner tt` (Verilator 5.046, cocotb 2.1, plant on the synthetic record) | failures = 2, cases = 12 |
| tests/test_logic_bench.py | 9 cases pass |

The `reset` bench samples all 85 output bits once before the first clock edge with rst_n low, after each of four clock edges in reset, and at 128 words after release, with every input driven and the register address stepping through all 64 addresses. Because every flop resets asynchronously the outputs must be known in reset too, and they are counted there. A planted unknown on the tap_pre reset (in the unit test) reads 40.

The unit tests use behavioural stand-ins in Python. The trim cases search five comparators with offsets of -62 to +45 mV at 2.4 mV a code and must land exactly on the largest code whose output stays low, within one code with 0.5 mV rms noise, and end in the failure mask 0b10010 for offsets of +100 and -100 mV. The PRBS7 cases count seven planted errors in four words exactly, drop and regain sync on a burst, and never sync on words with their bit order reversed. The loop filter cases check a sixteenth of a step a vote over 160 words (10 steps), the quarter-step clip, the reversed sense, full step with its default direction, the hold, a commanded slew on top of 0.3 step a word whose three excess steps must come out later, and two half steps that make exactly one step. The detector cases compare 600 random words with the formulas written in +-1 arithmetic, beside four cases worked by hand. The sequencer cases bring the sequencer to centring with steady votes and follow the code from its step commands on an eye without noise. Both sweeps must find the edges exactly and leave the code on the middle of an odd span (-3.5 steps for an eye from -13 to +6), and an eye that does not contain the start code must end in status C. The register cases read all 64 addresses in the reset state, write two patterns to every writable register, and check that trim starts with cal high, thr at 0 and the seeds on pre and post.

We also ran the logic on the model's plant in private cocotb runs (not project figures) that print the codes and the plant's sampling phase every 32 to 128 words. The traces quoted under Problems met come from them. No logic bench on the corners' records has been run.

## Closed-loop bench

The command bench `logic` (`benches/logic_bench.py`) builds `rx_logic` with Verilator 5.046 and runs the cases of `tests/logic/bench_cases.py` in cocotb 2.1. Every word clock the testbench reads the logic's codes, calls the model's plant once (`model/plant.py`, latency 2 words, noise and 5 ps rms jitter on), and drives the word and error inputs from its answer. The plant takes binary interpolator codes, so the testbench decodes pi_code from Gray code first, as the interpolator does. The sequencer's phase register starts at 0 after reset, so a case that starts from another code adds that code to the logic's code before the plant sees it. MAIN is written after reset to the byte whose output at the held main cursor equals the threshold DAC's mid-range value (code 32), and everything else keeps its reset value.

The plant runs on the synthetic single-pole record of `model/blocks.py`, with clean blocks and no corner's figures in it, because no bench builds a block record from the tt block simulations yet. The bench prints this on its first line. Setting `LOGIC_BENCH_RECORD` to a block record file puts a corner's figures under every case. The DR15 case builds its own channels: a matched 0.4 m line with 16 dB of loss at 625 MHz, all of it from skin effect or half of it, fitted by `model.channel.fit` (scikit-rf) with a FEXT term 30 dB down, behind a CTLE of one zero (210 MHz) and two poles (950 MHz, 2.4 GHz) with about 8 dB of peaking. That front end is written for the bench and is not the CTLE's measured response.

The bench prints one line per check, `failures` (failed checks, a case that left no result counts as one) and `cases` (cases that reported). A case that misses stays in and is counted. Seeds are fixed. The whole bench took 180 to 240 CPU s in our runs, about half of it in the DR5 case. The statistical eye of the DR15 case uses 7 near bits, a 100 uV grid and an 8 ps phase step, because at the model's defaults one phase costs 0.3 CPU s on a line fit.

| Case | What is checked | Result (synthetic record, +-100 ppm as given, run of the logic as it stands) |
|---|---|---|
| registers | all 64 addresses read their reset values with run cleared, two patterns written to every writable register read back, ID is read-only | pass |
| trim | offsets of +31, -46, +12, -21 and +40 mV and a 4 mV pedestal: every trim within 1 code of the code that nulls its whole path, status 2 after trim, cal high with thr 0, the pre and post seeds and pi held during trim (R3) | pass, codes 17, 49, 25, 39, 13 against 18, 50, 25, 39, 14 |
| trim_fails | +100 mV on d1, beyond the trim range: status 9, failed-trim mask 0b00010, every code held and cal low for 1,000 words | pass |
| lock_plus_100ppm | lock within acquire's time-out, track reached, FREQUENCY averaged over 512 reads within 10 % of 0.064 step a word, PRBS7 error-free over 2,048 words of track, and the track phase within 2 steps of the centre that the sweep chose, through re-adapt and the offset load (R4) | pass, lock after 1,830 words, +0.0633 step a word, 0 errors, -0.51 steps from the centre |
| lock_minus_100ppm | the same at -100 ppm | pass, lock after 1,817 words, -0.0637 step a word, 0 errors, -0.59 steps from the centre |
| taps | pre and post in track within 4 codes of the point where the sign-sign votes of pre and post balance on the model at the settled phase | pass, pre 0 and post -14 against -1 and -16 |
| idle_resume | 100 us of idle at +100 ppm: status 6 and every code but pi held, then back in track and PRBS7 error-free over 2,000 words from 2 us after release | pass, 0 errors in 2,005 words; the phase moved 70 ps in idle |
| dr4_acquire | lock within acquire's time-out from thr seeds 0 and 63 and codes 0, 32, 64 and 96, at +100 and -100 ppm (16 runs) | pass, lock after 1,563 to 1,937 words of acquire |
| dr5_adapt | 20 seeds at +100 and 20 at -100 ppm: the lock phase (mean of 64 words) moves under 2 steps from the start to the end of adapt, and no tap ends at a rail | pass, largest move 1.59 steps over 40 runs |
| dr15_centre | hmargin at the phase the logic settles on within 0.02 UI of the best-phase figure, with the logic's codes and the locked-phase histogram of 2,048 words, skin-only and half-skin fits | skin only passes (0.266 UI against 0.280 UI, phase -98 ps from the held pulse peak, pre -9, post -21); half skin misses (0.232 UI against 0.297 UI, phase -81 ps, pre -72, post -17), because track settles at the edge of the range where the detector is saturated |
| r1_idle_pair | K28.5 D16.2 as data at the four alignments (codes 0, 32, 64, 96), +100 ppm: lock, frequency within 10 %, mean phase within 0.25 UI of the held pulse peak | pass, -4 to +11 ps from the peak |
| dr2_word_map | deserialisers 1 and 2 swapped: the checker counts errors or never syncs, no lock is declared and acquire ends in status A | miss on the last check: trim ends in status 9 with d1 and d2 failed, before acquire; 2,688 checker errors, no lock declared (see below) |

The bench's own measurements have unit tests (`tests/test_logic_bench.py`): Gray decoding of all 128 codes, the deserialiser swap, the phase mean across the wrap, the best-phase margin with unequal values in both orders and mirrored, the sign-sign balance point on a pulse with a known 30 mV post-cursor (post at -38 for main at 127) and on its mirror with a pre-cursor, the line loss at 625 MHz, and garbled, empty or missing results, which must count as failures or stop the bench.

### Permuted word map (DR2)

With deserialisers 1 and 2 swapped, word bits 4j+1 and 4j+2 trade places. Trim then counts slicer 2's decisions while it searches trim_d1, and slicer 1's while it searches trim_d2. The two searches run at once, so each one steers the code that the other reads. With zero offsets the first majority at code 32 is decided by noise for both. When the two first decisions agree, the searches settle together at 31 or 32 and trim passes. When they disagree, one search is pushed to 0 and the other to 63. The bits that the logic takes for slicer 1 are then high at code 0, and those for slicer 2 low at code 63, which is exactly what a slicer with an offset beyond the trim range shows, and the range check must report both (status 9, mask 0b00110).

We ran trim alone with the swap on ten plant seeds (a private run on the synthetic record, not a project figure). Seven passed with codes 31 or 32, and three failed with d1 at 0 and d2 at 63. The case's seed is of the failing kind. A trim that searched one slicer at a time would fail at every seed, because the searched slicer's bits would never follow its code.

When trim does pass, acquire cannot lock. The detector pairs each error sample with d(k+2) in place of d(k+1), its mean has no zero near the eye, and the integral path runs to its clamp. In a private run with the swap applied only from acquire on, the logic ended in status A after 16,385 words with no lock declared and the frequency at one step a word.

The check asks for acquire to end in status A. For that, trim must pass, and at this seed it can pass only if it ignores a slicer whose decisions do not follow its own code. The architecture requires trim to fail in that case (Logic section: trim fails when a slicer's output does not change sign across the trim range). No correct logic can therefore meet the check as written at this seed. It is met only when the noise of the first trial happens to let the two searches agree. The logic does fail on the permuted map, with status 9 and a mask naming d1 and d2, which is what the design review's DR2 test asks for ("a logic case with the map permuted must fail"). The check is left as it is and stays a counted miss until it is reviewed.

The logic fault `faults/logic_mm_sign.patch` takes d(k+1) for d(k-1) in the phase vote, which negates it. It still applies to the logic as it stands. On a copy with the patch the bench counted 12 failures against 2 on the clean tree. Lock was still declared at +-100 ppm, while the loop slipped cycles in track (211 and 203 checker errors), the taps ran away (pre -39, post -30), one DR4 run and both DR15 fits failed in acquire or centre, and one R1 alignment learned -0.93 step a word.

## Problems met

- **Lock never found.** The lock window compared a signed sum against an unsigned limit, so every negative sum failed. The bound is now a signed value.
- **Centring did not step.** The sweep advanced its cursor but gave no step command, so the code moved down by the half range and then down again on the way back. The last word of each count now steps the code.
- **Offset too coarse.** With the offset in sixteenths of a vote, the mean at the centre of the synthetic record rounded to 1, and the loop slid back to the detector's own zero in track. The offset is now in 1/256 vote.
- **Drift while held.** Holding the integral register froze its momentary value, which wanders with every vote. At -100 ppm the phase drifted 280 ps while pre re-adapted, and pre ran to -111. A held loop now turns at the average frequency.
- **Phase and post walked in track.** With post adapting in track, one -100 ppm run on the synthetic record moved the phase by 675 ps in 1,000 words while post grew from -13 at the start of track to -75, and the checker counted 433 errors in idle. This is the walk of DR5 with post in place of pre, since a single-pole pulse gives the detector little pre-cursor to anchor on. Post is now frozen in track and resume.
- **thr at a rail.** With the main tap at 127 on the synthetic record, thr sat at 63 and never turned back, so lock was never tested. thr also counts as settled after 256 words without a move.
- **Lock walked in adapt (DR5).** On the synthetic record the lock phase moved earlier by 2.2 to 13.9 steps over adapt in 21 of 40 runs. Post adapted while the loop was free, so it nulled the detector's post term and the loop followed until the pre term was zero too, which on a single-pole pulse is far before the lock point. The pre bursts then found nothing to correct. Pre and post now adapt together in 32-word bursts with the loop held, and the CDR runs alone in the 32 words between. The largest move over the 40 runs is now 1.59 steps.
- **Integral runaway in acquire.** In 7 of 20 seeds at -100 ppm the integral register ran to its clamp of one step a word early in acquire and never came back, so acquire ended in status A. The trace showed the frequency first going to +0.04 step a word in the first 128 words, while thr was still far from its level and the votes carried no phase information (DR4). From there the slipping loop pushed it on outwards. The integral path is now held at zero until thr has settled, and the loop pulls in from there. All 40 DR5 runs and all 16 DR4 runs lock, after 1,563 to 1,937 words of acquire in the DR4 case.
- **Resume left the frequency wrong.** In resume the integral path kept integrating the full-step votes, which are far larger than track's, and after 64 words the frequency was about 0.2 step a word, so track slipped cycles and the checker counted 444 errors. The integral path is now held at the average in resume. The phase had also walked to 337 ps after the peak in track before idle, with post at -69 out of adapt. With the changes above the idle_resume case counts no error, and idle moved the phase by 70 ps.
- **Centring missed the eye's middle (DR15, open).** On the DR15 lines the old sweep settled 0.06 UI short of the best phase on the skin-only fit, and the half-skin fit never locked in acquire. Four causes were found in private traces. The sweep of +-8 codes did not reach the far edge of the eye, which lay about 20 codes from the lock point on the skin-only line (lock about +100 ps, edge about -400 ps from the held pulse peak). In the model's statistical eye with the logic's codes, the middle of the hit count at half the adapted level lay 10 to 40 ps from the middle of the 1e-12 eye at the data threshold. A held loop drifted 1 to 2 steps over the 1,200 words of the sweep and the 1,024 of re-adapt, as its average frequency was 0.6 to 2 % off and the interpolator's INL passed by. The re-adapted taps moved the eye's middle by about 60 ps on the half-skin line. The sweep now bisects each edge with a half range of 20 codes at 5/16 of the level, re-adapt takes 512 words, and a second sweep after re-adapt moves the code to the new middle. Skin only now passes (0.266 UI against 0.280 UI). Half skin settles 0.065 UI short (0.232 UI against 0.297 UI).

  We traced the half-skin run again and measured the plant open loop at fixed codes (main 106, pre -72, post -17, thr adapting at each code, 0 ppm). Two causes remain, and they add up.

  - The hit count at 5/16 of the level passes from about -260 to +165 ps, so its middle lies near -50 ps, while the 1e-12 eye of the same codes is widest at -25 ps. The second sweep put the code at -57 ps. At 3/16 and 2/16 the hit count's middle moves to about -35 ps.
  - The taps were re-adapted at the first sweep's middle (-150 ps), so the detector's zero lies there. The detector's mean leaves its linear range about 50 ps either side of that zero and stays within 3 % of its largest value (1.28 votes a word) from -75 ps to +300 ps. The offset count at -60 ps read -1.21, and track then settled where the mean is -1.21 at the early end of that plateau (-81 ps). No offset can hold a phase inside the plateau.

  The miss therefore needs taps whose detector zero lies near the final centre, or a detector that keeps its gain there. We tried the following in copies of the logic. None is in the logic, because each either misses DR15 or makes the taps case miss.

  | Attempt | Half skin (settled, best) | Skin only (settled, best) | Whole bench |
  |---|---|---|---|
  | thr dithered over thr +- thr/2 in five levels, one a word, from the offset count on, offset over 512 words | 0.203, 0.263 UI | 0.165, 0.219 UI | not run |
  | centring fraction 3/16 | 0.261, 0.300 UI | 0.260, 0.274 UI | 3 failures, taps misses (pre -47, post -7 against -81, -8 at +80 ps) |
  | 3/16 and thr dithered over thr +- thr/4 | 0.257, 0.281 UI | 0.234, 0.258 UI | not run |
  | three sweeps with two re-adapts of 384 words and 36-word counts, at 5/16 | 0.279, 0.324 UI | not run | not run |
  | the same at 3/16 | 0.324, 0.326 UI (+0 ps, pre -80, post 6) | 0.270, 0.282 UI | 2 failures, taps misses (pre -62, post -8 against -91, -10 at +84 ps) |
  | the same with re-adapts of 512 words | as above | as above | 2 failures, taps misses (pre -68, post -8 against -109, -10 at +97 ps) |

  The dither makes the detector's mean linear from -200 to +77 ps on the half-skin line, but it makes every vote random where the undithered detector was near certain, so track wandered 24 ps rms against 13 ps and both best-phase figures fell. Three sweeps at 3/16 hold the half-skin centre (the offset count reads 0.98 votes a word, inside the linear range), because each re-adapt moves the detector's zero towards the eye's middle. On the synthetic record the same steps move the track phase to +84 ps from the held pulse peak. The pre-cursor there wants pre near -91, and the sign-sign re-adapt does not slew that far, so pre ends 23 to 41 codes short of its balance point. A re-adapt after the last move, and re-adapts long enough to converge, would serve both cases, but they do not fit in the lock cases' 3,000 words for centring.
- **Sweep anchored on the loop.** We tried a sweep that returned to the loop's lock point after every probe and ran the loop there for 16 words, which removes the held drift. It raises thr to the adapted level between probes, and the logic bench finds the start of re-adapt as the first rise of thr in centre (R4 case), so that case then measured a move of 7 steps from the lock point, not from the centre. We kept the held sweep.
- **Second re-adapt.** Adding a re-adapt of 512 words after the second sweep gave the half-skin fit pre -87 and post +5 and moved the eye's middle again, so its shortfall grew to 0.10 UI. It is not in the logic.
- **Lock declared with the detector inverted.** With the phase vote negated (the logic fault) the lock windows still passed at +-100 ppm, because a loop that slips cycles also nets near zero votes over 256 words. The bench catches it through the learned frequency and the checker, not through the lock bit.
- **Icarus.** A non-blocking write to one bit of a packed array element with a variable index does not elaborate in Icarus 13, so the trim keeps its trials in an unpacked array. `checker` is a keyword and may not name an instance.

## Open points

- The plant takes pi_code as a binary code, while the logic puts out Gray code for pi (R2). The logic bench converts before it calls the plant.
- On the synthetic record the track phase wandered by up to 150 ps over 3,000 words after release, because the detector's mean hardly changes over a few steps there and the offset cannot pin the centre. On the half-skin line the same happens because the detector is near saturation at the centre. Holding the phase there needs either taps that null the detector at the centre without moving the eye, which the second re-adapt did not give, or a detector whose zero can be placed at the centre.
- The dr15_centre case misses on the half-skin fit by 0.045 UI beyond its limit (see Problems met for the cause and the attempts), and the dr2_word_map case misses on a check that the logic cannot meet at its seed (see above). Both are counted in the bench's failures.
- After reset the main tap is 127. On the synthetic record that puts the adapted threshold at its rail, so the logic bench sets MAIN from the model's figures.
- The logic bench's plant runs on the synthetic record until a bench builds the tt block record from its own block simulations.
- On the plant, whose phase table rises with the code, the logic locks with CTRL bit 1 clear and learns a positive frequency at +100 ppm, so the reset sense is right for any record the model accepts.
- The logic's OpenROAD flow is not built.
