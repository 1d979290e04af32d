slicer_dc: offset, trim step and range, and decision delay of the data and error slicers

.include $ROOT/benches/slicer_fixture.sp

.param vcm=1.25 vprev=-0.05 vid_d=0 vid_e=0 code=32
.param b0={vdd*(floor(code/1)-2*floor(code/2))} b1={vdd*(floor(code/2)-2*floor(code/4))}
.param b2={vdd*(floor(code/4)-2*floor(code/8))} b3={vdd*(floor(code/8)-2*floor(code/16))}
.param b4={vdd*(floor(code/16)-2*floor(code/32))} b5={vdd*(floor(code/32)-2*floor(code/64))}

Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK
* One driver serves both slicers, as sck0 does in the lane.
Vck ck_src vss pulse(0 {vdd} 0.5n 50p 50p 1.55n 3.2n)
Rck ck_src ck 100
Xck ck clk vdd vss slicer_clock_driver

* SUMMER STAND-INS
* The first edge decides vprev, so the searched edge always follows the opposite decision.
Vd_p srcd_p vss pwl(0 {vcm+vprev/2} 2n {vcm+vprev/2} 2.1n {vcm+vid_d/2})
Vd_n srcd_n vss pwl(0 {vcm-vprev/2} 2n {vcm-vprev/2} 2.1n {vcm-vid_d/2})
Rd_p srcd_p ind_p 700
Rd_n srcd_n ind_n 700
Cw_ind_p ind_p vss 7.5f $ 50 um
Cw_ind_n ind_n vss 7.5f $ 50 um
Ve_p srce_p vss pwl(0 {vcm+vprev/2} 2n {vcm+vprev/2} 2.1n {vcm+vid_e/2})
Ve_n srce_n vss pwl(0 {vcm-vprev/2} 2n {vcm-vprev/2} 2.1n {vcm-vid_e/2})
Re_p srce_p ine_p 700
Re_n srce_n ine_n 700
Cw_ine_p ine_p vss 7.5f $ 50 um
Cw_ine_n ine_n vss 7.5f $ 50 um

* TRIM CODE
Vt0 t0_src vss {b0}
Vt1 t1_src vss {b1}
Vt2 t2_src vss {b2}
Vt3 t3_src vss {b3}
Vt4 t4_src vss {b4}
Vt5 t5_src vss {b5}
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k
Rt4 t4_src t4 1k
Rt5 t5_src t5 1k

* THRESHOLD AT ZERO
Vlow low_src vss 0
Rlow low_src low 1k

* DEVICES UNDER TEST
Xdata ind_p ind_n clk outd_p outd_n t0 t1 t2 t3 t4 t5 vdd vss slicer
Xerror ine_p ine_n clk oute_p oute_n t0 t1 t2 t3 t4 t5 low low low low low low low vdd vss eslicer
Xloadd outd_p vdd vss slicer_load
Xloade oute_p vdd vss slicer_load

.control
set codes = ( 32 0 63 31 33 )
let half = 0
let undecided = 0
let delay_d = 0
let delay_e = 0
foreach c $codes
  let thrd_$c = 0
  let thre_$c = 0
end

* THRESHOLD SEARCH
foreach c $codes
  let lod = -0.2
  let hid = 0.2
  let loe = -0.2
  let hie = 0.2
  let k = 0
  while k < 12
    let midd = (lod + hid) / 2
    let mide = (loe + hie) / 2
    alterparam vid_d = $&midd
    alterparam vid_e = $&mide
    alterparam code = $c
    reset
    tran 5p 5.2n
    let last = length(v(outd_p)) - 1
    let swingd = v(outd_p)[last] - v(outd_n)[last]
    let swinge = v(oute_p)[last] - v(oute_n)[last]
    if abs(swingd) < 1 or abs(swinge) < 1
      let undecided = undecided + 1
    end
    if swingd > 0
      let hid = midd
    else
      let lod = midd
    end
    if swinge > 0
      let hie = mide
    else
      let loe = mide
    end
    let k = k + 1
    destroy all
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
alterparam code = 32
let over_d = thrd_32 + 0.01
let over_e = thre_32 + 0.01
alterparam vid_d = $&over_d
alterparam vid_e = $&over_e
alterparam vprev = -0.05
reset
tran 2p 5.2n
let half = v(vdd)[0] / 2

* OPERATING POINT
let rail = v(vdd)[0]
let outside = 0
foreach net ind_p ind_n ine_p ine_n clk outd_p outd_n oute_p oute_n xdata.dp xdata.dn xdata.cs xdata.xp xdata.xn xerror.dp xerror.dn xerror.cs xerror.xp xerror.xn xerror.vcm_in
  if v($net)[0] > rail + 0.3 or v($net)[0] < -0.3
    let outside = outside + 1
  end
end
let vcm_error = v(xerror.vcm_in)[0] - (v(ine_p)[0] + v(ine_n)[0]) / 2
if outside > 0
  echo "error: a node of the operating point lies outside the rails by more than 0.3 V"
  quit 1
end
if abs(vcm_error) > 0.01
  echo "error: the error slicer's vcm_in is $&vcm_error V from its divider value"
  quit 1
end
if undecided > 0
  echo "error: $&undecided threshold-search decisions were not complete"
  quit 1
end

meas tran clk_rise when v(clk)=half rise=2
meas tran outd_rise when v(outd_p)=half rise=1 from=3.7n
meas tran oute_rise when v(oute_p)=half rise=1 from=3.7n
let delay_d = outd_rise - clk_rise
let delay_e = oute_rise - clk_rise

let over_d = thrd_32 - 0.01
let over_e = thre_32 - 0.01
alterparam vid_d = $&over_d
alterparam vid_e = $&over_e
alterparam vprev = 0.05
reset
tran 2p 5.2n
meas tran clk_fall when v(clk)=half rise=2
meas tran outd_fall when v(outd_n)=half rise=1 from=3.7n
meas tran oute_fall when v(oute_n)=half rise=1 from=3.7n

let delay_ps = max(delay_d, outd_fall - clk_fall) * 1e12
let e_delay_ps = max(delay_e, oute_fall - clk_fall) * 1e12
echo "delay_ps = $&delay_ps"
echo "e_delay_ps = $&e_delay_ps"
.endc
.end
