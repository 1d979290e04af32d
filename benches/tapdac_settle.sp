tapdac_settle: main tap DAC reference after the summer tails leave triode

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* HELD LEVELS
* The lane's operating point has every track switch open, so the held nodes float near
* 0.16 V and the main pairs' tails sit in triode. The first track pulses lift them to the
* follower output common mode of the corner (lane bench, 1.177, 1.106 and 1.022 V at slow,
* tt and fast). The step scale is set to 0 for the operating point of the settled state.
.param vfloat = 0.16
.param vheld = {vdd < 1.75 ? 1.177 : vdd > 1.85 ? 1.022 : 1.106}
.param step_on = 1
Vheld hbase 0 {vheld}
Vstep hsrc hbase pwl(0 {step_on * (vfloat - vheld)} 10n {step_on * (vfloat - vheld)} 10.5n 0)
Rh0p hsrc h0_p 500 $ follower output resistance
Cw_h0_p h0_p vss 30f $ 200 um
Rh0n hsrc h0_n 500 $ follower output resistance
Cw_h0_n h0_n vss 30f $ 200 um
Rh1p hsrc h1_p 500 $ follower output resistance
Cw_h1_p h1_p vss 30f $ 200 um
Rh1n hsrc h1_n 500 $ follower output resistance
Cw_h1_n h1_n vss 30f $ 200 um
Rh2p hsrc h2_p 500 $ follower output resistance
Cw_h2_p h2_p vss 30f $ 200 um
Rh2n hsrc h2_n 500 $ follower output resistance
Cw_h2_n h2_n vss 30f $ 200 um
Rh3p hsrc h3_p 500 $ follower output resistance
Cw_h3_p h3_p vss 30f $ 200 um
Rh3n hsrc h3_n 500 $ follower output resistance
Cw_h3_n h3_n vss 30f $ 200 um

* REFERENCES
* The bias gives the main tap DAC 30 uA and the pre and post DACs 20 uA.
Iref_pre vdd ib_pre 20u
Rref_pre vdd ib_pre 100Meg
Cw_ib_pre ib_pre vss 30f $ 200 um
Iref_main vdd ib_main 30u
Rref_main vdd ib_main 100Meg
Cw_ib_main ib_main vss 30f $ 200 um
Iref_post vdd ib_post 20u
Rref_post vdd ib_post 100Meg
Cw_ib_post ib_post vss 30f $ 200 um

* CODES AND SIGNS
* Main at full scale, pre and post at 0, every sign 0, slicers held in reset.
Vhigh high 0 {vdd}
Vlow low 0 0
Rmain_b0 high main_b0 1k
Rpre_b0 low pre_b0 1k
Rpost_b0 low post_b0 1k
Rmain_b1 high main_b1 1k
Rpre_b1 low pre_b1 1k
Rpost_b1 low post_b1 1k
Rmain_b2 high main_b2 1k
Rpre_b2 low pre_b2 1k
Rpost_b2 low post_b2 1k
Rmain_b3 high main_b3 1k
Rpre_b3 low pre_b3 1k
Rpost_b3 low post_b3 1k
Rmain_b4 high main_b4 1k
Rpre_b4 low pre_b4 1k
Rpost_b4 low post_b4 1k
Rmain_b5 high main_b5 1k
Rpre_b5 low pre_b5 1k
Rpost_b5 low post_b5 1k
Rmain_b6 high main_b6 1k
Rpre_b6 low pre_b6 1k
Rpost_b6 low post_b6 1k
Rsp low sp 1k
Rsm low sm 1k
Rso low so 1k
Rsck low sck 1k
Rtrim low trim 1k

