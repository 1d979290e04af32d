deser5 and div5 word map against a known serial pattern

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* CLOCKS
* Sources are inverted by their drivers. p0 and sck1 rise at about 1 ns, sck2,
* sck3 and sck0 follow 0.8 ns apart, every clock repeating at 3.2 ns.
Vp0 p0src 0 PULSE({vdd} 0 1n 50p 50p 1.55n 3.2n)
Xp0n p0 p0src vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bench clock driver, near the wn 0.84 row (inverter_tt)
Xp0p p0 p0src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Wp = 2 Wn
Cp0 p0 0 30f $ th_quad and ckbuf load on p0 beside div5
Vsck0 sck0src 0 PULSE({vdd} 0 0.2n 50p 50p 1.55n 3.2n)
Xsck0n sck0 sck0src vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bench clock driver, near the wn 0.84 row (inverter_tt)
Xsck0p sck0 sck0src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Wp = 2 Wn
Csck0 sck0 0 40f $ two slicer clock inputs (data and error)
Vsck1 sck1src 0 PULSE({vdd} 0 1n 50p 50p 1.55n 3.2n)
Xsck1n sck1 sck1src vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bench clock driver, near the wn 0.84 row (inverter_tt)
Xsck1p sck1 sck1src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Wp = 2 Wn
Csck1 sck1 0 20f $ slicer clock input
Vsck2 sck2src 0 PULSE({vdd} 0 1.8n 50p 50p 1.55n 3.2n)
Xsck2n sck2 sck2src vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bench clock driver, near the wn 0.84 row (inverter_tt)
Xsck2p sck2 sck2src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Wp = 2 Wn
Csck2 sck2 0 20f $ slicer clock input
Vsck3 sck3src 0 PULSE({vdd} 0 2.6n 50p 50p 1.55n 3.2n)
Xsck3n sck3 sck3src vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bench clock driver, near the wn 0.84 row (inverter_tt)
Xsck3p sck3 sck3src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Wp = 2 Wn
Csck3 sck3 0 20f $ slicer clock input

* SLICER DELAYS
* Clock to decision at half supply for 10 mV in, from slicer_dc at tt, slow
* and fast (schematic). The corners are told apart by their supply, so any
* other corner must set both parameters itself.
.param slicer_delay = {vdd > 1.85 ? 318p : vdd < 1.75 ? 494p : 389p}
.param eslicer_delay = {vdd > 1.85 ? 441p : vdd < 1.75 ? 721p : 555p}
.param lag0 = 0 lag1 = 0 lag2 = 0 lag3 = 0 $ sck driver delays, measured below

