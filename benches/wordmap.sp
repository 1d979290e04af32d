deser5 and div5 word map against a known serial pattern

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* CLOCKS
* Sources are inverted by their drivers. p0 and sck1 rise at about 1 ns, sck2,
* sck3 and sck0 follow 0.8 ns apart, every clock repeating at 3.2 ns.
Vp0 p0src 0 PULSE({vdd} 0 1n 50p 50p 1.55n 3.2n)
Xp0n p0 p0src vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp0p p0 p0src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cp0 p0 0 30f $ th_quad and ckbuf load on p0 beside div5
Vsck0 sck0src 0 PULSE({vdd} 0 0.2n 50p 50p 1.55n 3.2n)
Xsck0n sck0 sck0src vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsck0p sck0 sck0src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Csck0 sck0 0 40f $ two slicer clock inputs (data and error)
Vsck1 sck1src 0 PULSE({vdd} 0 1n 50p 50p 1.55n 3.2n)
Xsck1n sck1 sck1src vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsck1p sck1 sck1src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Csck1 sck1 0 20f $ slicer clock input
Vsck2 sck2src 0 PULSE({vdd} 0 1.8n 50p 50p 1.55n 3.2n)
Xsck2n sck2 sck2src vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsck2p sck2 sck2src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Csck2 sck2 0 20f $ slicer clock input
Vsck3 sck3src 0 PULSE({vdd} 0 2.6n 50p 50p 1.55n 3.2n)
Xsck3n sck3 sck3src vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsck3p sck3 sck3src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Csck3 sck3 0 20f $ slicer clock input

* SLICER STAND-INS
* Slicer k holds serial bits k, k+4, k+8 and so on, each changing 200 ps
* after its own sck rise. The error slicer decides beside bit 4m on sck0.
* Both streams are PRBS7 (x^7 + x^6 + 1) segments, listed bit by bit in the
* check below (180 serial bits and 45 error bits).
Vslc0 slc0 0 PWL(0 0 3.60n 0 3.70n {vdd} 16.40n {vdd} 16.50n 0 19.60n 0 19.70n {vdd}
+ 22.80n {vdd} 22.90n 0 35.60n 0 35.70n {vdd} 45.20n {vdd} 45.30n 0 54.80n 0 54.90n {vdd}
+ 58.00n {vdd} 58.10n 0 64.40n 0 64.50n {vdd} 67.60n {vdd} 67.70n 0 74.00n 0 74.10n {vdd}
+ 80.40n {vdd} 80.50n 0 83.60n 0 83.70n {vdd} 90.00n {vdd} 90.10n 0 93.20n 0 93.30n {vdd}
+ 96.40n {vdd} 96.50n 0 99.60n 0 99.70n {vdd} 106.00n {vdd} 106.10n 0 109.20n 0 109.30n {vdd}
+ 122.00n {vdd} 122.10n 0 125.20n 0 125.30n {vdd} 131.60n {vdd} 131.70n 0 141.20n 0 141.30n {vdd})
Rslc0 slc0 d0 1k
Vslc1 slc1 0 PWL(0 0 7.60n 0 7.70n {vdd} 20.40n {vdd} 20.50n 0 23.60n 0 23.70n {vdd}
+ 30.00n {vdd} 30.10n 0 39.60n 0 39.70n {vdd} 46.00n {vdd} 46.10n 0 49.20n 0 49.30n {vdd}
+ 52.40n {vdd} 52.50n 0 58.80n 0 58.90n {vdd} 62.00n {vdd} 62.10n 0 65.20n 0 65.30n {vdd}
+ 74.80n {vdd} 74.90n 0 78.00n 0 78.10n {vdd} 87.60n {vdd} 87.70n 0 94.00n 0 94.10n {vdd}
+ 100.40n {vdd} 100.50n 0 106.80n 0 106.90n {vdd} 110.00n {vdd} 110.10n 0 113.20n 0 113.30n {vdd}
+ 116.40n {vdd} 116.50n 0 119.60n 0 119.70n {vdd} 122.80n {vdd} 122.90n 0 126.00n 0 126.10n {vdd})
Rslc1 slc1 d1 1k
Vslc2 slc2 0 PWL(0 0 5.20n 0 5.30n {vdd} 8.40n {vdd} 8.50n 0 11.60n 0 11.70n {vdd}
+ 14.80n {vdd} 14.90n 0 18.00n 0 18.10n {vdd} 21.20n {vdd} 21.30n 0 24.40n 0 24.50n {vdd}
+ 46.80n {vdd} 46.90n 0 66.00n 0 66.10n {vdd} 69.20n {vdd} 69.30n 0 85.20n 0 85.30n {vdd}
+ 91.60n {vdd} 91.70n 0 104.40n 0 104.50n {vdd} 107.60n {vdd} 107.70n 0 110.80n 0 110.90n {vdd}
+ 114.00n {vdd} 114.10n 0 123.60n 0 123.70n {vdd} 136.40n {vdd} 136.50n 0 142.80n 0 142.90n {vdd}
+ 146.00n {vdd} 146.10n 0)
Rslc2 slc2 d2 1k
Vslc3 slc3 0 PWL(0 0 9.20n 0 9.30n {vdd} 12.40n {vdd} 12.50n 0 22.00n 0 22.10n {vdd}
+ 34.80n {vdd} 34.90n 0 41.20n 0 41.30n {vdd} 44.40n {vdd} 44.50n 0 54.00n 0 54.10n {vdd}
+ 57.20n {vdd} 57.30n 0 60.40n 0 60.50n {vdd} 66.80n {vdd} 66.90n 0 73.20n 0 73.30n {vdd}
+ 82.80n {vdd} 82.90n 0 86.00n 0 86.10n {vdd} 89.20n {vdd} 89.30n 0 92.40n 0 92.50n {vdd}
+ 95.60n {vdd} 95.70n 0 102.00n 0 102.10n {vdd} 118.00n {vdd} 118.10n 0 121.20n 0 121.30n {vdd}
+ 124.40n {vdd} 124.50n 0 137.20n 0 137.30n {vdd} 146.80n {vdd} 146.90n 0)
Rslc3 slc3 d3 1k
Vslce slce 0 PWL(0 0 6.80n 0 6.90n {vdd} 10.00n {vdd} 10.10n 0 16.40n 0 16.50n {vdd}
+ 19.60n {vdd} 19.70n 0 26.00n 0 26.10n {vdd} 32.40n {vdd} 32.50n 0 35.60n 0 35.70n {vdd}
+ 42.00n {vdd} 42.10n 0 45.20n 0 45.30n {vdd} 48.40n {vdd} 48.50n 0 51.60n 0 51.70n {vdd}
+ 58.00n {vdd} 58.10n 0 61.20n 0 61.30n {vdd} 74.00n {vdd} 74.10n 0 77.20n 0 77.30n {vdd}
+ 83.60n {vdd} 83.70n 0 93.20n 0 93.30n {vdd} 99.60n {vdd} 99.70n 0 102.80n 0 102.90n {vdd}
+ 106.00n {vdd} 106.10n 0 112.40n 0 112.50n {vdd} 115.60n {vdd} 115.70n 0 118.80n 0 118.90n {vdd}
+ 128.40n {vdd} 128.50n 0 131.60n 0 131.70n {vdd} 141.20n {vdd} 141.30n 0)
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
run
let vh = v(vdd)[0] / 2

