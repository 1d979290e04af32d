slicer_eslicer_record: error-slicer threshold at codes 0, 16, 32, 48 and 63, positive sign, for the block record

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
let corner = 0
let top = 4096
let below = vector(2)
let above = vector(2)
let trial = vector(2)
let stride = vector(2)
let beyond = vector(2)
let n = 0
let level = 0
let a = 0
let b = 0
let last = 0
let swing = 0
let outcome = vector(2)
let outside = 0
let vcm_error = 0
let thr_mv = 0
let wave = vector(6)

* EXPECTED THRESHOLDS
* Where each search starts, from slicer_eslicer and this deck at slow, tt and fast
* (mV, schematic)
compose expect_0 values 9.009 9.741 10.620
compose expect_16 values 68.774 84.302 100.854
compose expect_32 values 117.261 144.946 173.804
compose expect_48 values 161.499 198.267 235.913
compose expect_63 values 198.999 242.065 286.011

op
let rail = v(vdd)
let vcm = v(src_p)
let corner = (rail gt 1.75) + (rail gt 1.85)
destroy all

* The transient stops once the second edge has been decided, and runs on to 1.5 ns
* after it only when the decision is still open.
* ngspice logs 'tran simulation interrupted' at each stop.
stop when v(done) > 1.2 when time > 3.2n

* THRESHOLD SEARCH
* On the grid of slicer_eslicer, 0.146 mV over +-300 mV.
set slicer = 0
alter vds dc = 0
foreach c 0 16 32 48 63
  let code = $c
  let below[0] = -1
  let above[0] = top + 1
  let trial[0] = min(max(floor((expect_{$c}[corner] / 1000 + 0.3) / width), 0), top)
  let stride[0] = 1
  let beyond[0] = 0
  while above[0] - below[0] > 1
    let vid = -0.3 + trial[0] * width
    .include $ROOT/benches/slicer_eslicer_decide.sp
    let outcome[0] = swing
    .include $ROOT/benches/slicer_search_step.sp
    if beyond[0] > 0
      echo "error: code $&code: threshold beyond the +-300 mV search range"
      quit 1
    end
    destroy all
  end
  let thr_mv = (-0.3 + (below[0] + 0.5) * width) * 1000
  echo "thr_0_{$c}_mv = $&thr_mv"
end

if undecided > 0
  echo "error: $&undecided decisions were not complete"
  quit 1
end
.endc
.end