* SLICER STAND-INS
* Slicer k holds serial bits k, k+4, k+8 and so on, each changing a slicer
* delay after the source edge of its own sck. The error slicer decides beside
* bit 4m on sck0. Both streams are PRBS7 (x^7 + x^6 + 1) segments, listed bit
* by bit in the check below (180 serial bits and 45 error bits).
Vslc0 slc0 0 PWL(0 0 3.40n 0 3.50n {vdd} 16.20n {vdd} 16.30n 0 19.40n 0 19.50n {vdd}
+ 22.60n {vdd} 22.70n 0 35.40n 0 35.50n {vdd} 45.00n {vdd} 45.10n 0 54.60n 0 54.70n {vdd}
+ 57.80n {vdd} 57.90n 0 64.20n 0 64.30n {vdd} 67.40n {vdd} 67.50n 0 73.80n 0 73.90n {vdd}
+ 80.20n {vdd} 80.30n 0 83.40n 0 83.50n {vdd} 89.80n {vdd} 89.90n 0 93.00n 0 93.10n {vdd}
+ 96.20n {vdd} 96.30n 0 99.40n 0 99.50n {vdd} 105.80n {vdd} 105.90n 0 109.00n 0 109.10n {vdd}
+ 121.80n {vdd} 121.90n 0 125.00n 0 125.10n {vdd} 131.40n {vdd} 131.50n 0 141.00n 0 141.10n {vdd}) td={slicer_delay + lag0 - 50p}
Rslc0 slc0 d0 1k
Vslc1 slc1 0 PWL(0 0 7.40n 0 7.50n {vdd} 20.20n {vdd} 20.30n 0 23.40n 0 23.50n {vdd}
+ 29.80n {vdd} 29.90n 0 39.40n 0 39.50n {vdd} 45.80n {vdd} 45.90n 0 49.00n 0 49.10n {vdd}
+ 52.20n {vdd} 52.30n 0 58.60n 0 58.70n {vdd} 61.80n {vdd} 61.90n 0 65.00n 0 65.10n {vdd}
+ 74.60n {vdd} 74.70n 0 77.80n 0 77.90n {vdd} 87.40n {vdd} 87.50n 0 93.80n 0 93.90n {vdd}
+ 100.20n {vdd} 100.30n 0 106.60n 0 106.70n {vdd} 109.80n {vdd} 109.90n 0 113.00n 0 113.10n {vdd}
+ 116.20n {vdd} 116.30n 0 119.40n 0 119.50n {vdd} 122.60n {vdd} 122.70n 0 125.80n 0 125.90n {vdd}) td={slicer_delay + lag1 - 50p}
Rslc1 slc1 d1 1k
Vslc2 slc2 0 PWL(0 0 5.00n 0 5.10n {vdd} 8.20n {vdd} 8.30n 0 11.40n 0 11.50n {vdd}
+ 14.60n {vdd} 14.70n 0 17.80n 0 17.90n {vdd} 21.00n {vdd} 21.10n 0 24.20n 0 24.30n {vdd}
+ 46.60n {vdd} 46.70n 0 65.80n 0 65.90n {vdd} 69.00n {vdd} 69.10n 0 85.00n 0 85.10n {vdd}
+ 91.40n {vdd} 91.50n 0 104.20n 0 104.30n {vdd} 107.40n {vdd} 107.50n 0 110.60n 0 110.70n {vdd}
+ 113.80n {vdd} 113.90n 0 123.40n 0 123.50n {vdd} 136.20n {vdd} 136.30n 0 142.60n 0 142.70n {vdd}
+ 145.80n {vdd} 145.90n 0) td={slicer_delay + lag2 - 50p}
Rslc2 slc2 d2 1k
Vslc3 slc3 0 PWL(0 0 9.00n 0 9.10n {vdd} 12.20n {vdd} 12.30n 0 21.80n 0 21.90n {vdd}
+ 34.60n {vdd} 34.70n 0 41.00n 0 41.10n {vdd} 44.20n {vdd} 44.30n 0 53.80n 0 53.90n {vdd}
+ 57.00n {vdd} 57.10n 0 60.20n 0 60.30n {vdd} 66.60n {vdd} 66.70n 0 73.00n 0 73.10n {vdd}
+ 82.60n {vdd} 82.70n 0 85.80n 0 85.90n {vdd} 89.00n {vdd} 89.10n 0 92.20n 0 92.30n {vdd}
+ 95.40n {vdd} 95.50n 0 101.80n 0 101.90n {vdd} 117.80n {vdd} 117.90n 0 121.00n 0 121.10n {vdd}
+ 124.20n {vdd} 124.30n 0 137.00n 0 137.10n {vdd} 146.60n {vdd} 146.70n 0) td={slicer_delay + lag3 - 50p}
Rslc3 slc3 d3 1k
Vslce slce 0 PWL(0 0 6.60n 0 6.70n {vdd} 9.80n {vdd} 9.90n 0 16.20n 0 16.30n {vdd}
+ 19.40n {vdd} 19.50n 0 25.80n 0 25.90n {vdd} 32.20n {vdd} 32.30n 0 35.40n 0 35.50n {vdd}
+ 41.80n {vdd} 41.90n 0 45.00n 0 45.10n {vdd} 48.20n {vdd} 48.30n 0 51.40n 0 51.50n {vdd}
+ 57.80n {vdd} 57.90n 0 61.00n 0 61.10n {vdd} 73.80n {vdd} 73.90n 0 77.00n 0 77.10n {vdd}
+ 83.40n {vdd} 83.50n 0 93.00n 0 93.10n {vdd} 99.40n {vdd} 99.50n 0 102.60n 0 102.70n {vdd}
+ 105.80n {vdd} 105.90n 0 112.20n 0 112.30n {vdd} 115.40n {vdd} 115.50n 0 118.60n 0 118.70n {vdd}
+ 128.20n {vdd} 128.30n 0 131.40n 0 131.50n {vdd} 141.00n {vdd} 141.10n 0) td={eslicer_delay + lag0 - 50p}
Rslce slce de 1k

