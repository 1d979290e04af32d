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
let code = 32
let centre_d = 0
let centre_e = 0
let bins = 256
let steps = 8
let n = 0
let level = 0
let a = 0
let b = 0
let k = 0
let full = 0
let again = 0
let first = 0
let lod = 0
let hid = 0
let loe = 0
let hie = 0
let window_lod = 0
let window_hid = 0
let window_loe = 0
let window_hie = 0
let last = 0
let swingd = 0
let swinge = 0
let half = 0
let delay_d = 0
let delay_e = 0
let outside = 0
let vcm_error = 0
let wave = vector(6)
set order = ( 32 31 33 0 63 )
foreach c $order
  let thrd_$c = 0
  let thre_$c = 0
end
op
let rail = v(vdd)
let vcm = v(srcd_p)
destroy all

* The transient stops once both slicers have decided on the second edge, and runs on
* to 1.5 ns after it only when one is still open.
* ngspice logs 'tran simulation interrupted' at each stop.
stop when v(done) > 1.2 when time > 3.2n

* THRESHOLD SEARCH
* Bisection on the 0.098 mV grid of a search over +-200 mV, within a window of 32 or
* 128 grid steps around the expected threshold. A result in an end step of its window
* repeats the search over the whole +-200 mV. The error slicer sits near +10 mV at
* code 32, and a trim step is about 2.4 mV. A 7.5 ps step gave every figure of the
* 5 ps step at tt, slow and fast, where 10 ps moved the trim ranges by a grid step.
foreach c $order
  let code = $c
  if code = 32
    let centre_d = 0
    let centre_e = 0.01
    let bins = 128
  end
  if code = 31
    let centre_d = thrd_32 + 0.0024
    let centre_e = thre_32 + 0.0024
    let bins = 32
  end
  if code = 33
    let centre_d = thrd_32 - 0.0024
    let centre_e = thre_32 - 0.0024
    let bins = 32
  end
  if code = 0
    let centre_d = thrd_32 + 29 * (thrd_31 - thrd_33) / 2
    let centre_e = thre_32 + 29 * (thre_31 - thre_33) / 2
    let bins = 128
  end
  if code = 63
    let centre_d = thrd_32 - 35 * (thrd_31 - thrd_33) / 2
    let centre_e = thre_32 - 35 * (thre_31 - thre_33) / 2
    let bins = 128
  end

  let full = 0
  let again = 1
  while again > 0
    if full > 0
      let lod = -0.2
      let hid = 0.2
      let loe = -0.2
      let hie = 0.2
      let steps = 12
    else
      let first = min(max(floor((centre_d + 0.2) / width + 0.5) - bins / 2, 0), 4096 - bins)
      let lod = -0.2 + first * width
      let hid = lod + bins * width
      let first = min(max(floor((centre_e + 0.2) / width + 0.5) - bins / 2, 0), 4096 - bins)
      let loe = -0.2 + first * width
      let hie = loe + bins * width
      let steps = floor(log(bins) / log(2) + 0.5)
    end
    let window_lod = lod
    let window_hid = hid
    let window_loe = loe
    let window_hie = hie
    let k = 0
    while k < steps
      let vid_d = (lod + hid) / 2
      let vid_e = (loe + hie) / 2
      .include $ROOT/benches/slicer_dc_decide.sp
      if swingd > 0
        let hid = vid_d
      else
        let lod = vid_d
      end
      if swinge > 0
        let hie = vid_e
      else
        let loe = vid_e
      end
      let k = k + 1
      destroy all
    end
    let again = 0
    if full = 0
      if lod - window_lod < width / 2 or window_hid - hid < width / 2 or loe - window_loe < width / 2 or window_hie - hie < width / 2
        echo "code $&code: threshold at the edge of its window, searching +-200 mV"
        let full = 1
        let again = 1
      end
    end
  end
  let thrd_$c = (lod + hid) / 2
  let thre_$c = (loe + hie) / 2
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