* EXPECTED BITS
compose serial values 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0
compose error_bits values 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0
let nbits = length(serial)

* WORD ALIGNMENT
* Bit n is decided on the sck rise whose source edge is at 3.4 ns + n x 0.8 ns.
* The word that starts at bit n0 (a multiple of 4) is taken on the wclk rise
* 26.4 ns after bit n0's edge plus the divider's own delay (about 0.5 ns), so
* rounding to the nearest 3.2 ns step gives n0 with 1.6 ns of slack either way.
let t_bit0 = 3.4e-9
let t_word = 26.9e-9
let t_stop = 64e-9

* READ WORDS
let wrong = 0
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
* of deserialiser k is the sck rise inside its ld pulse. The load register is
* dynamic and holds for a whole word, so the worst loss of level of its
* outputs between two loads is taken as well, and the worst excursion past
* their rail (clock and data coupling while the node floats).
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
      meas tran level_max max v(xdes{$k}.l$j) from=$&t_from to=$&t_edge2
      meas tran level_min min v(xdes{$k}.l$j) from=$&t_from to=$&t_edge2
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

echo "words_checked = $&words"
echo "wordmap_errors = $&wrong"
echo "wordmap_load_setup_ps = $&load_setup_ps"
echo "wordmap_load_hold_ps = $&load_hold_ps"
echo "wordmap_word_setup_ps = $&word_setup_ps"
echo "wordmap_word_hold_ps = $&word_hold_ps"
echo "wordmap_load_hold_droop_mv = $&droop_mv"
echo "wordmap_load_hold_overshoot_mv = $&overshoot_mv"
.endc

.end