* TAP DACS
Xdac_pre pre_b0 pre_b1 pre_b2 pre_b3 pre_b4 pre_b5 pre_b6 ib_pre io_pre0 io_pre1 io_pre2 io_pre3 ic_pre0 ic_pre1 ic_pre2 ic_pre3 vdd vss tapdac
Xdac_main main_b0 main_b1 main_b2 main_b3 main_b4 main_b5 main_b6 ib_main io_main0 io_main1 io_main2 io_main3 ic_main0 ic_main1 ic_main2 ic_main3 vdd vss tapdac
Xdac_post post_b0 post_b1 post_b2 post_b3 post_b4 post_b5 post_b6 ib_post io_post0 io_post1 io_post2 io_post3 ic_post0 ic_post1 ic_post2 ic_post3 vdd vss tapdac
Cw_io_pre0 io_pre0 vss 15f $ 100 um
Cw_ic_pre0 ic_pre0 vss 15f $ 100 um
Cw_io_pre1 io_pre1 vss 15f $ 100 um
Cw_ic_pre1 ic_pre1 vss 15f $ 100 um
Cw_io_pre2 io_pre2 vss 15f $ 100 um
Cw_ic_pre2 ic_pre2 vss 15f $ 100 um
Cw_io_pre3 io_pre3 vss 15f $ 100 um
Cw_ic_pre3 ic_pre3 vss 15f $ 100 um
Cw_io_main0 io_main0 vss 15f $ 100 um
Cw_ic_main0 ic_main0 vss 15f $ 100 um
Cw_io_main1 io_main1 vss 15f $ 100 um
Cw_ic_main1 ic_main1 vss 15f $ 100 um
Cw_io_main2 io_main2 vss 15f $ 100 um
Cw_ic_main2 ic_main2 vss 15f $ 100 um
Cw_io_main3 io_main3 vss 15f $ 100 um
Cw_ic_main3 ic_main3 vss 15f $ 100 um
Cw_io_post0 io_post0 vss 15f $ 100 um
Cw_ic_post0 ic_post0 vss 15f $ 100 um
Cw_io_post1 io_post1 vss 15f $ 100 um
Cw_ic_post1 ic_post1 vss 15f $ 100 um
Cw_io_post2 io_post2 vss 15f $ 100 um
Cw_ic_post2 ic_post2 vss 15f $ 100 um
Cw_io_post3 io_post3 vss 15f $ 100 um
Cw_ic_post3 ic_post3 vss 15f $ 100 um

* CURRENT PROBE
* Zero-volt source in summer 0's main tail, read as the tap current.
Vprobe io_main0 it_main0 0

* SUMMERS
Xsum0 h1_p h1_n h0_p h0_n h3_p h3_n io_pre0 it_main0 io_post0 ic_pre0 ic_main0 ic_post0 sp sm so sum0_p sum0_n vdd vss summer
Xsum1 h2_p h2_n h1_p h1_n h0_p h0_n io_pre1 io_main1 io_post1 ic_pre1 ic_main1 ic_post1 sp sm so sum1_p sum1_n vdd vss summer
Xsum2 h3_p h3_n h2_p h2_n h1_p h1_n io_pre2 io_main2 io_post2 ic_pre2 ic_main2 ic_post2 sp sm so sum2_p sum2_n vdd vss summer
Xsum3 h0_p h0_n h3_p h3_n h2_p h2_n io_pre3 io_main3 io_post3 ic_pre3 ic_main3 ic_post3 sp sm so sum3_p sum3_n vdd vss summer
Cw_sum0_p sum0_p vss 7.5f $ 50 um
Cw_sum0_n sum0_n vss 7.5f $ 50 um
Cw_sum1_p sum1_p vss 7.5f $ 50 um
Cw_sum1_n sum1_n vss 7.5f $ 50 um
Cw_sum2_p sum2_p vss 7.5f $ 50 um
Cw_sum2_n sum2_n vss 7.5f $ 50 um
Cw_sum3_p sum3_p vss 7.5f $ 50 um
Cw_sum3_n sum3_n vss 7.5f $ 50 um

