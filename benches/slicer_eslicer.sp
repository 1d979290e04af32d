slicer_eslicer: threshold of the error slicer against its code and sign

.include $ROOT/benches/slicer_fixture.sp

.param vcm=1.25

Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK
Vck ck_src vss pulse(0 {vdd} 0.1n 50p 50p 1.55n 3.2n)
Rck ck_src ck 100
Xck ck clk vdd vss slicer_clock_driver

* SUMMER STAND-IN
* The first edge decides -300 mV, and the searched edge follows it. The levels are
* set from the control section.
Vin_p src_p vss pwl(0 {vcm} 1.6n {vcm} 1.7n {vcm})
Vin_n src_n vss pwl(0 {vcm} 1.6n {vcm} 1.7n {vcm})
Rsum_p src_p in_p 700
Rsum_n src_n in_n 700
Cw_in_p in_p vss 7.5f $ 50 um
Cw_in_n in_n vss 7.5f $ 50 um

* TRIM AT MID-SCALE
Vtrim_hi trim_hi_src vss {vdd}
Vtrim_lo trim_lo_src vss 0
Rtrim_hi trim_hi_src trim_hi 1k
Rtrim_lo trim_lo_src trim_lo 1k

* THRESHOLD CODE
Vd0 d0_src vss 0
Vd1 d1_src vss 0
Vd2 d2_src vss 0
Vd3 d3_src vss 0
Vd4 d4_src vss 0
Vd5 d5_src vss 0
Vds ds_src vss 0
Rd0 d0_src d0 1k
Rd1 d1_src d1 1k
Rd2 d2_src d2 1k
Rd3 d3_src d3 1k
Rd4 d4_src d4 1k
Rd5 d5_src d5 1k
Rds ds_src ds 1k

* DEVICE UNDER TEST
Xdut in_p in_n clk out_p out_n trim_lo trim_lo trim_lo trim_lo trim_lo trim_hi d0 d1 d2 d3 d4 d5 ds vdd vss eslicer
Xload out_p vdd vss slicer_load

* DECISION TAKEN
* Above 1.2 V once the latch has split by more than 1.2 V and the SR latch output
* agrees with it by more than 1.2 V.
Bdone done vss v = min((v(out_p)-v(out_n))*sgn(v(xdut.xn)-v(xdut.xp)), abs(v(xdut.xn)-v(xdut.xp)))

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
    let n = 0
    foreach source vd0 vd1 vd2 vd3 vd4 vd5
      let level = rail * (floor(code / 2^n) - 2 * floor(code / 2^(n + 1)))
      alter $source dc = $&level
      let n = n + 1
    end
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
        let a = vcm + vprev / 2
        let b = vcm + vid / 2
        compose wave values 0 $&a 1.6e-9 $&a 1.7e-9 $&b
        alter @vin_p[pwl] = wave
        let a = 2 * vcm - a
        let b = 2 * vcm - b
        compose wave values 0 $&a 1.6e-9 $&a 1.7e-9 $&b
        alter @vin_n[pwl] = wave
        tran 5p 4.8n
        let last = length(v(out_p)) - 1
        let swing = v(out_p)[last] - v(out_n)[last]
        if abs(swing) < 1
          let undecided = undecided + 1
        end
        if swing > 0
          let hi = vid
        else
          let lo = vid
        end

* OPERATING POINT
        if k = 0
          let outside = 0
          foreach net in_p in_n clk out_p out_n xdut.dp xdut.dn xdut.cs xdut.xp xdut.xn xdut.vcm_in
            if v($net)[0] > rail + 0.3 or v($net)[0] < -0.3
              let outside = outside + 1
            end
          end
          let vcm_error = v(xdut.vcm_in)[0] - (v(in_p)[0] + v(in_n)[0]) / 2
          if outside > 0
            echo "error: a node of the operating point lies outside the rails by more than 0.3 V"
            quit 1
          end
          if abs(vcm_error) > 0.01
            echo "error: vcm_in is $&vcm_error V from its divider value"
            quit 1
          end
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
.endc
.end
