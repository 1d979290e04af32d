Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Each finding below was shown with a failing case. The first table holds the findings of the first review (DR1 to DR15), the second those of a second reading of the plan (R1 to R5), the third those of a reading of the first transistor lane's netlists, waveforms and measurement code (L1 to L16), and the fourth those of a reading of the trained lane (T1 to T10). Severity is *binding* where the case fails a row of the specification, *margin* where it costs margin that no row sees, and *plan* where it changes a block's interface.

A finding is *covered* once the named test or run exists and passes, *open* where the test exists and misses, and *not built* where the part it needs does not exist yet. The status column says which.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR1
     - The channel fit drops the line delay, so codes found on the model sample the transistor lane at (delay mod 800 ps) from the lock point.
     - binding
     - The fit puts the delay back. Lane and model share one timing origin (bit 0's edge centre and the rise of ci_p at a multiple of 3.2 ns). Codes come from a 0 ppm search.
     - lane bench, row ``eye_centre_distance`` (middle of the lane's eye on its held samples against the mean instant at which the slices sampled), at most 50 ps; rows ``model_instant`` and ``model_eye_edges`` (T2)
     - see the results table for the three rows at tt, slow and fast
   * - DR2
     - Loads derived from wclk put word bits in swapped pairs.
     - binding
     - Load edges chosen so that word bit i is serial bit i, slicer 0's decision is bit 0, and error bit j sits beside word bit 4j.
     - ``wordmap`` at tt, slow and fast (div5 and five deser5 on a known pattern, stand-in slicers at the real slicer delays). Logic bench case ``dr2_word_map`` with two deserialiser outputs swapped.
     - wordmap covered at tt, slow and fast (schematic). The logic case is a listed miss: the swapped slicers' trim searches read each other's slicer and part (codes 0 and 63 at the bench's seed), so the logic stops in trim failure (status 9) with d1 and d2 flagged, where the case asks for the acquire failure (status A); the logic notes show that status A follows only when the noise lets the two searches agree (3 of 10 seeds failed trim in a private run)
   * - DR3
     - A DC-coupled bench sets the input common mode, or a stiff vcm sinks the bench's current.
     - binding
     - The module's 100 nF coupling capacitors are part of the channel model, and rx_term's divider sets the common mode.
     - lane bench, ``ctle_input_cm_v``, ``vcm_v`` and ``bench_dc_current_ua``
     - covered at tt, slow and fast: the lane bench fails when vcm or the pads sit more than 10 mV off 2/7 of vdd; CTLE input common mode 0.514 V at tt, DC bench current -0.6 uA
   * - DR4
     - Acquire ran the phase detector with the threshold at zero, so it had no phase information.
     - binding
     - Acquire adapts the threshold from a register seed before lock is tested.
     - logic bench case ``dr4_acquire``: thr at 0 and at full scale, codes 0, 32, 64 and 96, +-100 ppm
     - covered on the plant's synthetic record: 16 of 16 lock. Not yet on figures from tt block simulations
   * - DR5
     - Pre and post LMS null the detector's terms, so the phase walked during adapt.
     - binding
     - Pre adapts only in bursts with the proportional path held. Adapt is bounded by a word count.
     - logic bench case ``dr5_adapt``: longest adapt, 20 seeds, +-100 ppm
     - covered: adapt is 32 cycles of 32 words of CDR alone and 32 words of pre and post together with both loop paths held, and the integral path waits in acquire until thr has settled; all 40 runs lock and the largest move over adapt is 1.59 steps (synthetic record). Post no longer adapts beside the CDR, which the plan allowed, because post then nulled the detector's post term and the loop followed it early
   * - DR6
     - Track windows overlapped, sharing charge between the slice that samples and the next one.
     - binding
     - Only the rising edge of each track pulse is delayed. The sampling edge stays on the undelayed path.
     - ``th_quad_gap`` at tt, slow and fast: ``gap_ps`` and ``sample_error_mv``
     - covered: gap 141.5 ps at tt, 196.4 ps at slow, 113.7 ps at fast, sampled error under 4.6 mV with the real summers as load (schematic)
   * - DR7
     - A one-step proportional path dithered at 34 to 50 ps rms, and the clamp biased the learned frequency.
     - binding
     - Proportional gain of a quarter step per word or less through a fractional accumulator, carried remainders, sine-shaped interpolator weights.
     - ``pi_phase`` (INL and DNL) for the weights; the loop filter's unit cases and the logic bench's lock cases; hmargin from the plant's locked-phase histogram (model)
     - covered in the model: the logic trains on each corner's record and hmargin from its locked-phase histograms at +-100 ppm is 0.281, 0.274 and 0.254 UI at tt, slow and fast (model bench in the ``.ci/run`` of 8f3e8a8, schematic records). Interpolator INL still misses at slow and fast (0.92 LSB each, listed)
   * - DR8
     - Model and transistor eye heights were measured differently.
     - binding
     - The model replays the lane's window without noise and is measured with the lane's own eye-height code.
     - the model's replay of the lane window through the lane's own eye-height code
     - covered: the lane bench replays its window at the lane's own sampling instants and measures it with the lane's eye code, 220.4 mV against 225.6 mV at tt (2.3 %, private tt run of the bench's functions on the tt block runs); slow and fast in the README
   * - DR9
     - Trim with the taps at zero left the follower and Gilbert offsets untrimmed.
     - margin
     - Trim runs with the main tap at its code and the CTLE's input gates tied together by cal (see R3).
     - ``ctle_tran`` (cal isolates the pads and nulls the input). The mismatch run of the whole path through the trim is not built.
     - cal covered (``ctle_tran``); the trim covered in the logic bench on the plant; the mismatch run of the whole path through the trim is not built
   * - DR10
     - Skewed interpolator code bits gave large phase glitches.
     - margin
     - pi registers its Gray-coded code on its own output clock in two stages and decodes it there (see R2).
     - ``pi_step``: extra and missing edges and the largest displacement over every carry
     - covered at tt, slow and fast: no extra or missing edge over about 204 edges (schematic)
   * - DR11
     - A trim current fixed while gm falls with temperature left a cold trim off when hot.
     - margin
     - The trim step tracks the slicer's own tail.
     - ``slicer_dc`` trim step at each corner. The trim-cold, measure-hot mismatch deck is not built.
     - covered by the ``slicer`` mismatch deck, trimmed at -20 C and measured at 95 C and the reverse: 4.15 mV worst of 30 samples
   * - DR12
     - A start at a bit level leaves a skin-effect tail for about 1,000 UI.
     - binding
     - Sources start at their mean, and the settling window is the bit after which the fitted pulse's tail sums to under 1 mV.
     - lane bench, ``settling_bits``; ``make lane508`` (eye over the first and last 127 of 508 compared bits)
     - the settling window is in the results table (94 bits at tt). ``make lane508`` prints the eye over the first and last 127 compared bits, but has not been run
   * - DR13
     - The noise budget counted only the 1 mV at the input.
     - margin
     - The receiver's own noise is added in the model. The CTLE and summer have noise limits and the main tap a gain of at least 1.5.
     - ``ctle_noise``, ``summer_tap`` (main gain), ``th_quad_noise``, ``slicer_noise``; the model refers the receiver's noise to the pads
     - the model bench prints the receiver's noise referred to the pads from each corner's record: 537, 647 and 576 uV rms at tt, slow and fast with the trained main tap (1.14, 1.19 and 1.15 mV with the specification's 1 mV), the summer's share the largest; summer noise still misses its 0.7 mV (listed)
   * - DR14
     - 127 bits show each slicer only 32 patterns.
     - binding
     - The lane compares 508 bits.
     - lane bench, ``bits_checked``; ``make lane508``
     - open: CI compares 127 bits at tt, slow and fast; ``make lane508`` compares 508 but has not been run
   * - DR15
     - Mueller-Müller locks late on a tail-heavy pulse and frozen pre keeps it there.
     - binding
     - A centring step sweeps the detector's offset after adapt.
     - logic bench case ``dr15_centre`` with skin-only and half-skin fits
     - open: skin-only settles at 0.266 UI against 0.280 UI best (met), half skin at 0.232 UI against 0.297 UI (synthetic CTLE response). The sweep finds each edge by bisection at 5/16 of the adapted threshold with the loop held, lands on the middle with a half step, re-adapts and sweeps again before the offset is loaded. On the half-skin line the detector is saturated from -75 to +300 ps around the taps' zero, so track settles at the early end of that range. Six variants (threshold dither, a 3/16 fraction, three sweeps) are in the logic notes. Three sweeps at 3/16 met both fits but made the taps case miss. The sweep's half range is 20 codes against the plan's 8, because 8 did not reach the far edge of the eye

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The 8b/10b idle pair repeats every 20 bits, so at three of four alignments the error slicer sees only samples whose neighbours are equal and the detector coasts.
     - binding
     - The error threshold gets a sign bit (eslicer port ``ds``, ``thr_sign`` at the lane) so that samples with d_k = -1 are used too. The logic alternates its polarity.
     - ``slicer_eslicer`` (threshold of both signs); logic bench case ``r1_idle_pair`` at four alignments
     - covered: threshold +242 and -219 mV at the top code at tt, and the idle pair locks at all four alignments on the plant
   * - R2
     - A binary code captured half-changed on a carry (63 to 64) jumps the phase by about 2 UI.
     - margin
     - pi_code is Gray coded and pi registers it in two stages before decoding.
     - ``pi_step`` across every carry with skewed bits
     - covered at tt, slow and fast by ``pi_step``
   * - R3
     - cal shorting the CTLE outputs hides the CTLE's own offset from the trim.
     - margin
     - cal opens series switches between the pads and the CTLE gates and ties the gates together, so the trim sees the CTLE's offset. Pre and post sit at seed codes during trim (logic).
     - ``ctle_tran`` (cal isolation); logic bench case ``trim`` (cal, thr 0 and seed codes held during trim)
     - covered
   * - R4
     - Re-adapting pre after centring moves the phase away from the centre.
     - binding
     - Hold the proportional path during re-adaptation and load the detector's offset register with its mean output before release.
     - logic bench lock cases
     - covered: the track phase lies +0.81 and +0.72 steps from the centre the sweep chose
   * - R5
     - The resume bench starts near lock, never from the detector's unstable zero.
     - binding
     - A full-step proportional path for a fixed count of words after idle, with a default direction, and resume taken over starting phases across a UI.
     - model bench ``resume_ns``; logic bench case ``idle_resume``
     - open: resume holds the integral path at the average frequency, and the idle case counts 0 errors in 2,005 words after resume (synthetic record); the model bench trains the logic at every corner but does not run idle and resume yet

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - The bit compare took the lag with fewest errors over a record one PRBS7 period longer than the window, so 32 errors inside the window read as 0.
     - binding
     - Each word's place in the serial stream comes from timing: its bit 19 is the decision of the sck3 edge 11.7 ns before the wclk rise that captured it, labelled by the sampling instant of slice 3 before that edge. Every bit of the window must be read exactly once, or the bench fails. The record holds 80 bits after the window.
     - ``tests/test_measure.py``: 32 errors inside the window with a clean earlier period counted, errors outside it ignored, a record one word short fails, a word clock one period late counted as errors. The lane bench at every corner.
     - covered: 0 errors in 127 bits at tt, slow and fast, each bit of the window read once (schematic)
   * - L2
     - The eye height picked each slicer's residue by fewest errors, so three slicers were measured 96 ns before their bits, and only 124 of 127 bits were used.
     - binding
     - Each slicer's samples are labelled by the fall of its slice's track pulse 1.5 to 2.5 UI before its clock edge. The labels must follow the word map (slicer k takes bit n with n - k in one class) and cover the window exactly once.
     - ``tests/test_measure.py``: a synthetic lane with a 40 mV eye inside the window and 260 mV outside reads 40 mV at every slicer; the worst slicer in both orders; the next slicer's clock, swapped slicers, the opening edge of the track pulse and a short record all fail
     - covered
   * - L3
     - The lane bench's own measurement code was untested, and three planted slips passed.
     - margin
     - Slicer samples, word labels, energy window and eye centre live in ``lane/measure.py``, the code ports and tap-table arithmetic in ``lane/ports.py``, each with known-answer tests.
     - ``tests/test_measure.py``, ``tests/test_ports.py``
     - covered
   * - L4
     - The sampling-instant table was read while pi settled, code 0 off by 98 ps.
     - binding
     - The deck waits 7 periods, holds each of the codes 0, 32, 64 and 96 for 8 periods at the lane's 25 ps step, reads the last two edges, and fails when they differ by more than 2 ps.
     - lane bench, sampling-instant deck
     - covered: the last two edges agree within 1 ps at tt, slow and fast. A 5-period hold failed the check at every corner
   * - L5
     - The DR1 distance compared the eye centre with the requested delay, and vanished when no eye opened.
     - binding
     - The distance is taken against the mean of the instants at which the slices sampled in the compared window, read from the lane's track pulses. A closed eye fails the bench.
     - row ``eye_centre_distance`` (at most 50 ps) from the lane bench
     - open: with the logic's codes from the model, 116, 115 and 97 ps at tt, slow and fast (``.ci/run`` of 8f3e8a8, schematic); the ``.ci/run`` of 1d712a9 gave 112, 91 and 97 ps and the first-cut search 113, 115 and 122 ps. The model centres its 1e-12 contour (margins 0.282 left and 0.274 right at tt), while the row takes the middle of the noiseless open eye at the T/H input through small-signal tap weights
   * - L6
     - P0 to P3 spread 19 ps at slow from the clocks alone.
     - binding
     - Weak cross-coupled inverters tie the P0/P2 and P1/P3 chains in ckbuf, and its coupling resistors settle in 0.9 ns. The interpolator weights are not refitted over corners yet.
     - ``thskew`` (pi, ckbuf and th_quad on bench clocks, four codes), the figure of ``sampling_skew``
     - covered on the schematic, figures in the results table; the row judges the extracted quad, which is not drawn yet
   * - L7
     - The slicer-to-track guard was 30 to 45 ps at fast, and sck0 lagged under its double load.
     - binding
     - Slicer clocks are taken two inverters after the comparator, and the error slicer has its own driver (``esck``).
     - ``track_guard`` at fast, row ``slicer_track_guard`` (at least 100 ps)
     - covered: 204.5 ps at fast (schematic)
   * - L8
     - The summer settled in 411 ps at slow against 400 ps once fed the real common modes.
     - binding
     - Every front-end bench takes its common modes from the real upstream blocks at the corner and loads each block with its real next stage.
     - ``summer_tap``, row ``summer_settling``
     - covered (T4)
   * - L9
     - The block budgets had no rows, so CI never ran their benches. The slicer's noise had never been simulated.
     - margin
     - Every budget of the block table is a project row at three corners. The slicer's noise comes from a decision-statistics run with a seeded source sized by ``.noise``.
     - rows for termination, CTLE, T/H, summer, bias, tap DAC settling, slicer noise, kickback, trim and threshold range, interpolator DNL, INL, I to Q spacing and steps; the trim range also at ss, 1.71 V and -20 C (``slicer_trim_pos_cold`` and three more), where the crossed-corner runs found it short
     - covered as rows, figures in the results table. Each miss stands in ``signoff/pending``
   * - L10
     - deser5's load register drooped 235 mV in a word at ff 95 C.
     - margin
     - A weak keeper on the load register's slave. ``wordmap`` places its stand-in slicers one real slicer delay after their clocks.
     - ``wordmap``, row ``load_register_droop`` at 95 C, and the crossed corners
     - covered, figures in the results table; 10.6 mV at ff 1.89 V 95 C at the crossed corners (corner notes)
   * - L11
     - The tap transfer was a +-50 mV slope while the summer compresses 30 % at +-300 mV.
     - margin
     - The lane bench measures each tap over +-300 mV at 10 codes, and the model takes the table, not a gain.
     - lane bench (``main_compression_pct``), model unit tests of compressive transfers
     - covered: main tap compresses 36.7, 29.8 and 41.3 % at tt, slow and fast, and the model trains on the measured tables
   * - L12
     - 1 Mohm beside the 20 uA reference shifted every bias 5 %, the channel fit ran outside its run folder, and the FIR barely acted.
     - margin
     - 100 Mohm in every deck, the channel's deck and log kept in the run folder. The eye with pre and post at zero beside the trained one is for the model bench.
     - every bench; ``tests/test_channel.py``
     - covered: the model bench prints the eye at the locked phase with pre and post at zero beside the trained one, 136 against 175 mV at tt, 96 against 128 mV at slow and 122 against 152 mV at fast (model, schematic records, ``.ci/run`` of 8f3e8a8)
   * - L13
     - The summer common mode recovered from clock start-up with 155 ns, so the eye fell 281, 259, 253 mV over identical periods.
     - binding
     - The tap DAC's gate line is held by a 16-times reference (300-unit diode at 320 uA). The lane starts from the clock path's running state with one slice tracking.
     - ``tapdac_settle`` (row, at most 60 ns), row ``summer_cm_drift`` (at most 3 mV) from the lane bench
     - covered: 0 errors in 127 bits at tt, slow and fast, each bit of the window read once (schematic)
   * - L14
     - Slicer kickback moved the summer output 40 to 68 mV common mode and 12 to 17 mV differential.
     - binding
     - Measured on the real summer with its tap DACs. Halving the input pair, removing the neutralising dummies and clock-coupled capacitors were tried and failed. An isolating preamplifier per slicer is needed.
     - ``slicer_kick``, row ``slicer_kickback``
     - open: 65.8 to 97.0 mV common mode at tt, 51.6 to 72.3 at slow, 76.9 to 120.1 at fast, differential at most 2.4 mV
   * - L15
     - With gminsteps=0 a deck started from -185 V on a ckbuf bias node, and a fast lane from a 42 mV low input common mode.
     - binding
     - Default gmin stepping in every deck, clamp junctions on ckbuf's bias, and a check of every operating point: a node 0.3 V beyond a rail or vcm 10 mV off its divider fails the run.
     - ``benches/op_check.py`` after every block deck, ``lane/operating.py`` in the lane bench, ``tests/test_op_check.py``, ``tests/test_operating.py``
     - covered: every deck at tt, slow and fast passed, ckbuf's bias at 0.945 V at fast
   * - L16
     - The front-end pulse carried the T/H's signal-dependent kick, a 25 mV dent 260 ps before the peak.
     - margin
     - The pulse is taken with the slice held in track, and the kick is its own term at its place against the opening slice's sampling edge. The model takes the kick as its own term.
     - lane bench (``front_end_kick_mv``), model unit tests
     - covered: the largest kick after the step is 86.5, 93.8 and 72.4 mV at tt, slow and fast

Review of the trained lane
--------------------------

The trained lane (the ``.ci/run`` of 8f3e8a8 and a fresh clone of 645c071) was run at tt again, its words compared with PRBS7 by an independent reading, its netlists and block waveforms read at the three corners, the logic and model read and run, and the cost of sign-off profiled. Figures named in the status column are those of the results table in the README, which names its run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - Sign-off took 389 CPU minutes against the 200 that a 2-core machine allows in 120 minutes. The block record cost 1,400 CPU s a corner and was built twice a corner, seven block decks ran three times a corner, the hmargin fault reran the whole model bench at three corners, and the lane cost 4 CPU s a simulated bit.
     - binding
     - The record from cheap sound runs: tap transfer from pseudo-time transients, the front-end pulse from one ``.ac``, the kick from a short clocked run, the sampling instants at one code with the lane's wires, and block decks cut to what the record reads, each shown once at tt against the old deck (model notes, Record from the benches). Each block deck runs at most twice a corner. The lane speed and the rest of the CI budget are not done yet.
     - ``record_cpu_s`` printed by the model and lane benches; every deck prints its ngspice process's CPU and every command bench its own, and ``make check`` prints each item of the CI budget against its ceiling (``benches/run_times.py``, ``tests/test_run_times.py``, ``tests/test_cost.py``); row ``lane_bits``
     - open: the lane runs 228 bits from the pads of the front-end trace instead of 301. The items over their ceilings stand in ``signoff/pending`` (``ci_cpu_budget``, ``lane_speed``), figures in the README's CI time section
   * - T2
     - The lane sampled 115 ps after the middle of its open eye at tt while the model gave 0.281 UI of margin at 1e-12, so the margin stood on the model's timing, not the lane's. The model's lock sat 2 ps before the held pulse's peak and the lane's instant 42 ps after it.
     - binding
     - The sampling-instant deck had none of rx_lane's clock wires, so the phase table put the instants 44 to 46 ps early. It now takes them from ``blocks/rx_lane.sp``. The lane's eye is taken on its held samples, through the taps' measured transfer, against the T/H input held in track, because on its own CTLE output the next slice's opening closed the eye early (model notes, The model on the lane's clock). The lane prints its instants beside the model's and its signed offset.
     - rows ``model_instant`` (at most 25 ps) and ``model_eye_edges`` (at most 0.05 UI) of the lane bench at tt, slow and fast; ``hmargin`` on the corrected timing; ``tests/test_measure.py`` (aperture, held eye, edges, instants), ``tests/test_stateye.py`` (replay with a shifted clock, bathtub)
     - see the results table for both rows, ``hmargin`` and ``eye_centre_distance`` at the three corners
   * - T3
     - The first held sample after a full step was 1.83 % off at slow, because the follower's gate-source capacitance writes its late movement back onto the 71 fF hold capacitor.
     - binding
     - A faster follower and the follower's n-well capacitance in the schematic, before the quad is drawn.
     - ``th_quad_tran``, row ``th_held_error``
     - open: the followers at 400 uA with 16 fF wells took slow from 1.83 to 1.15 % with the repaired summers as load (th_quad notes); row ``th_held_error`` stands in ``signoff/pending``
   * - T4
     - The summer settled in 441 ps at fast: the ±200 mV step nearly switches the main pair and the shared tail node recovers through the DAC's drain capacitance.
     - binding
     - A larger main tail with more degeneration at the same gain.
     - ``summer_tap``, row ``summer_settling``
     - covered: 272, 323 and 236 ps at tt, slow and fast with the 400 uA followers (summer notes, schematic)
   * - T5
     - The summer's output noise was 0.85 to 0.93 mV against 0.7 mV, 43 % of its power from the pre and post dummy pairs.
     - binding
     - Pre and post full scale cut to a quarter, since the trained codes use at most 10 of 127.
     - ``summer_tap``, row ``summer_noise``
     - open: pre and post at a quarter scale gave 0.77, 0.80 and 0.75 mV (summer notes); row ``summer_noise`` stands in ``signoff/pending``
   * - T6
     - The error slicer's threshold was found on a 700 ohm stand-in with one slicer, while sum0 carries two slicers and dips 94 mV at the clock edge.
     - margin
     - Threshold characterised on the real summer with both slicers.
     - ``slicer_eslicer`` on the real summer
     - open: characterised once on the summer of phase 0 with both slicers clocked (slicer notes); both threshold rows hold there, but those decks cost 700 to 1,550 CPU s a corner, so sign-off keeps the stand-in (``review_t6`` in ``signoff/pending``)
   * - T7
     - ``dr2_word_map`` asked acquire to end in status A, but at its seed the cross-coupled trim searches fail first with status 9.
     - plan
     - Two deterministic checks: the swap from reset ends in status 9 naming d1 and d2 or in status A and never locks, and the swap after a clean trim ends in status A with checker errors.
     - logic bench, row ``logic_failures``
     - not built: row ``logic_failures`` stands in ``signoff/pending``
   * - T8
     - The half-skin fit of DR15 settled at 0.232 UI against 0.297 UI at the best phase, because the detector's zero stays where the taps were last re-adapted.
     - binding
     - A re-adapt at the final centre as the last step of centring, repeated until the code moves under a step, with a coarser step during re-adapt.
     - logic bench case ``dr15_centre``, row ``eye_centre_distance``
     - not built: ``review_dr15`` and row ``logic_failures`` stand in ``signoff/pending``
   * - T9
     - Resume from idle was not measured, and ``rst_n`` and ``idle_req`` reached the flops unsynchronised.
     - binding
     - ``resume_ns`` over ±100 ppm, idle times of 1 us to 1 ms and phases across a UI; reset released synchronously and ``idle_req`` through two flops.
     - model bench, row ``resume``; reset bench
     - not built: row ``resume``, ``review_r5`` and ``review_t9`` stand in ``signoff/pending``
   * - T10
     - Figures in this table were older than the README's, the README marked some misses in bold and not others, the skew arithmetic of ``thskew`` and the agreement test had no known-answer test that catches a factor of 2, the README had no set-up section, and ``make lane`` exited with an error while a row it prints was missed.
     - margin
     - Figures in one place naming their run; known-answer tests; a set-up section that says what each target costs and what its exit means.
     - this table, the README; ``tests/test_thskew.py`` (the deck's own control section on track pulses with known falls), ``tests/test_stateye.py`` (agreement), ``tests/test_measure.py`` (energy window one word off)
     - covered: the older rows of this table point to the results table, the README marks every miss in bold and has a set-up section with each target's cost and exit
