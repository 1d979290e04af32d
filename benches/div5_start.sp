div5 start-up from all eight ring states

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* P0 CLOCK
* The source is inverted, so p0 rises at about 1 ns, then every 3.2 ns.
Vp0 p0src 0 PULSE({vdd} 0 1n 50p 50p 1.55n 3.2n)
Xp0n p0 p0src vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bench clock driver, near the wn 0.84 row (inverter_tt)
Xp0p p0 p0src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Wp = 2 Wn

* DIVIDERS
Xdiv0 p0 wclk0 ld0_0 ld1_0 ld2_0 ld3_0 vdd vss div5
Xdiv1 p0 wclk1 ld0_1 ld1_1 ld2_1 ld3_1 vdd vss div5
Xdiv2 p0 wclk2 ld0_2 ld1_2 ld2_2 ld3_2 vdd vss div5
Xdiv3 p0 wclk3 ld0_3 ld1_3 ld2_3 ld3_3 vdd vss div5
Xdiv4 p0 wclk4 ld0_4 ld1_4 ld2_4 ld3_4 vdd vss div5
Xdiv5 p0 wclk5 ld0_5 ld1_5 ld2_5 ld3_5 vdd vss div5
Xdiv6 p0 wclk6 ld0_6 ld1_6 ld2_6 ld3_6 vdd vss div5
Xdiv7 p0 wclk7 ld0_7 ld1_7 ld2_7 ld3_7 vdd vss div5

* NEXT-STAGE LOADS
* deser5 inputs and their routes (150 um for ld, 300 um and the logic clock root for wclk)
Cwclk0 wclk0 0 60f
Cld0_0 ld0_0 0 26f
Cld1_0 ld1_0 0 24f
Cld2_0 ld2_0 0 24f
Cld3_0 ld3_0 0 24f
Cwclk1 wclk1 0 60f
Cld0_1 ld0_1 0 26f
Cld1_1 ld1_1 0 24f
Cld2_1 ld2_1 0 24f
Cld3_1 ld3_1 0 24f
Cwclk2 wclk2 0 60f
Cld0_2 ld0_2 0 26f
Cld1_2 ld1_2 0 24f
Cld2_2 ld2_2 0 24f
Cld3_2 ld3_2 0 24f
Cwclk3 wclk3 0 60f
Cld0_3 ld0_3 0 26f
Cld1_3 ld1_3 0 24f
Cld2_3 ld2_3 0 24f
Cld3_3 ld3_3 0 24f
Cwclk4 wclk4 0 60f
Cld0_4 ld0_4 0 26f
Cld1_4 ld1_4 0 24f
Cld2_4 ld2_4 0 24f
Cld3_4 ld3_4 0 24f
Cwclk5 wclk5 0 60f
Cld0_5 ld0_5 0 26f
Cld1_5 ld1_5 0 24f
Cld2_5 ld2_5 0 24f
Cld3_5 ld3_5 0 24f
Cwclk6 wclk6 0 60f
Cld0_6 ld0_6 0 26f
Cld1_6 ld1_6 0 24f
Cld2_6 ld2_6 0 24f
Cld3_6 ld3_6 0 24f
Cwclk7 wclk7 0 60f
Cld0_7 ld0_7 0 26f
Cld1_7 ld1_7 0 24f
Cld2_7 ld2_7 0 24f
Cld3_7 ld3_7 0 24f

