slicer clock to the reopening of the slice that feeds the summer post input
.param tper=3.2n tedge=66.7p tfirst=100p

* SUPPLIES
vdd_dut vdd 0 {vdd}
vdd_bench vddb 0 {vdd}

* REFERENCE AND BIAS
iref vddb iref 20u
rref vddb iref 100meg
xbias iref ib_ctle ib_th ib_pre ib_main ib_post ib_pi vdd 0 bias
rl_ctle ib_ctle 0 30k
Cw_ib_th ib_th 0 22.5f $ 150 um
Cw_ib_pre ib_pre 0 30f $ 200 um
Cw_ib_main ib_main 0 30f $ 200 um
Cw_ib_post ib_post 0 30f $ 200 um
Cw_ib_pi ib_pi 0 45f $ 300 um

* QUADRATURE CLOCKS
* The operating point is already the steady state of the static clocks, so the first edge
* comes at tfirst with no wait before it.
vci_p si_p 0 pulse({vdd-0.6} {vdd-0.2} {tfirst-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
vci_n si_n 0 pulse({vdd-0.2} {vdd-0.6} {tfirst-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
vcq_p sq_p 0 pulse({vdd-0.6} {vdd-0.2} {tfirst+0.25*tper-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
vcq_n sq_n 0 pulse({vdd-0.2} {vdd-0.6} {tfirst+0.25*tper-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
rci_p si_p ci_p 50
rci_n si_n ci_n 50
rcq_p sq_p cq_p 50
rcq_n sq_n cq_n 50

* CODES
* Interpolator at code 0, main tap at full scale, pre and post at 32, signs 0, slicer
* trims at mid-range and the error threshold at 0.
vlo lo 0 0
vhi hi_src 0 {vdd}
rhi hi_src hi 1k

* INPUT
* A square wave at half the clock rate, so every slice takes the opposite sign from its
* previous sample and each reopening moves its held output by the full swing.
vin_p sin_p 0 pulse(0.5 0.4 {tfirst+tper/2-25p} 50p 50p {tper-50p} {2*tper})
vin_n sin_n 0 pulse(0.4 0.5 {tfirst+tper/2-25p} 50p 50p {tper-50p} {2*tper})
rin_p sin_p in_p 470
rin_n sin_n in_n 470
Cw_in_p in_p 0 15f $ 100 um
Cw_in_n in_n 0 15f $ 100 um

* CLOCKS
xpi ci_p ci_n cq_p cq_n lo lo lo lo lo lo lo ib_pi oi_p oi_n oq_p oq_n vdd 0 pi
Cw_oi_p oi_p 0 7.5f $ 50 um
Cw_oi_n oi_n 0 7.5f $ 50 um
Cw_oq_p oq_p 0 7.5f $ 50 um
Cw_oq_n oq_n 0 7.5f $ 50 um
xck oi_p oi_n oq_p oq_n p0 p1 p2 p3 sck0 sck1 sck2 sck3 esck vdd 0 ckbuf
Cw_p0 p0 0 30f $ 200 um
Cw_p1 p1 0 30f $ 200 um
Cw_p2 p2 0 30f $ 200 um
Cw_p3 p3 0 30f $ 200 um
Cw_sck0 sck0 0 15f $ 100 um
Cw_sck1 sck1 0 15f $ 100 um
Cw_sck2 sck2 0 15f $ 100 um
Cw_sck3 sck3 0 15f $ 100 um
Cw_esck esck 0 15f $ 100 um
xdiv p0 wclk ld0 ld1 ld2 ld3 vdd 0 div5
Cw_wclk wclk 0 45f $ 300 um

* TRACK AND HOLD
xth in_p in_n p0 p1 p2 p3 h0_p h0_n h1_p h1_n h2_p h2_n h3_p h3_n ib_th vdd 0 th_quad
Cw_h0_p h0_p 0 30f $ 200 um
Cw_h0_n h0_n 0 30f $ 200 um
Cw_h1_p h1_p 0 30f $ 200 um
Cw_h1_n h1_n 0 30f $ 200 um
Cw_h2_p h2_p 0 30f $ 200 um
Cw_h2_n h2_n 0 30f $ 200 um
Cw_h3_p h3_p 0 30f $ 200 um
Cw_h3_n h3_n 0 30f $ 200 um

* TAP DACS
xdac_pre lo lo lo lo lo hi lo ib_pre io_pre0 io_pre1 io_pre2 io_pre3 ic_pre0 ic_pre1 ic_pre2 ic_pre3 vdd 0 tapdac
xdac_main hi hi hi hi hi hi hi ib_main io_main0 io_main1 io_main2 io_main3 ic_main0 ic_main1 ic_main2 ic_main3 vdd 0 tapdac
xdac_post lo lo lo lo lo hi lo ib_post io_post0 io_post1 io_post2 io_post3 ic_post0 ic_post1 ic_post2 ic_post3 vdd 0 tapdac

* SUMMERS
xsum0 h1_p h1_n h0_p h0_n h3_p h3_n io_pre0 io_main0 io_post0 ic_pre0 ic_main0 ic_post0 lo lo lo sum0_p sum0_n vdd 0 summer
xsum1 h2_p h2_n h1_p h1_n h0_p h0_n io_pre1 io_main1 io_post1 ic_pre1 ic_main1 ic_post1 lo lo lo sum1_p sum1_n vdd 0 summer
xsum2 h3_p h3_n h2_p h2_n h1_p h1_n io_pre2 io_main2 io_post2 ic_pre2 ic_main2 ic_post2 lo lo lo sum2_p sum2_n vdd 0 summer
xsum3 h0_p h0_n h3_p h3_n h2_p h2_n io_pre3 io_main3 io_post3 ic_pre3 ic_main3 ic_post3 lo lo lo sum3_p sum3_n vdd 0 summer
Cw_sum0_p sum0_p 0 7.5f $ 50 um
Cw_sum0_n sum0_n 0 7.5f $ 50 um
Cw_sum1_p sum1_p 0 7.5f $ 50 um
Cw_sum1_n sum1_n 0 7.5f $ 50 um
Cw_sum2_p sum2_p 0 7.5f $ 50 um
Cw_sum2_n sum2_n 0 7.5f $ 50 um
Cw_sum3_p sum3_p 0 7.5f $ 50 um
Cw_sum3_n sum3_n 0 7.5f $ 50 um

* SLICERS
xsl0 sum0_p sum0_n sck0 dec0_p dec0_n lo lo lo lo lo hi vdd 0 slicer
xsl1 sum1_p sum1_n sck1 dec1_p dec1_n lo lo lo lo lo hi vdd 0 slicer
xsl2 sum2_p sum2_n sck2 dec2_p dec2_n lo lo lo lo lo hi vdd 0 slicer
xsl3 sum3_p sum3_n sck3 dec3_p dec3_n lo lo lo lo lo hi vdd 0 slicer
xesl sum0_p sum0_n esck edec_p edec_n lo lo lo lo lo hi lo lo lo lo lo lo lo vdd 0 eslicer
Cw_dec0 dec0_p 0 7.5f $ 50 um
Cw_dec1 dec1_p 0 7.5f $ 50 um
Cw_dec2 dec2_p 0 7.5f $ 50 um
Cw_dec3 dec3_p 0 7.5f $ 50 um
Cw_edec edec_p 0 7.5f $ 50 um

* DESERIALISER CLOCK INPUTS
xl_d0 sck0 vddb 0 guard_deser_clock
xl_d1 sck1 vddb 0 guard_deser_clock
xl_d2 sck2 vddb 0 guard_deser_clock
xl_d3 sck3 vddb 0 guard_deser_clock
xl_de esck vddb 0 guard_deser_clock

* The clock buffer of deser5 and the route behind it.
.subckt guard_deser_clock a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Cw_y y vss 9f $ 60 um
.ends guard_deser_clock

.option klu

.control
set filetype=binary
tran 5p 20.4n

* OPERATING POINT
* The first row of the transient is its operating point, so the deck takes no op of its
* own (about 20 CPU s at fast).
set tran_plot = $curplot
let cut-tstart = -1
let cut-tstop = 1f
cutout
write op_check.raw
setplot $tran_plot

* GUARD
* Slicer n reads the post sample of slice n-1, which reopens on the same phase that clocks
* the slicer. The guard runs from the slicer clock at half the supply to the moment the held
* pair of slice n-1 has moved 1 mV from its value at that clock edge. The time to the rise
* of that slice's track pulse through half the supply is printed beside it. The edges are
* read five clock periods after the first, and each held pair must be within 1 % of its level
* one input period earlier.
let vhalf = mean(v(vddb)) / 2
let bad = 0
let guard = vector(5)
let opening = vector(5)
let ta = 16.1n

let ts = -1
let tg = -1
let hold = 0
meas tran ts when v(sck1)=$&vhalf rise=1 from=$&ta
meas tran hold find v(h0_p) at=$&ts
let hd = v(h0_p) - v(h0_n)
let h_at = hd[0]
meas tran h_at find hd at=$&ts
let t_before = ts - 2 * 3.2n
let h_before = 0
meas tran h_before find hd at=$&t_before
let bad = bad + (abs(h_at - h_before) gt 0.01 * abs(h_at))
let moved = abs(hd - h_at)
meas tran tg when moved=1m rise=1 from=$&ts
let bad = bad + (ts lt 0) + (tg lt 0) + (hold eq 0)
let guard[0] = (tg - ts) / 1p
let g = guard[0]
let to = -1
meas tran to when v(xth.trk0)=$&vhalf rise=1 from=$&ts
let bad = bad + (to lt 0)
let opening[0] = (to - ts) / 1p
let o = opening[0]
echo "sck1 to h0: $&g ps, trk0 at half supply after $&o ps"

let ts = -1
let tg = -1
let hold = 0
meas tran ts when v(sck2)=$&vhalf rise=1 from=$&ta
meas tran hold find v(h1_p) at=$&ts
let hd = v(h1_p) - v(h1_n)
let h_at = hd[0]
meas tran h_at find hd at=$&ts
let t_before = ts - 2 * 3.2n
let h_before = 0
meas tran h_before find hd at=$&t_before
let bad = bad + (abs(h_at - h_before) gt 0.01 * abs(h_at))
let moved = abs(hd - h_at)
meas tran tg when moved=1m rise=1 from=$&ts
let bad = bad + (ts lt 0) + (tg lt 0) + (hold eq 0)
let guard[1] = (tg - ts) / 1p
let g = guard[1]
let to = -1
meas tran to when v(xth.trk1)=$&vhalf rise=1 from=$&ts
let bad = bad + (to lt 0)
let opening[1] = (to - ts) / 1p
let o = opening[1]
echo "sck2 to h1: $&g ps, trk1 at half supply after $&o ps"

let ts = -1
let tg = -1
let hold = 0
meas tran ts when v(sck3)=$&vhalf rise=1 from=$&ta
meas tran hold find v(h2_p) at=$&ts
let hd = v(h2_p) - v(h2_n)
let h_at = hd[0]
meas tran h_at find hd at=$&ts
let t_before = ts - 2 * 3.2n
let h_before = 0
meas tran h_before find hd at=$&t_before
let bad = bad + (abs(h_at - h_before) gt 0.01 * abs(h_at))
let moved = abs(hd - h_at)
meas tran tg when moved=1m rise=1 from=$&ts
let bad = bad + (ts lt 0) + (tg lt 0) + (hold eq 0)
let guard[2] = (tg - ts) / 1p
let g = guard[2]
let to = -1
meas tran to when v(xth.trk2)=$&vhalf rise=1 from=$&ts
let bad = bad + (to lt 0)
let opening[2] = (to - ts) / 1p
let o = opening[2]
echo "sck3 to h2: $&g ps, trk2 at half supply after $&o ps"

let ts = -1
let tg = -1
let hold = 0
meas tran ts when v(sck0)=$&vhalf rise=1 from=$&ta
meas tran hold find v(h3_p) at=$&ts
let hd = v(h3_p) - v(h3_n)
let h_at = hd[0]
meas tran h_at find hd at=$&ts
let t_before = ts - 2 * 3.2n
let h_before = 0
meas tran h_before find hd at=$&t_before
let bad = bad + (abs(h_at - h_before) gt 0.01 * abs(h_at))
let moved = abs(hd - h_at)
meas tran tg when moved=1m rise=1 from=$&ts
let bad = bad + (ts lt 0) + (tg lt 0) + (hold eq 0)
let guard[3] = (tg - ts) / 1p
let g = guard[3]
let to = -1
meas tran to when v(xth.trk3)=$&vhalf rise=1 from=$&ts
let bad = bad + (to lt 0)
let opening[3] = (to - ts) / 1p
let o = opening[3]
echo "sck0 to h3: $&g ps, trk3 at half supply after $&o ps"

let ts = -1
let tg = -1
let hold = 0
meas tran ts when v(esck)=$&vhalf rise=1 from=$&ta
meas tran hold find v(h3_p) at=$&ts
let hd = v(h3_p) - v(h3_n)
let h_at = hd[0]
meas tran h_at find hd at=$&ts
let t_before = ts - 2 * 3.2n
let h_before = 0
meas tran h_before find hd at=$&t_before
let bad = bad + (abs(h_at - h_before) gt 0.01 * abs(h_at))
let moved = abs(hd - h_at)
meas tran tg when moved=1m rise=1 from=$&ts
let bad = bad + (ts lt 0) + (tg lt 0) + (hold eq 0)
let guard[4] = (tg - ts) / 1p
let g = guard[4]
let to = -1
meas tran to when v(xth.trk3)=$&vhalf rise=1 from=$&ts
let bad = bad + (to lt 0)
let opening[4] = (to - ts) / 1p
let o = opening[4]
echo "esck to h3: $&g ps, trk3 at half supply after $&o ps"

if bad gt 0
  echo "error: $&bad measures failed"
else
  let guard_ps = vecmin(guard)
  let track_open_ps = vecmin(opening)
  echo "guard_ps = $&guard_ps"
  echo "track_open_ps = $&track_open_ps"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