* SLICERS
Xsl0 sum0_p sum0_n sck dec0_p dec0_n trim trim trim trim trim trim vdd vss slicer
Cdec0_p dec0_p vss 5f
Cdec0_n dec0_n vss 5f
Xsl1 sum1_p sum1_n sck dec1_p dec1_n trim trim trim trim trim trim vdd vss slicer
Cdec1_p dec1_p vss 5f
Cdec1_n dec1_n vss 5f
Xsl2 sum2_p sum2_n sck dec2_p dec2_n trim trim trim trim trim trim vdd vss slicer
Cdec2_p dec2_p vss 5f
Cdec2_n dec2_n vss 5f
Xsl3 sum3_p sum3_n sck dec3_p dec3_n trim trim trim trim trim trim vdd vss slicer
Cdec3_p dec3_p vss 5f
Cdec3_n dec3_n vss 5f

.control
* SETTLED STATE
alterparam step_on = 0
reset
op
let tap_final = abs(i(vprobe))
let cm_final = (v(sum0_p) + v(sum0_n)) / 2
let gate_final = v(xdac_main.g)
let tail_final_mv = v(it_main0) * 1000

* START STATE
alterparam step_on = 1
reset
op
let tail_start_mv = v(it_main0) * 1000
* OPERATING POINT CHECK
* ngspice cannot loop over its own vectors, so sed turns the node list into one line per
* node in a script that is sourced. Sourcing loads that script as a second circuit, and
* setcirc 2 returns to this one.
let vdd_op = v(vdd)
let rail_nodes = 0
let rail_excess = 1
display > rail_op.txt
echo 'rail check' > rail.scr
echo '.control' >> rail.scr
echo 'let rail_excess = -1' >> rail.scr
echo '.include rail_body.scr' >> rail.scr
echo '.endc' >> rail.scr
echo 's/^ *\([^ ]*\) *: voltage.*/let rail_excess = max(rail_excess, max(v(\1) - vdd_op, -v(\1)))\nlet rail_nodes = rail_nodes + 1/w rail_body.scr' > rail.sed
shell sed -n -f rail.sed rail_op.txt
source rail.scr
setcirc 2
echo "op_nodes_checked = $&rail_nodes"
if rail_nodes < 10
  echo "error: the operating point check read too few nodes"
  quit 1
end
if rail_excess > 0.3
  echo "error: a node of the operating point lies outside the rails by more than 0.3 V"
  quit 1
end

* STEP
tran 50p 210n 0 0.5n
let tap_error = abs((abs(i(vprobe)) - op1.tap_final) / op1.tap_final)
let cm = (v(sum0_p) + v(sum0_n)) / 2
meas tran tap_peak max tap_error from=10n to=210n
meas tran tap_t60 find tap_error at=70n
meas tran tap_end find tap_error at=210n
meas tran cm_t60 find cm at=70n
meas tran gate_peak max v(xdac_main.g) from=10n to=210n
meas tran gate_t30 find v(xdac_main.g) at=40n
meas tran gate_t60 find v(xdac_main.g) at=70n

* SETTLING
* Settling runs from the held-input step at 10 ns to the last time the tap current is
* 1 % from its settled value. A tap still outside 1 % at the end reads as the whole run.
let tap_settle_ns = 200
if tap_end < 0.01
  let tap_settle_ns = 0
  if tap_peak > 0.01
    meas tran t_last when tap_error=0.01 cross=last
    let tap_settle_ns = (t_last - 10n) * 1e9
  end
end
let tap_residual_60ns_pct = tap_t60 * 100
let cm_residual_60ns_mv = (cm_t60 - op1.cm_final) * 1000
let gate_step_mv = (gate_peak - op1.gate_final) * 1000
let gate_tau_ns = 30 / ln((gate_t30 - op1.gate_final) / (gate_t60 - op1.gate_final))
let tail_start_mv = op2.tail_start_mv
let tail_final_mv = op1.tail_final_mv
echo "tap_settle_ns = $&tap_settle_ns"
echo "tap_residual_60ns_pct = $&tap_residual_60ns_pct"
echo "gate_step_mv = $&gate_step_mv"
echo "gate_tau_ns = $&gate_tau_ns"
echo "cm_residual_60ns_mv = $&cm_residual_60ns_mv"
echo "tail_start_mv = $&tail_start_mv"
echo "tail_final_mv = $&tail_final_mv"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
