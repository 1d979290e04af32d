* READ-OUT AT EACH EDGE
let half = v(vdd)[0] / 2
let decision = v(out_p) - v(out_n)
let levels = vector(4)
let ones = vector(4)
let undecided = 0
let late = 0
let latest = 0
let failed = 0
let k = 0
while k < 4
  let ones[k] = 0
  let levels[k] = (k - 1.5) * $guess
  let n = 0
  while n < $per_level
    let tsample = 0.5n + (k * $per_level + n) * 3.2n + 1.5n
    let swing = 100
    meas tran swing find decision at=$&tsample
    if abs(swing) < half
      let undecided = undecided + 1
    end
    let tedge = tsample - 1.5n
    let tend = tedge + $window_end * 1p
    let latch = 100
    meas tran latch find v(split) at=$&tend
    let tsplit = 100
    meas tran tsplit when v(split)=1.2 rise=1 from=$&tedge
    let latest = max(latest, tsplit - tedge)
    if swing = 100 or latch = 100
      let failed = failed + 1
    end
    if latch < 1.2
      let late = late + 1
    end
    if swing > 0
      let ones[k] = ones[k] + 1
    end
    let n = n + 1
  end
  let k = k + 1
end

* A failed meas keeps the value set before it.
if failed > 0
  echo "error: $&failed decision measurements failed"
  quit 1
end
if undecided > 0
  echo "error: $&undecided decisions were not complete"
  quit 1
end
if late > 0
  echo "error: $&late latches had not split by the end of their noise window"
  quit 1
end
let latest_ps = latest * 1e12
echo "decisions of one at the four levels: $&ones"
echo "latest latch split by 1.2 V: $&latest_ps ps after the clock edge"

* GAUSSIAN FIT
* Probit of each level by the rational approximation of Abramowitz and Stegun 26.2.23,
* then a straight line through the levels that are neither all zeros nor all ones.
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let used = 0
let k = 0
while k < 4
  let p = ones[k] / $per_level
  if p > 0 and p < 1
    let q = p
    if p > 0.5
      let q = 1 - p
    end
    let t = sqrt(-2 * ln(q))
    let z = t - (2.515517 + 0.802853 * t + 0.010328 * t^2) / (1 + 1.432788 * t + 0.189269 * t^2 + 0.001308 * t^3)
    if p < 0.5
      let z = -z
    end
    let sx = sx + levels[k]
    let sy = sy + z
    let sxx = sxx + levels[k]^2
    let sxy = sxy + levels[k] * z
    let used = used + 1
  end
  let k = k + 1
end
if used < 2
  echo "error: fewer than two levels between all zeros and all ones"
  quit 1
end
let slope = (used * sxy - sx * sy) / (used * sxx - sx^2)
if slope <= 0
  echo "error: the probability of a one does not rise with the input"
  quit 1
end
let noise_mv = 1000 / slope
let noise_offset_mv = -1000 * (sy - slope * sx) / used / slope
let step_sigma_mv = $step_sigma * 1000
echo "noise_levels_used = $&used"
echo "noise_source_step_mv = $&step_sigma_mv"
echo "noise_offset_mv = $&noise_offset_mv"
echo "noise_mv = $&noise_mv"
