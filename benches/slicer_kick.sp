slicer_kick: kickback of the data and error slicers on the real summer output

.include $ROOT/benches/slicer_fixture.sp

* Held-sample common mode of the track-and-hold followers at each corner, from the lane
.param vhold={vdd < 1.75 ? 1.177 : (vdd < 1.85 ? 1.106 : 1.022)}
.param vin=0.01

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpark park 0 0.8

* REFERENCES
Iref_pre vdd ib_pre 20u
Rref_pre vdd ib_pre 100Meg
Iref_main vdd ib_main 30u $ as the bias block gives the main DAC
Rref_main vdd ib_main 100Meg
Iref_post vdd ib_post 20u
Rref_post vdd ib_post 100Meg

* CODES
* Main at full scale, pre and post at zero, every sign adding.
Vone one_src vss {vdd}
Rone one_src one 1k
Vzero zero_src vss 0
Rzero zero_src zero 1k

* TAP DACS
* Output 0 feeds the summer of a data slicer alone, output 1 the summer of phase 0.
Xdac_pre zero zero zero zero zero zero zero ib_pre it_pre1 it_pre0 park park ic_pre1 ic_pre0 park park vdd vss tapdac
Xdac_main one one one one one one one ib_main it_main1 it_main0 park park ic_main1 ic_main0 park park vdd vss tapdac
Xdac_post zero zero zero zero zero zero zero ib_post it_post1 it_post0 park park ic_post1 ic_post0 park park vdd vss tapdac
Cw_it_pre1 it_pre1 vss 15f $ 100 um
Cw_it_main1 it_main1 vss 15f $ 100 um
Cw_it_post1 it_post1 vss 15f $ 100 um
Cw_ic_pre1 ic_pre1 vss 15f $ 100 um
Cw_ic_main1 ic_main1 vss 15f $ 100 um
Cw_ic_post1 ic_post1 vss 15f $ 100 um
Cw_it_pre0 it_pre0 vss 15f $ 100 um
Cw_it_main0 it_main0 vss 15f $ 100 um
Cw_it_post0 it_post0 vss 15f $ 100 um
Cw_ic_pre0 ic_pre0 vss 15f $ 100 um
Cw_ic_main0 ic_main0 vss 15f $ 100 um
Cw_ic_post0 ic_post0 vss 15f $ 100 um

* HELD SAMPLES
* Follower outputs through 1 kohm and 30 fF of route. Main is -10, +10 and -10 mV at
* the three clock edges, so that each measured edge follows the opposite decision.
Vh_mp hm_src_p vss pwl(0 {vhold-vin/2} 1.6n {vhold-vin/2} 1.7n {vhold+vin/2} 4.8n {vhold+vin/2} 4.9n {vhold-vin/2})
Vh_mn hm_src_n vss pwl(0 {vhold+vin/2} 1.6n {vhold+vin/2} 1.7n {vhold-vin/2} 4.8n {vhold-vin/2} 4.9n {vhold+vin/2})
Vh_z hz_src vss {vhold}
Rh_mp hm_src_p hm_p 1k
Rh_mn hm_src_n hm_n 1k
Rh_zp hz_src hz_p 1k
Rh_zn hz_src hz_n 1k
Cw_hm_p hm_p vss 30f $ 200 um
Cw_hm_n hm_n vss 30f $ 200 um
Cw_hz_p hz_p vss 30f $ 200 um
Cw_hz_n hz_n vss 30f $ 200 um

* SUMMERS
Xsum1 hz_p hz_n hm_p hm_n hz_p hz_n it_pre1 it_main1 it_post1 ic_pre1 ic_main1 ic_post1 zero zero zero sum1_p sum1_n vdd vss summer
Xsum0 hz_p hz_n hm_p hm_n hz_p hz_n it_pre0 it_main0 it_post0 ic_pre0 ic_main0 ic_post0 zero zero zero sum0_p sum0_n vdd vss summer

* CLOCKS
* The error slicer has its own driver on the same phase as the data slicer of sum0.
Vck ck_src vss pulse(0 {vdd} 0.1n 50p 50p 1.55n 3.2n)
Rck ck_src ck 100
Xck1 ck clk1 vdd vss slicer_clock_driver
Xck0 ck clk0 vdd vss slicer_clock_driver
Xcke ck clke vdd vss slicer_clock_driver

* TRIM AND THRESHOLD AT MID-SCALE AND ZERO
Xdata1 sum1_p sum1_n clk1 out1_p out1_n zero zero zero zero zero one vdd vss slicer
Xdata0 sum0_p sum0_n clk0 out0_p out0_n zero zero zero zero zero one vdd vss slicer
Xerror sum0_p sum0_n clke oute_p oute_n zero zero zero zero zero one zero zero zero zero zero zero zero vdd vss eslicer
Xload1 out1_p vdd vss slicer_load
Xload0 out0_p vdd vss slicer_load
Xloade oute_p vdd vss slicer_load

