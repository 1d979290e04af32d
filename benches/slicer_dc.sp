slicer_dc: offset, trim step and range, and decision delay of the data and error slicers

.include $ROOT/benches/slicer_fixture.sp
.include $ROOT/benches/slicer_dc_parts.sp

.control
* Every vector is made before the first analysis. One made later belongs to that
* analysis's plot and is lost with destroy all.
let rail = 0
let vcm = 0
let width = 0.4 / 4096
let vprev = -0.05
let vid_d = 0
let vid_e = 0
let undecided = 0
let decisions = 0
let code = 32
let corner = 0
let top = 4096
let below = vector(2)
let above = vector(2)
let trial = vector(2)
let stride = vector(2)
let beyond = vector(2)
let outcome = vector(2)
let open = 0
let n = 0
let level = 0
let a = 0
let b = 0
let last = 0
let swingd = 0
let swinge = 0
let half = 0
let delay_d = 0
let delay_e = 0
let outside = 0
let vcm_error = 0
let thrd_mv = 0
let thre_mv = 0
let wave = vector(6)
set order = ( 32 31 33 0 63 )
foreach c $order
  let thrd_$c = 0
  let thre_$c = 0
end

* EXPECTED THRESHOLDS
* Where each search starts at slow, tt and fast (mV, schematic, from this deck): code 32
* itself, and the other codes less code 32, data slicer then error slicer
compose expect_d_32 values 4.9316 5.1269 5.3223
compose expect_e_32 values 7.0801 7.8613 8.5449
compose shift_d_31 values 2.2461 2.3438 2.4902
compose shift_e_31 values 2.1484 2.3438 2.5391
compose shift_d_33 values (-2.2461) (-2.3438) (-2.4902)
compose shift_e_33 values (-2.1484) (-2.3438) (-2.5391)
compose shift_d_0 values 64.9414 67.9688 72.2656
compose shift_e_0 values 61.1328 67.6758 73.8281
compose shift_d_63 values (-78.4180) (-82.7148) (-88.1836)
compose shift_e_63 values (-74.6094) (-82.3242) (-89.9414)

op
let rail = v(vdd)
let vcm = v(srcd_p)
let corner = (rail gt 1.75) + (rail gt 1.85)
destroy all

* The transient stops once both slicers have decided on the second edge, and runs on
* to 1.5 ns after it only when one is still open.
* ngspice logs 'tran simulation interrupted' at each stop.
stop when v(done) > 1.2 when time > 3.2n

* THRESHOLD SEARCH
* On the 0.098 mV grid of a search over +-200 mV, both slicers at once. A search starts
* at the expected threshold and ends on the two neighbouring grid points that decide
* low and high, so a poor start costs decisions and never moves a figure. A 7.5 ps
* step gave every figure of the 5 ps step at tt, slow and fast, where 10 ps moved the
* trim ranges by a grid step.
foreach c $order
  let code = $c
  if code = 32
    let trial[0] = floor((expect_d_32[corner] / 1000 + 0.2) / width)
    let trial[1] = floor((expect_e_32[corner] / 1000 + 0.2) / width)
  else
    let trial[0] = floor((thrd_32 + shift_d_{$c}[corner] / 1000 + 0.2) / width)
    let trial[1] = floor((thre_32 + shift_e_{$c}[corner] / 1000 + 0.2) / width)
  end
  let trial[0] = min(max(trial[0], 0), top)
  let trial[1] = min(max(trial[1], 0), top)
  let below[0] = -1
  let below[1] = -1
  let above[0] = top + 1
  let above[1] = top + 1
  let stride[0] = 1
  let stride[1] = 1
  let beyond[0] = 0
  let beyond[1] = 0
  let open = 1
  while open > 0
    let vid_d = -0.2 + trial[0] * width
    let vid_e = -0.2 + trial[1] * width
    .include $ROOT/benches/slicer_dc_decide.sp
    let decisions = decisions + 1
    let outcome[0] = swingd
    let outcome[1] = swinge
    foreach slicer 0 1
      if above[$slicer] - below[$slicer] > 1 and beyond[$slicer] = 0
        .include $ROOT/benches/slicer_search_step.sp
      end
    end
    if beyond[0] > 0 or beyond[1] > 0
      echo "error: code $&code: threshold beyond the +-200 mV search range"
      quit 1
    end
    let open = (above[0] - below[0] gt 1) + (above[1] - below[1] gt 1)
    destroy all
  end
  let thrd_$c = -0.2 + (below[0] + 0.5) * width
  let thre_$c = -0.2 + (below[1] + 0.5) * width
  let thrd_mv = thrd_$c * 1000
  let thre_mv = thre_$c * 1000
  echo "code $&code: data slicer $&thrd_mv mV, error slicer $&thre_mv mV, $&decisions decisions so far"
