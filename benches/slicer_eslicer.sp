slicer_eslicer: threshold of the error slicer against its code and sign

.include $ROOT/benches/slicer_fixture.sp

.param vcm=1.25 vid=0 vprev=-0.3 code=0 sign=0
.param b0={vdd*(floor(code/1)-2*floor(code/2))} b1={vdd*(floor(code/2)-2*floor(code/4))}
.param b2={vdd*(floor(code/4)-2*floor(code/8))} b3={vdd*(floor(code/8)-2*floor(code/16))}
.param b4={vdd*(floor(code/16)-2*floor(code/32))} b5={vdd*(floor(code/32)-2*floor(code/64))}

Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK
Vck ck_src vss pulse(0 {vdd} 0.5n 50p 50p 1.55n 3.2n)
Rck ck_src ck 100
Xck ck clk vdd vss slicer_clock_driver

* SUMMER STAND-IN
Vin_p src_p vss pwl(0 {vcm+vprev/2} 2n {vcm+vprev/2} 2.1n {vcm+vid/2})
Vin_n src_n vss pwl(0 {vcm-vprev/2} 2n {vcm-vprev/2} 2.1n {vcm-vid/2})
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
Vd0 d0_src vss {b0}
Vd1 d1_src vss {b1}
Vd2 d2_src vss {b2}
Vd3 d3_src vss {b3}
Vd4 d4_src vss {b4}
Vd5 d5_src vss {b5}
Vds ds_src vss {sign*vdd}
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

.control
set codes = ( 0 32 63 )
set signs = ( 0 1 )
let thr_0_0 = 0
let thr_0_63 = 0
let thr_1_63 = 0
let undecided = 0

* THRESHOLD SEARCH
foreach s $signs
  foreach c $codes
    let lo = -0.3
    let hi = 0.3
    let k = 0
    while k < 12
      let mid = (lo + hi) / 2
      alterparam vid = $&mid
      alterparam code = $c
      alterparam sign = $s
      alterparam vprev = -0.3
      reset
      tran 5p 5.2n
      let last = length(v(out_p)) - 1
      let swing = v(out_p)[last] - v(out_n)[last]
      if abs(swing) < 1
        let undecided = undecided + 1
      end
      if swing > 0
        let hi = mid
      else
        let lo = mid
      end

* OPERATING POINT
      if k = 0
        let rail = v(vdd)[0]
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
