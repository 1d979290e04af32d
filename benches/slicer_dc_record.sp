slicer_dc_record: offsets at trim code 32 and mean trim step of the data slicer, for the block record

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
let outside = 0
let vcm_error = 0
let wave = vector(6)
foreach c 32 0 63
  let thrd_$c = 0
  let thre_$c = 0
end

* EXPECTED THRESHOLDS
* Where each search starts, from slicer_dc at slow, tt and fast (mV, schematic),
* data slicer then error slicer
compose expect_d_32 values 4.9316 5.1269 5.3223
compose expect_e_32 values 7.0801 7.8613 8.5449
compose expect_d_0 values 69.873 73.096 77.588
compose expect_e_0 values 68.213 75.537 82.373
compose expect_d_63 values (-73.486) (-77.588) (-82.861)
compose expect_e_63 values (-67.529) (-74.463) (-81.397)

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
* On the grid of slicer_dc, 0.098 mV over +-200 mV, both slicers at once as there.
* At codes 0 and 63 only the data slicer is read. The error slicer follows its own
* search there, as in slicer_dc, and the run ends when the data slicer is found.
foreach c 32 0 63
  let code = $c
  let below[0] = -1
  let below[1] = -1
  let above[0] = top + 1
  let above[1] = top + 1
  let trial[0] = min(max(floor((expect_d_{$c}[corner] / 1000 + 0.2) / width), 0), top)
  let trial[1] = min(max(floor((expect_e_{$c}[corner] / 1000 + 0.2) / width), 0), top)
  let stride[0] = 1
  let stride[1] = 1
  let beyond[0] = 0
  let beyond[1] = 0
  let open = 1
  while open > 0
    let vid_d = -0.2 + trial[0] * width
    let vid_e = -0.2 + trial[1] * width
    .include $ROOT/benches/slicer_dc_decide.sp
    .include $ROOT/benches/slicer_dc_op.sp
    let outcome[0] = swingd
    let outcome[1] = swinge
    foreach slicer 0 1
      if above[$slicer] - below[$slicer] > 1 and beyond[$slicer] = 0
        .include $ROOT/benches/slicer_search_step.sp
      end
    end
    if beyond[0] > 0 or (beyond[1] > 0 and code = 32)
      echo "error: code $&code: threshold beyond the +-200 mV search range"
      quit 1
    end
    let open = (above[0] - below[0]) gt 1
    if code = 32 and above[1] - below[1] > 1
      let open = 1
    end
    destroy all
  end
  let thrd_$c = -0.2 + (below[0] + 0.5) * width
  let thre_$c = -0.2 + (below[1] + 0.5) * width
end

if undecided > 0
  echo "error: $&undecided threshold-search decisions were not complete"
  quit 1
end

let offset_mv = thrd_32 * 1000
let trim_step_mv = (thrd_0 - thrd_63) / 63 * 1000
let e_offset_mv = thre_32 * 1000
echo "offset_mv = $&offset_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "e_offset_mv = $&e_offset_mv"
.endc
.end
