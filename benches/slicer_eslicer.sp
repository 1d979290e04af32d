slicer_eslicer: threshold of the error slicer against its code and sign

.include $ROOT/benches/slicer_fixture.sp
.include $ROOT/benches/slicer_eslicer_parts.sp

.control
* Every vector is made before the first analysis. One made later belongs to that
* analysis's plot and is lost with destroy all.
let rail = 0
let vcm = 0
let width = 0.6 / 4096
let vprev = -0.3
let vid = 0
let undecided = 0
let code = 0
let sign = 0
let centre = 0
let bins = 128
let steps = 7
let n = 0
let level = 0
let a = 0
let b = 0
let k = 0
let full = 0
let again = 0
let first = 0
let lo = 0
let hi = 0
let window_lo = 0
let window_hi = 0
let last = 0
let swing = 0
let outside = 0
let vcm_error = 0
let thr_mv = 0
let wave = vector(6)
foreach s 0 1
  foreach c 0 32 63
    let thr_{$s}_{$c} = 0
  end
end

op
let rail = v(vdd)
let vcm = v(src_p)
destroy all

* The transient stops once the second edge has been decided, and runs on to 1.5 ns
* after it only when the decision is still open.
* ngspice logs 'tran simulation interrupted' at each stop.
stop when v(done) > 1.2 when time > 3.2n

* THRESHOLD SEARCH
* Bisection on the 0.146 mV grid of a search over +-300 mV, within a window of 32 to
* 1024 grid steps around the expected threshold. A result in an end step of its window
* repeats the search over the whole +-300 mV. The window centres follow the slicer's
* own offset near +10 mV, about 4.2 mV a code up to code 32, and a threshold at code
* 63 about 1.72 times as far from that offset as at code 32.
foreach s 0 1
  let sign = $s
  let level = rail * sign
  alter vds dc = $&level
  foreach c 0 32 63
    let code = $c
    if sign = 0 and code = 0
      let centre = 0.01
      let bins = 64
    end
    if sign = 0 and code = 32
      let centre = thr_0_0 / 1000 + 32 * 0.0042
      let bins = 1024
    end
    if sign = 0 and code = 63
      let centre = (thr_0_0 + 1.72 * (thr_0_32 - thr_0_0)) / 1000
      let bins = 128
    end
    if sign = 1 and code = 0
      let centre = thr_0_0 / 1000
      let bins = 32
    end
    if sign = 1 and code = 32
      let centre = (thr_1_0 - (thr_0_32 - thr_0_0)) / 1000
      let bins = 128
    end
    if sign = 1 and code = 63
      let centre = (thr_1_0 + 1.72 * (thr_1_32 - thr_1_0)) / 1000
      let bins = 128
    end

    let full = 0
    let again = 1
    while again > 0
      if full > 0
        let lo = -0.3
        let hi = 0.3
        let steps = 12
      else
        let first = min(max(floor((centre + 0.3) / width + 0.5) - bins / 2, 0), 4096 - bins)
        let lo = -0.3 + first * width
        let hi = lo + bins * width
        let steps = floor(log(bins) / log(2) + 0.5)
      end
      let window_lo = lo
      let window_hi = hi
      let k = 0
      while k < steps
        let vid = (lo + hi) / 2
        .include $ROOT/benches/slicer_eslicer_decide.sp
        if swing > 0
          let hi = vid
        else
          let lo = vid
        end
        let k = k + 1
        destroy all
      end
      let again = 0
      if full = 0
        if lo - window_lo < width / 2 or window_hi - hi < width / 2
          echo "sign $&sign code $&code: threshold at the edge of its window, searching +-300 mV"
          let full = 1
          let again = 1
        end
      end
    end
    let thr_mv = (lo + hi) / 2 * 1000
    let thr_{$s}_{$c} = thr_mv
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
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