* WORD PATH
Xdiv p0 wclk ld0 ld1 ld2 ld3 vdd vss div5
Xdes0 d0 sck0 ld0 wclk q0_0 q0_1 q0_2 q0_3 q0_4 vdd vss deser5
Xdes1 d1 sck1 ld1 wclk q1_0 q1_1 q1_2 q1_3 q1_4 vdd vss deser5
Xdes2 d2 sck2 ld2 wclk q2_0 q2_1 q2_2 q2_3 q2_4 vdd vss deser5
Xdes3 d3 sck3 ld3 wclk q3_0 q3_1 q3_2 q3_3 q3_4 vdd vss deser5
Xdese de sck0 ld0 wclk e0 e1 e2 e3 e4 vdd vss deser5

* ROUTES AND LOGIC INPUTS
Cw_ld0 ld0 0 22f $ 150 um
Cw_ld1 ld1 0 22f $ 150 um
Cw_ld2 ld2 0 22f $ 150 um
Cw_ld3 ld3 0 22f $ 150 um
Cw_wclk wclk 0 45f $ 300 um
Cwclk_root wclk 0 5f $ logic clock root
Cq0_0 q0_0 0 17f $ 100 um of route and a logic flop input
Cq0_1 q0_1 0 17f $ 100 um of route and a logic flop input
Cq0_2 q0_2 0 17f $ 100 um of route and a logic flop input
Cq0_3 q0_3 0 17f $ 100 um of route and a logic flop input
Cq0_4 q0_4 0 17f $ 100 um of route and a logic flop input
Cq1_0 q1_0 0 17f $ 100 um of route and a logic flop input
Cq1_1 q1_1 0 17f $ 100 um of route and a logic flop input
Cq1_2 q1_2 0 17f $ 100 um of route and a logic flop input
Cq1_3 q1_3 0 17f $ 100 um of route and a logic flop input
Cq1_4 q1_4 0 17f $ 100 um of route and a logic flop input
Cq2_0 q2_0 0 17f $ 100 um of route and a logic flop input
Cq2_1 q2_1 0 17f $ 100 um of route and a logic flop input
Cq2_2 q2_2 0 17f $ 100 um of route and a logic flop input
Cq2_3 q2_3 0 17f $ 100 um of route and a logic flop input
Cq2_4 q2_4 0 17f $ 100 um of route and a logic flop input
Cq3_0 q3_0 0 17f $ 100 um of route and a logic flop input
Cq3_1 q3_1 0 17f $ 100 um of route and a logic flop input
Cq3_2 q3_2 0 17f $ 100 um of route and a logic flop input
Cq3_3 q3_3 0 17f $ 100 um of route and a logic flop input
Cq3_4 q3_4 0 17f $ 100 um of route and a logic flop input
Ce0 e0 0 17f $ 100 um of route and a logic flop input
Ce1 e1 0 17f $ 100 um of route and a logic flop input
Ce2 e2 0 17f $ 100 um of route and a logic flop input
Ce3 e3 0 17f $ 100 um of route and a logic flop input
Ce4 e4 0 17f $ 100 um of route and a logic flop input

