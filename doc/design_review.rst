Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Each finding below was shown with a failing case. The first table holds the findings of the first review (DR1 to DR15), the second those of a second reading of the plan (R1 to R5). Severity is *binding* where the case fails a row of the specification, *margin* where it costs margin that no row sees, and *plan* where it changes a block's interface.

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
     - lane bench, ``eye_centre_offset_ps`` (transistor eye centre at the T/H input against the chosen phase), at most 50 ps
     - open: 80 ps at tt, printed but not yet a row
   * - DR2
     - Loads derived from wclk put word bits in swapped pairs.
     - binding
     - Load edges chosen so that word bit i is serial bit i, slicer 0's decision is bit 0, and error bit j sits beside word bit 4j.
     - ``wordmap`` bench at tt, slow and fast (div5 and five deser5 on a known pattern). The logic case with a permuted map is not built yet.
     - covered by ``wordmap`` at tt, slow and fast (schematic); logic case not built
   * - DR3
     - A DC-coupled bench sets the input common mode, or a stiff vcm sinks the bench's current.
     - binding
     - The module's 100 nF coupling capacitors are part of the channel model, and rx_term's divider sets the common mode.
     - lane bench, ``ctle_input_cm_v``, ``vcm_v`` and ``bench_dc_current_ua``
     - covered at tt: CTLE input common mode 0.514 V, DC bench current -1.1 uA
   * - DR4
     - Acquire ran the phase detector with the threshold at zero, so it had no phase information.
     - binding
     - Acquire adapts the threshold from a register seed before lock is tested.
     - logic bench cases from thr 0 and full scale (logic not built)
     - not built
   * - DR5
     - Pre and post LMS null the detector's terms, so the phase walked during adapt.
     - binding
     - Pre adapts only in bursts with the proportional path held. Adapt is bounded by a word count.
     - logic bench case at the longest adapt over 20 seeds (logic not built)
     - not built
   * - DR6
     - Track windows overlapped, sharing charge between the slice that samples and the next one.
     - binding
     - Only the rising edge of each track pulse is delayed. The sampling edge stays on the undelayed path.
     - ``th_quad_gap`` at tt, slow and fast: ``gap_ps`` and ``sample_error_mv``
     - covered: gap 114 ps at fast, 196 ps at slow, sampled error 0.002 mV (schematic)
   * - DR7
     - A one-step proportional path dithered at 34 to 50 ps rms, and the clamp biased the learned frequency.
     - binding
     - Proportional gain of a quarter step per word or less through a fractional accumulator, carried remainders, sine-shaped interpolator weights.
     - ``pi_phase`` (INL and DNL) for the weights. The loop's model run is not built.
     - weights meet INL at tt only (0.42 LSB; 0.80 and 1.24 at slow and fast, listed); loop not built
   * - DR8
     - Model and transistor eye heights were measured differently.
     - binding
     - The model replays the lane's window without noise and is measured with the lane's own eye-height code.
     - model replay (not built)
     - not built
   * - DR9
     - Trim with the taps at zero left the follower and Gilbert offsets untrimmed.
     - margin
     - Trim runs with the main tap at its code and the CTLE's input gates tied together by cal (see R3).
     - ``ctle_tran`` (cal isolates the pads and nulls the input). The mismatch run of the whole path through the trim is not built.
     - cal covered (``ctle_tran``); trim run not built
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
     - covered by the ``slicer`` mismatch deck, which trims at -20 C and measures at 95 C and the reverse (4.05 mV worst of 30 samples)
   * - DR12
     - A start at a bit level leaves a skin-effect tail for about 1,000 UI.
     - binding
     - Sources start at their mean, and the settling window is the bit after which the fitted pulse's tail sums to under 1 mV.
     - lane bench, ``settling_bits``. The make target comparing the first and last 127 bits is not built.
     - covered at tt: 133 bits; first-and-last target not built
   * - DR13
     - The noise budget counted only the 1 mV at the input.
     - margin
     - The receiver's own noise is added in the model. The CTLE and summer have noise limits and the main tap a gain of at least 1.5.
     - ``ctle_noise``, ``summer_tap`` (main gain). The noise run referred to the pad is part of the model (not built).
     - limits covered (CTLE 181 uV at tt, main gain 1.64); pad-referred run not built
   * - DR14
     - 127 bits show each slicer only 32 patterns.
     - binding
     - The lane compares 508 bits.
     - lane bench, ``bits_checked``
     - open: CI compares 127 bits at tt
   * - DR15
     - Mueller-Müller locks late on a tail-heavy pulse and frozen pre keeps it there.
     - binding
     - A centring step sweeps the detector's offset after adapt.
     - logic bench case with skin-only and half-skin fits (logic not built)
     - not built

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
     - ``slicer_eslicer`` (threshold of both signs). The logic bench case with the idle pattern at four alignments is not built.
     - sign bit covered (+-131 mV at code 32, tt); logic case not built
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
     - ``ctle_tran`` (cal isolation). The logic's cal output and seed codes are not built.
     - cal covered; logic not built
   * - R4
     - Re-adapting pre after centring moves the phase away from the centre.
     - binding
     - Hold the proportional path during re-adaptation and load the detector's offset register with its mean output before release.
     - logic bench (not built)
     - not built
   * - R5
     - The resume bench starts near lock, never from the detector's unstable zero.
     - binding
     - A full-step proportional path for a fixed count of words after idle, with a default direction, and resume taken over starting phases across a UI.
     - model bench ``resume_ns`` (not built)
     - not built