end

let offset_mv = thrd_32 * 1000
let trim_step_mv = (thrd_0 - thrd_63) / 63 * 1000
let trim_step_mid_mv = (thrd_31 - thrd_33) / 2 * 1000
let trim_range_low_mv = thrd_63 * 1000
let trim_range_high_mv = thrd_0 * 1000
let trim_range_neg_mv = -trim_range_low_mv
echo "offset_mv = $&offset_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_step_mid_mv = $&trim_step_mid_mv"
echo "trim_range_low_mv = $&trim_range_low_mv"
echo "trim_range_high_mv = $&trim_range_high_mv"
echo "trim_range_neg_mv = $&trim_range_neg_mv"
let e_offset_mv = thre_32 * 1000
let e_trim_step_mv = (thre_0 - thre_63) / 63 * 1000
let e_trim_step_mid_mv = (thre_31 - thre_33) / 2 * 1000
let e_trim_range_low_mv = thre_63 * 1000
let e_trim_range_high_mv = thre_0 * 1000
let e_trim_range_neg_mv = -e_trim_range_low_mv
echo "e_offset_mv = $&e_offset_mv"
echo "e_trim_step_mv = $&e_trim_step_mv"
echo "e_trim_step_mid_mv = $&e_trim_step_mid_mv"
echo "e_trim_range_low_mv = $&e_trim_range_low_mv"
echo "e_trim_range_high_mv = $&e_trim_range_high_mv"
echo "e_trim_range_neg_mv = $&e_trim_range_neg_mv"

* DELAY AT 10 MV
* The overdrive is taken from each slicer's own threshold at code 32.
let code = 32
let half = rail / 2
foreach polarity 1 -1
  let vprev = -0.05 * $polarity
  let vid_d = thrd_32 + 0.01 * $polarity
  let vid_e = thre_32 + 0.01 * $polarity
  .include $ROOT/benches/slicer_dc_drive.sp
  tran 2p 4.8n

  .include $ROOT/benches/slicer_dc_op.sp

  if $polarity > 0
    meas tran clk_rise when v(clk)=half rise=2
    meas tran outd_rise when v(outd_p)=half rise=1 from=3.3n
    meas tran oute_rise when v(oute_p)=half rise=1 from=3.3n
    let delay_d = outd_rise - clk_rise
    let delay_e = oute_rise - clk_rise
  else
    meas tran clk_fall when v(clk)=half rise=2
    meas tran outd_fall when v(outd_n)=half rise=1 from=3.3n
    meas tran oute_fall when v(oute_n)=half rise=1 from=3.3n
    let delay_d = max(delay_d, outd_fall - clk_fall)
    let delay_e = max(delay_e, oute_fall - clk_fall)
  end
  destroy all
end
if undecided > 0
  echo "error: $&undecided threshold-search decisions were not complete"
  quit 1
end

let delay_ps = delay_d * 1e12
let e_delay_ps = delay_e * 1e12
echo "delay_ps = $&delay_ps"
echo "e_delay_ps = $&e_delay_ps"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