* START STATES
* Instance k starts with (q0 q1 q2) = bits 2, 1, 0 of k, master and slave
* agreeing (the master node m is the inverted bit). The high level is 1.7 V,
* below every corner supply.
.ic v(xdiv0.q0)=0 v(xdiv0.xq0.m)=1.7
.ic v(xdiv0.q1)=0 v(xdiv0.xq1.m)=1.7
.ic v(xdiv0.q2)=0 v(xdiv0.xq2.m)=1.7
.ic v(xdiv1.q0)=0 v(xdiv1.xq0.m)=1.7
.ic v(xdiv1.q1)=0 v(xdiv1.xq1.m)=1.7
.ic v(xdiv1.q2)=1.7 v(xdiv1.xq2.m)=0
.ic v(xdiv2.q0)=0 v(xdiv2.xq0.m)=1.7
.ic v(xdiv2.q1)=1.7 v(xdiv2.xq1.m)=0
.ic v(xdiv2.q2)=0 v(xdiv2.xq2.m)=1.7
.ic v(xdiv3.q0)=0 v(xdiv3.xq0.m)=1.7
.ic v(xdiv3.q1)=1.7 v(xdiv3.xq1.m)=0
.ic v(xdiv3.q2)=1.7 v(xdiv3.xq2.m)=0
.ic v(xdiv4.q0)=1.7 v(xdiv4.xq0.m)=0
.ic v(xdiv4.q1)=0 v(xdiv4.xq1.m)=1.7
.ic v(xdiv4.q2)=0 v(xdiv4.xq2.m)=1.7
.ic v(xdiv5.q0)=1.7 v(xdiv5.xq0.m)=0
.ic v(xdiv5.q1)=0 v(xdiv5.xq1.m)=1.7
.ic v(xdiv5.q2)=1.7 v(xdiv5.xq2.m)=0
.ic v(xdiv6.q0)=1.7 v(xdiv6.xq0.m)=0
.ic v(xdiv6.q1)=1.7 v(xdiv6.xq1.m)=0
.ic v(xdiv6.q2)=0 v(xdiv6.xq2.m)=1.7
.ic v(xdiv7.q0)=1.7 v(xdiv7.xq0.m)=0
.ic v(xdiv7.q1)=1.7 v(xdiv7.xq1.m)=0
.ic v(xdiv7.q2)=1.7 v(xdiv7.xq2.m)=0

* Every figure is read after 7.2 ns, between the outputs of the second and the third p0
* rise. wclk rises a divider delay after a p0 rise and repeats every 16 ns, so its second
* rise after 7.2 ns follows the twelfth p0 rise (36.3 ns) whatever the start state, and
* nothing is read later.
.option klu
.tran 20p 38n

.control
run
let vh = v(vdd)[0] / 2
let failures = 0

* OPERATING POINT
* Every net at the first time point, the DC solution with the start states
* held, must lie within 0.3 V of the rails.
let rail = v(vdd)[0]
let nets = 0
foreach net vdd p0src p0
  let level = v($net)[0]
  let nets = nets + 1
  if level > rail + 0.3 | level < -0.3
    let failures = failures + 1
    echo "operating point: $net at $&level V"
  end
end
foreach k 0 1 2 3 4 5 6 7
  foreach net wclk$k ld0_$k ld1_$k ld2_$k ld3_$k
    let level = v($net)[0]
    let nets = nets + 1
    if level > rail + 0.3 | level < -0.3
      let failures = failures + 1
      echo "operating point: $net at $&level V"
    end
  end
  foreach net ckb cki nra d0 q0 q1 q2 nq1 a0 a0s a3 a3s r12 r12b w1 w2 xq0.mp xq0.m xq0.mn xq0.sp xq0.sn xq1.mp xq1.m xq1.mn xq1.sp xq1.sn xq2.mp xq2.m xq2.mn xq2.sp xq2.sn xr12.mp xr12.m xr12.mn xr12.sp xr12.sn
    let level = v(xdiv{$k}.$net)[0]
    let nets = nets + 1
    if level > rail + 0.3 | level < -0.3
      let failures = failures + 1
      echo "operating point: xdiv{$k}.$net at $&level V"
    end
  end
end