.option klu
.tran 100p 64n

.control
let wrong = 0

* CLOCK LAG
* The stand-in slicers are placed from the sck source edges, so a short run
* measures each sck driver's delay first and adds it. Each change is a 100 ps
* ramp that starts half an edge early, so its midpoint falls a slicer delay
* after the sck crossing. The short run skips the operating point (uic),
* which costs twice the run itself, and the drivers settle within 1 ns.
tran 100p 4.4n uic
let vh = v(vdd)[0] / 2
compose source_edge values 3.4e-9 1.0e-9 1.8e-9 2.6e-9
compose edge_count values 2 1 1 1
foreach k 0 1 2 3
  let lag = -1
  let count = edge_count[$k]
  meas tran lag when v(sck$k)=$&vh rise=$&count
  let lag = lag - source_edge[$k]
  if lag < 0
    let wrong = wrong + 1
    echo "sck$k edge not found"
  end
  alterparam lag$k = $&lag
end
reset

* RUN
* The run pauses at 20 ns, by when wclk has risen once, and goes on to 0.4 ns past the
* read of the second word checked. If the first word checked is taken before 33.2 ns,
* the second load after 20 ns, which the margins read, comes later than that, and the
* run ends at 64 ns, which leaves two whole words for any power-up phase of the ring.
stop when time > 20n
run
let vh = v(vdd)[0] / 2

* WORD ALIGNMENT
* Bit n is decided on the sck rise whose source edge is at 3.4 ns + n x 0.8 ns.
* The word that starts at bit n0 (a multiple of 4) is taken on the wclk rise
* 26.4 ns after bit n0's edge plus the divider's own delay (about 0.5 ns), so
* rounding to the nearest 3.2 ns step gives n0 with 1.6 ns of slack either way.
let t_bit0 = 3.4e-9
let t_word = 26.9e-9
let t_stop = 64e-9
let t_w = -1
meas tran t_w when v(wclk)=$&vh rise=1
if t_w gt 0
  let t_first = t_w + 16e-9 * (floor((t_bit0 + t_word - 1.6e-9 - t_w) / 16e-9) + 1)
  if t_first ge 33.2e-9
    let t_stop = t_first + 19.6e-9
  end
end
delete all
stop when time > $&t_stop
resume

* OPERATING POINT
* Every net of the word path at the first time point, which is the DC
* solution, must lie within 0.3 V of the rails.
let rail = v(vdd)[0]
let outside = 0
let nets = 0
foreach net vdd p0src p0 sck0src sck0 sck1src sck1 sck2src sck2 sck3src sck3 slc0 slc1 slc2 slc3 slce d0 d1 d2 d3 de wclk ld0 ld1 ld2 ld3 e0 e1 e2 e3 e4 q0_0 q0_1 q0_2 q0_3 q0_4 q1_0 q1_1 q1_2 q1_3 q1_4 q2_0 q2_1 q2_2 q2_3 q2_4 q3_0 q3_1 q3_2 q3_3 q3_4 xdiv.ckb xdiv.cki xdiv.nra xdiv.d0 xdiv.q0 xdiv.q1 xdiv.q2 xdiv.nq1 xdiv.a0 xdiv.a0s xdiv.a3 xdiv.a3s xdiv.r12 xdiv.r12b xdiv.w1 xdiv.w2
  let level = v($net)[0]
  let nets = nets + 1
  if level > rail + 0.3 | level < -0.3
    let outside = outside + 1
    echo "operating point: $net at $&level V"
  end
end
foreach flop xdiv.xq0 xdiv.xq1 xdiv.xq2 xdiv.xr12
  foreach net mp m mn sp sn
    let level = v({$flop}.$net)[0]
    let nets = nets + 1
    if level > rail + 0.3 | level < -0.3
      let outside = outside + 1
      echo "operating point: {$flop}.$net at $&level V"
    end
  end
