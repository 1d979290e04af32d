slicer_eslicer: threshold of the error slicer against its code and sign, on the summer of phase 0

.include $ROOT/benches/slicer_fixture.sp
.include $ROOT/benches/th_quad_parts.sp
.include $ROOT/benches/summer_fixture.sp
.include $ROOT/benches/slicer_eslicer_parts.sp

.control
* Every vector is made before the first analysis. One made later belongs to that
* analysis's plot and is lost with destroy all.
let rail = 0
let held = 0
let corner = 0
let width = 0.6 / 16384
let top = 16384
let vprev = 0
let vid = 0
let undecided = 0
let code = 0
let sign = 0
let below = vector(2)
let above = vector(2)
let trial = vector(2)
let stride = vector(2)
let beyond = vector(2)
let outcome = vector(2)
let low_out = 0
let high_out = 0
let n = 0
let level = 0
let last = 0
let swing = 0
let summed = 0
let edge_diff = 0
let outside = 0
let vcm_error = 0
let target = 0
let level_a = 0
let level_b = 0
let level_c = 0
let output_a = 0
let output_b = 0
let secant_steps = 0
let thr_mv = 0
let low_mv = 0
let low_point = 0
let high_mv = 0
let wave = vector(7)
foreach s 0 1
  foreach c 0 32 63
    let thr_{$s}_{$c} = 0
  end
end

* EXPECTED THRESHOLDS
* Where the searches at code 0 and 32 start, at slow, tt and fast (mV at the summer
* output, schematic). Code 63 starts from codes 0 and 32, with the ratio of their
* distances from code 0, and the negative sign at 0.986 times the distance of the positive.
compose expect_0 values 7.85 10.03 12.85
compose expect_32 values 115.92 159.98 211.99
compose stretch values 1.76 1.72 1.68

* HELD COMMON MODE AND TAPS
* The held level comes from the real th_quad at rest. Pre and main are at full scale and
* post at zero, all signs adding.
alter vcode_pre dc = 1.27
alter vcode_main dc = 1.27
op
let rail = v(vdd)
let held = (v(r0_p) + v(r0_n)) / 2
let corner = (rail gt 1.75) + (rail gt 1.85)
destroy all
alter vcm dc = $&held

* PREVIOUS DECISION
* Every searched edge follows a decision at -300 mV at the summer output.
let target = -0.3
.include $ROOT/benches/slicer_eslicer_start.sp
let vprev = level_b

* The transient stops once the second edge has been decided, and runs on to 1.5 ns
* after it only when the decision is still open.
* ngspice logs 'tran simulation interrupted' at each stop.
stop when v(done) > 1.2 when time > 3.2n

* THRESHOLD SEARCH
* The held level moves on a grid of 0.6 V / 16384 from -300 mV, which is at most 0.12 mV
* at the summer output. The threshold is the middle of the summer outputs at the two
* neighbouring grid points that decide low and high.
set slicer = 0
foreach s 0 1
  let sign = $s
  let level = rail * sign
  alter vds dc = $&level
  foreach c 0 32 63
    let code = $c
    if sign = 0 and code = 0
      let target = expect_0[corner] / 1000
    end
    if sign = 0 and code = 32
      let target = expect_32[corner] / 1000
    end
    if sign = 0 and code = 63
      let target = (thr_0_0 + stretch[corner] * (thr_0_32 - thr_0_0)) / 1000
    end
    if sign = 1 and code = 0
      let target = thr_0_0 / 1000
    end
    if sign = 1 and code = 32
      let target = (thr_1_0 - 0.986 * (thr_0_32 - thr_0_0)) / 1000
    end
    if sign = 1 and code = 63
      let target = (thr_1_0 - 0.986 * (thr_0_63 - thr_0_0)) / 1000
    end
    .include $ROOT/benches/slicer_eslicer_start.sp
    let below[0] = -1
    let above[0] = top + 1
    let trial[0] = min(max(floor((level_b + 0.3) / width), 0), top)
    let stride[0] = 1
    let beyond[0] = 0
    while above[0] - below[0] > 1
      let vid = -0.3 + trial[0] * width
      .include $ROOT/benches/slicer_eslicer_decide.sp
      let outcome[0] = swing
      if swing > 0
        let high_out = summed
      else
        let low_out = summed
      end
      .include $ROOT/benches/slicer_search_step.sp
      if beyond[0] > 0
        echo "error: sign $&sign code $&code: threshold beyond the +-300 mV search range"
        quit 1
      end
      destroy all
    end
    let thr_mv = (low_out + high_out) / 2 * 1000
    let thr_{$s}_{$c} = thr_mv
    let low_point = below[0]
    let low_mv = low_out * 1000
    let high_mv = high_out * 1000
    echo "sign $&sign code $&code: grid point $&low_point and the next, summer output $&low_mv and $&high_mv mV"
    echo "thr_{$s}_{$c}_mv = $&thr_mv"
  end
end

if undecided > 0
  echo "error: $&undecided decisions were not complete"
  quit 1
end
let thr_step_mv = (thr_0_63 - thr_0_0) / 63
let thr_top_pos_mv = thr_0_63
let thr_top_neg_mv = -thr_1_63
echo "thr_step_mv = $&thr_step_mv"
echo "thr_top_pos_mv = $&thr_top_pos_mv"
echo "thr_top_neg_mv = $&thr_top_neg_mv"
.endc
.end