* CHECK EACH START STATE
* Two p0 rises clear every unused state, so a ring still in one when timing is read
* counts as a failure.
let t_read = 7.2n
foreach k 0 1 2 3 4 5 6 7
  let t_w1 = -1
  let t_w2 = -1
  let t_l0 = -1
  let t_l0f = -1
  let t_l1 = -1
  let t_l3 = -1
  meas tran t_l0 when v(ld0_$k)=$&vh rise=1 td=$&t_read
  meas tran t_l0f when v(ld0_$k)=$&vh fall=1 td=$&t_read
  meas tran t_w1 when v(wclk$k)=$&vh rise=1 td=$&t_read
  meas tran t_w2 when v(wclk$k)=$&vh rise=2 td=$&t_read
  meas tran t_l1 when v(ld1_$k)=$&vh rise=1 td=$&t_read
  meas tran t_l3 when v(ld3_$k)=$&vh rise=1 td=$&t_read
  let word = t_w2 - t_w1
  let width = t_l0f - t_l0
  if t_l0f < t_l0
    let width = width + 16e-9
  end
  let lag1 = t_l1 - t_l0
  let lag3 = t_l3 - t_l0
  let lagw = t_w1 - t_l0
  if lag1 < 0
    let lag1 = lag1 + 16e-9
  end
  if lag3 < 0
    let lag3 = lag3 + 16e-9
  end
  if lagw < 0
    let lagw = lagw + 16e-9
  end
  let bad = 0

  foreach i 0 1 2
    let q_read = -1
    meas tran q_read find v(xdiv{$k}.q$i) at=$&t_read
    if q_read lt -0.5
      let bad = 1
    end
    let read$i = q_read gt vh
  end
  let unused = read1 * (1 - read0) * (1 - read2) + read0 * read2
  if unused gt 0
    let bad = 1
    echo "start state $k: ring in an unused state when timing is read"
  end

  let state = $k
  let want0 = floor(state / 4)
  let want1 = floor(state / 2) - 2 * want0
  let want2 = state - 2 * floor(state / 2)
  foreach i 0 1 2
    let q_start = -1
    meas tran q_start find v(xdiv{$k}.q$i) at=0.5n
    let want = want$i
    if q_start < -0.5 | abs(q_start - want * 2 * vh) > vh
      let bad = 1
      echo "start state $k: q$i did not start at its .ic level"
    end
  end

  if t_w1 < 0 | t_w2 < 0 | t_l0 < 0 | t_l0f < 0 | t_l1 < 0 | t_l3 < 0
    let bad = 1
  end
  if abs(word - 16e-9) > 0.1e-9
    let bad = 1
  end
  if abs(width - 3.2e-9) > 0.2e-9
    let bad = 1
  end
  if abs(lag1 - 1.6e-9) > 0.4e-9 | abs(lag3 - 3.2e-9) > 0.4e-9 | abs(lagw - 12.8e-9) > 0.4e-9
    let bad = 1
  end
  let failures = failures + bad
  let word_ns = word * 1e9
  let lag1_ps = lag1 * 1e12
  let lag3_ps = lag3 * 1e12
  let lagw_ns = lagw * 1e9
  echo "start state $k: word $&word_ns ns, ld1 lag $&lag1_ps ps, ld3 lag $&lag3_ps ps, wclk lag $&lagw_ns ns, bad $&bad"
end

* CLOCK TO OUTPUT
let t_p0 = -1
let t_wclk = -1
meas tran t_p0 when v(p0)=$&vh rise=5
meas tran t_wclk when v(wclk0)=$&vh rise=1 td=$&t_read
let lead = 0
if t_p0 < 0 | t_wclk < 0
  let failures = failures + 1
else
  let phase = (t_wclk - t_p0) / 3.2e-9
  let lead = (t_wclk - t_p0 - 3.2e-9 * floor(phase)) * 1e12
end

echo "op_nets_checked = $&nets"
echo "div5_start_states = 8"
echo "div5_start_failures = $&failures"
echo "div5_ck_to_wclk_ps = $&lead"
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