end
foreach des xdes0 xdes1 xdes2 xdes3 xdese
  foreach net ckb cki wckb wcki s0 s1 s2 s3 s4 lp ldb ln en gckb gn gck l0 l1 l2 l3 l4 w0 w1 w2 w3 w4 xs0.mp xs0.m xs0.mn xs0.sp xs0.sn xs1.mp xs1.m xs1.mn xs1.sp xs1.sn xs2.mp xs2.m xs2.mn xs2.sp xs2.sn xs3.mp xs3.m xs3.mn xs3.sp xs3.sn xs4.mp xs4.m xs4.mn xs4.sp xs4.sn xl0.mp xl0.m xl0.mn xl0.sp xl0.sn xl0.k xl1.mp xl1.m xl1.mn xl1.sp xl1.sn xl1.k xl2.mp xl2.m xl2.mn xl2.sp xl2.sn xl2.k xl3.mp xl3.m xl3.mn xl3.sp xl3.sn xl3.k xl4.mp xl4.m xl4.mn xl4.sp xl4.sn xl4.k xw0.mp xw0.m xw0.mn xw0.sp xw0.sn xw1.mp xw1.m xw1.mn xw1.sp xw1.sn xw2.mp xw2.m xw2.mn xw2.sp xw2.sn xw3.mp xw3.m xw3.mn xw3.sp xw3.sn xw4.mp xw4.m xw4.mn xw4.sp xw4.sn
    let level = v({$des}.$net)[0]
    let nets = nets + 1
    if level > rail + 0.3 | level < -0.3
      let outside = outside + 1
      echo "operating point: {$des}.$net at $&level V"
    end
  end
end
let wrong = wrong + outside

* STAND-IN DELAYS
* Read back from the waveforms, sck0 to the first edge of d0 and of de.
let t_ck = -1
let t_d = -1
let t_eck = -1
let t_e = -1
meas tran t_ck when v(sck0)=$&vh rise=2
meas tran t_d when v(d0)=$&vh rise=1
meas tran t_eck when v(sck0)=$&vh rise=3
meas tran t_e when v(de)=$&vh rise=1
let slicer_delay_ps = (t_d - t_ck) * 1e12
let eslicer_delay_ps = (t_e - t_eck) * 1e12
if t_ck < 0 | t_d < 0 | t_eck < 0 | t_e < 0 | slicer_delay_ps < 0 | eslicer_delay_ps < 0 | slicer_delay_ps > 1500 | eslicer_delay_ps > 1500
  let wrong = wrong + 1
  echo "stand-in slicer edges not where they were placed"
end

* EXPECTED BITS
compose serial values 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0
compose error_bits values 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0
let nbits = length(serial)

* READ WORDS
let words = 0
let rise = 1
let more = 1
while more > 0
  let t_w = -1
  meas tran t_w when v(wclk)=$&vh rise=$&rise
  if t_w < 0
    let wrong = wrong + 1
    echo "wclk rise $&rise missing"
    break
  end
  let rise = rise + 1
  if t_w + 19.2e-9 > t_stop
    let more = 0
  end
  let n0 = 4 * floor((t_w - t_bit0 - t_word) / 3.2e-9 + 0.5)
  if n0 < 0 | n0 + 19 > nbits - 1
    continue
  end
  let t_read = t_w + 3.2e-9
  let word_errors = 0
  foreach k 0 1 2 3
    foreach j 0 1 2 3 4
      let level = -1
      meas tran level find v(q{$k}_$j) at=$&t_read
      let index = n0 + $k + 4 * $j
      let want = serial[index]
      if level < -0.5 | abs(level - want * 2 * vh) > vh
        let word_errors = word_errors + 1
      end
    end
  end
  foreach j 0 1 2 3 4
    let level = -1
    meas tran level find v(e$j) at=$&t_read
    let index = n0 / 4 + $j
    let want = error_bits[index]
    if level < -0.5 | abs(level - want * 2 * vh) > vh
      let word_errors = word_errors + 1
    end
  end
  let wrong = wrong + word_errors
  let words = words + 1
  let t_w_ns = t_w * 1e9
  echo "word at $&t_w_ns ns: first bit $&n0, wrong bits $&word_errors"