.control
* Every vector is made before the first analysis. One made later belongs to that
* analysis's plot and is lost with destroy all.
let cm_kick_mv = 0
let diff_kick_mv = 0
let cm0_kick_mv = 0
let diff0_kick_mv = 0
let rail = 0
let half = 0
let outside = 0
let vcm_error = 0
let tedge = 0
let t1 = 0
let t0 = 0
let te = 0

* One run of three edges. The second is read for a positive input after a negative
* decision and the third for the reverse, as two runs of two edges would give them.
* The transient stops once every slicer has decided on the third edge, and runs on
* to 1.2 ns after it only when one is still open.
stop when v(out1_n) > 1.2 when v(out0_n) > 1.2 when v(oute_n) > 1.2 when time > 6.5n
tran 2p 7.7n

* OPERATING POINT
let rail = v(vdd)[0]
let half = rail / 2
let outside = 0
foreach net sum0_p sum0_n sum1_p sum1_n hm_p hm_n hz_p hz_n it_main0 it_main1 ic_main0 ic_pre0 ic_post0 it_pre0 it_post0 clk0 clk1 clke out0_p out0_n out1_p out1_n oute_p oute_n xdata0.dp xdata0.dn xdata0.cs xdata1.dp xdata1.dn xdata1.cs xerror.dp xerror.dn xerror.cs xerror.vcm_in
  if v($net)[0] > rail + 0.3 or v($net)[0] < -0.3
    let outside = outside + 1
  end
end
let vcm_error = v(xerror.vcm_in)[0] - (v(sum0_p)[0] + v(sum0_n)[0]) / 2
if outside > 0
  echo "error: a node of the operating point lies outside the rails by more than 0.3 V"
  quit 1
end
if abs(vcm_error) > 0.01
  echo "error: the error slicer's vcm_in is $&vcm_error V from its divider value"
  quit 1
end
if v(it_main0)[0] < 0.1
  echo "error: the main tap DAC output is out of compliance"
  quit 1
end

* KICK AT THE SECOND AND THIRD EDGES
let cm1 = (v(sum1_p) + v(sum1_n)) / 2
let d1 = v(sum1_p) - v(sum1_n)
let cm0 = (v(sum0_p) + v(sum0_n)) / 2
let d0 = v(sum0_p) - v(sum0_n)
foreach s 1 -1
  let tedge = 0
  let t1 = 0
  let t0 = 0
  let te = 0
  if $s > 0
    meas tran tedge when v(clk1)=half rise=2
    meas tran t1 when v(out1_p)=half rise=1 from=3.3n
    meas tran t0 when v(out0_p)=half rise=1 from=3.3n
    meas tran te when v(oute_p)=half rise=1 from=3.3n
  else
    meas tran tedge when v(clk1)=half rise=3
    meas tran t1 when v(out1_n)=half rise=1 from=6.5n
    meas tran t0 when v(out0_n)=half rise=1 from=6.5n
    meas tran te when v(oute_n)=half rise=1 from=6.5n
  end
  if tedge = 0 or t1 = 0 or t0 = 0 or te = 0
    echo "error: a slicer had not decided 1.2 ns after the clock edge of polarity $s"
    quit 1
  end
  let tbefore = tedge - 10p
  meas tran cm1_ref find cm1 at=$&tbefore
  meas tran d1_ref find d1 at=$&tbefore
  meas tran cm0_ref find cm0 at=$&tbefore
  meas tran d0_ref find d0 at=$&tbefore
  let tend0 = max(t0, te)
  let dev_cm1 = abs(cm1 - cm1_ref)
  let dev_d1 = abs(d1 - d1_ref)
  let dev_cm0 = abs(cm0 - cm0_ref)
  let dev_d0 = abs(d0 - d0_ref)
  meas tran k_cm1 max dev_cm1 from=$&tedge to=$&t1
  meas tran k_d1 max dev_d1 from=$&tedge to=$&t1
  meas tran k_cm0 max dev_cm0 from=$&tedge to=$&tend0
  meas tran k_d0 max dev_d0 from=$&tedge to=$&tend0
  let delay1 = (t1 - tedge) * 1e12
  let delay0 = (t0 - tedge) * 1e12
  let delaye = (te - tedge) * 1e12
  echo "polarity $s: sum1 cm $&k_cm1 diff $&k_d1, sum0 cm $&k_cm0 diff $&k_d0, delays $&delay1 $&delay0 $&delaye ps, sum cm $&cm1_ref"
  let cm_kick_mv = max(cm_kick_mv, k_cm1 * 1000)
  let diff_kick_mv = max(diff_kick_mv, k_d1 * 1000)
  let cm0_kick_mv = max(cm0_kick_mv, k_cm0 * 1000)
  let diff0_kick_mv = max(diff0_kick_mv, k_d0 * 1000)
end

let kickback_mv = max(max(cm_kick_mv, diff_kick_mv), max(cm0_kick_mv, diff0_kick_mv))
echo "kick_cm_mv = $&cm_kick_mv"
echo "kick_diff_mv = $&diff_kick_mv"
echo "kick_sum0_cm_mv = $&cm0_kick_mv"
echo "kick_sum0_diff_mv = $&diff0_kick_mv"
echo "kickback_mv = $&kickback_mv"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