end

* LOAD AND WORD REGISTER MARGINS
* Clock to clock at the ports, from the first load after 20 ns. The load edge
* of deserialiser k is the sck rise inside its ld pulse. The load register
* holds for a whole word on its kept slave nodes, so the worst loss of level
* of those nodes between two loads is taken as well, and the worst excursion
* past their rail (clock and data coupling).
let droop = 0
let overshoot = 0
let load_setup = 1
let load_hold = 1
let word_setup = 1
let word_hold = 1
foreach k 0 1 2 3
  let t_ldr = -1
  let t_ldf = -1
  let t_edge = -1
  let t_ldr2 = -1
  let t_edge2 = -1
  let t_wclk = -1
  meas tran t_ldr when v(ld$k)=$&vh rise=1 td=20n
  meas tran t_ldf when v(ld$k)=$&vh fall=1 td=$&t_ldr
  meas tran t_edge when v(sck$k)=$&vh rise=1 td=$&t_ldr
  meas tran t_ldr2 when v(ld$k)=$&vh rise=2 td=20n
  meas tran t_edge2 when v(sck$k)=$&vh rise=1 td=$&t_ldr2
  meas tran t_wclk when v(wclk)=$&vh rise=1 td=$&t_edge
  if t_ldr < 0 | t_ldf < 0 | t_edge < 0 | t_ldr2 < 0 | t_edge2 < 0 | t_wclk < 0
    let wrong = wrong + 1
    echo "deser5 $k: load timing not found"
  else
    if t_edge - t_ldr < load_setup
      let load_setup = t_edge - t_ldr
    end
    if t_ldf - t_edge < load_hold
      let load_hold = t_ldf - t_edge
    end
    if t_wclk - t_edge < word_setup
      let word_setup = t_wclk - t_edge
    end
    if t_edge2 - t_wclk < word_hold
      let word_hold = t_edge2 - t_wclk
    end
    let t_from = t_edge + 1e-9
    foreach j 0 1 2 3 4
      let level_max = -1
      let level_min = -1
      meas tran level_max max v(xdes{$k}.xl{$j}.k) from=$&t_from to=$&t_edge2
      meas tran level_min min v(xdes{$k}.xl{$j}.k) from=$&t_from to=$&t_edge2
      if level_max < -0.5 | level_min < -0.5
        let wrong = wrong + 1
        echo "deser5 $k: l$j level not found"
      else
        let distance = level_max
        let excess = -level_min
        if level_max > vh
          let distance = 2 * vh - level_min
          let excess = level_max - 2 * vh
        end
        if distance > droop
          let droop = distance
        end
        if excess > overshoot
          let overshoot = excess
        end
      end
    end
  end
end
let droop_mv = droop * 1e3
let overshoot_mv = overshoot * 1e3

let load_setup_ps = load_setup * 1e12
let load_hold_ps = load_hold * 1e12
let word_setup_ps = word_setup * 1e12
let word_hold_ps = word_hold * 1e12

if words < 2
  let wrong = wrong + 1
  echo "fewer than two words checked"
end

echo "op_nets_checked = $&nets"
echo "wordmap_slicer_delay_ps = $&slicer_delay_ps"
echo "wordmap_eslicer_delay_ps = $&eslicer_delay_ps"
echo "words_checked = $&words"
echo "wordmap_errors = $&wrong"
echo "wordmap_load_setup_ps = $&load_setup_ps"
echo "wordmap_load_hold_ps = $&load_hold_ps"
echo "wordmap_word_setup_ps = $&word_setup_ps"
echo "wordmap_word_hold_ps = $&word_hold_ps"
echo "wordmap_load_hold_droop_mv = $&droop_mv"
echo "wordmap_load_hold_overshoot_mv = $&overshoot_mv"
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
