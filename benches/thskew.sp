sampling skew of pi, ckbuf and th_quad at four interpolator codes
.param tper=3.2n tedge=66.7p tcode=100p

* SUPPLIES
vdd_dut vdd 0 {vdd}
vdd_bench vddb 0 {vdd}

* REFERENCE AND BIAS
iref vddb iref 20u
rref vddb iref 100meg
xbias iref ib_ctle ib_th ib_pre ib_main ib_post ib_pi vdd 0 bias
rl_ctle ib_ctle 0 30k
rl_pre ib_pre 0 30k
rl_main ib_main 0 30k
rl_post ib_post 0 30k
Cw_ib_th ib_th 0 22.5f $ 150 um
Cw_ib_pi ib_pi 0 45f $ 300 um

* QUADRATURE CLOCKS
vci_p si_p 0 pulse({vdd-0.6} {vdd-0.2} {tper-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
vci_n si_n 0 pulse({vdd-0.2} {vdd-0.6} {tper-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
vcq_p sq_p 0 pulse({vdd-0.6} {vdd-0.2} {1.25*tper-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
vcq_n sq_n 0 pulse({vdd-0.2} {vdd-0.6} {1.25*tper-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
rci_p si_p ci_p 50
rci_n si_n ci_n 50
rcq_p sq_p cq_p 50
rcq_n sq_n cq_n 50

* CODE
* Codes 5, 42, 79 and 116 (one in each quadrant) in Gray code, applied at 0, 28.8, 43.2 and
* 57.6 ns. Each next code is applied as the read window of the one before opens, since it
* reaches the cells about 5.8 ns later, after that window's last edge (see the check below).
vg0 sg0 0 pwl(0 {vdd} 43.2n {vdd} {43.2n+tcode} 0)
vg1 sg1 0 pwl(0 {vdd} 43.2n {vdd} {43.2n+tcode} 0 57.6n 0 {57.6n+tcode} {vdd})
vg2 sg2 0 pwl(0 {vdd} 43.2n {vdd} {43.2n+tcode} 0 57.6n 0 {57.6n+tcode} {vdd})
vg3 sg3 0 pwl(0 0 28.8n 0 {28.8n+tcode} {vdd})
vg4 sg4 0 pwl(0 0 28.8n 0 {28.8n+tcode} {vdd} 43.2n {vdd} {43.2n+tcode} 0)
vg5 sg5 0 pwl(0 0 28.8n 0 {28.8n+tcode} {vdd} 57.6n {vdd} {57.6n+tcode} 0)
vg6 sg6 0 pwl(0 0 43.2n 0 {43.2n+tcode} {vdd})
rg0 sg0 c0 1k
rg1 sg1 c1 1k
rg2 sg2 c2 1k
rg3 sg3 c3 1k
rg4 sg4 c4 1k
rg5 sg5 c5 1k
rg6 sg6 c6 1k

* HELD INPUT
* The ctle output at rest, through its 470 ohm load and the route to th_quad.
vin_p sin_p 0 0.475
vin_n sin_n 0 0.425
rin_p sin_p in_p 470
rin_n sin_n in_n 470
Cw_in_p in_p 0 15f $ 100 um
Cw_in_n in_n 0 15f $ 100 um

* DUT
xpi ci_p ci_n cq_p cq_n c0 c1 c2 c3 c4 c5 c6 ib_pi oi_p oi_n oq_p oq_n vdd 0 pi
Cw_oi_p oi_p 0 7.5f $ 50 um
Cw_oi_n oi_n 0 7.5f $ 50 um
Cw_oq_p oq_p 0 7.5f $ 50 um
Cw_oq_n oq_n 0 7.5f $ 50 um
xck oi_p oi_n oq_p oq_n p0 p1 p2 p3 sck0 sck1 sck2 sck3 esck vdd 0 ckbuf
Cw_p0 p0 0 30f $ 200 um
Cw_p1 p1 0 30f $ 200 um
Cw_p2 p2 0 30f $ 200 um
Cw_p3 p3 0 30f $ 200 um
xth in_p in_n p0 p1 p2 p3 h0_p h0_n h1_p h1_n h2_p h2_n h3_p h3_n ib_th vdd 0 th_quad

* LOADS
* Summer input pairs on the held outputs, div5 on p0, and the clock inputs of the slicers
* and deserialisers on the slicer clocks.
xl_h0 h0_p h0_n vddb 0 thskew_summer_inputs
xl_h1 h1_p h1_n vddb 0 thskew_summer_inputs
xl_h2 h2_p h2_n vddb 0 thskew_summer_inputs
xl_h3 h3_p h3_n vddb 0 thskew_summer_inputs
xdiv p0 wclk ld0 ld1 ld2 ld3 vdd 0 div5
xl_s0 sck0 vddb 0 thskew_clock_input
xl_s1 sck1 vddb 0 thskew_clock_input
xl_s2 sck2 vddb 0 thskew_clock_input
xl_s3 sck3 vddb 0 thskew_clock_input
xl_se esck vddb 0 thskew_clock_input
Cw_sck0 sck0 0 15f $ 100 um
Cw_sck1 sck1 0 15f $ 100 um
Cw_sck2 sck2 0 15f $ 100 um
Cw_sck3 sck3 0 15f $ 100 um
Cw_esck esck 0 15f $ 100 um
Cw_wclk wclk 0 45f $ 300 um

* One StrongARM clock input (tail and reset gates) and one deserialiser clock buffer.
.subckt thskew_clock_input a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn z a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdp z a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends thskew_clock_input

* Three summer input pairs at a mid-scale tail and the 200 um route to the summers.
.subckt thskew_summer_inputs h_p h_n vdd vss
xa_p vdd h_p tail_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa_n vdd h_n tail_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb_p vdd h_p tail_b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb_n vdd h_n tail_b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_p vdd h_p tail_c vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_n vdd h_n tail_c vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rbias vdd nbias 11k
xnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xta tail_a nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb tail_b nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtc tail_c nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_h_p h_p vss 30f $ 200 um
Cw_h_n h_n vss 30f $ 200 um
.ends thskew_summer_inputs

.option klu

.control
set filetype=binary
op
write op_check.raw

* RUN
* The run ends 0.64 ns after the last instant read at slow, the trk0 fall one period after
* the last window's first one. A pause to end it sooner sets a breakpoint that moves the
* time points of every later edge. A later fall fails its measure.
tran 10p 76.8n

* SAMPLING INSTANTS
* Slice k samples on the fall of trk k, read where the track switch turns off. With the
* held input near 0.45 V the lvt switch stops conducting close to half the supply.
let tper = 3.2n
let tui = 0.8n
let vsw = mean(v(vddb)) / 2
let bad = 0
let skew = 0
let spread = vector(4)
let start = vector(4)
* The cells take a code about 5.8 ns after it is applied at tt, later at slow, and the
* comparator coupling in ckbuf needs two periods to recover from the jump. Each window
* opens 14.4 ns after its code is applied and closes before the next code reaches the cells.
* From the second code on, each code is applied as the window of the code before opens.
* The first window waits for the start-up from the operating point, which at slow still
* moves slice 1 by 0.14 ps over the period before that window (see the check below).
let start[0] = 28.8n
let start[1] = 43.2n
let start[2] = 57.6n
let start[3] = 72n
let k = 0
while k < 4
  let ta = start[k]
  let f0 = -1
  let f1 = -1
  let f2 = -1
  let f3 = -1
  meas tran f0 when v(xth.trk0)=$&vsw fall=1 from=$&ta
  meas tran f1 when v(xth.trk1)=$&vsw fall=1 from=$&f0
  meas tran f2 when v(xth.trk2)=$&vsw fall=1 from=$&f0
  meas tran f3 when v(xth.trk3)=$&vsw fall=1 from=$&f0
* The trk0 fall after the window's last edge must come one period after f0. The next
* code, applied as the window opened, moves it by hundreds of ps if it reached the cells
* before that fall, so a window that it overlapped fails the run.
  let g0 = -1
  meas tran g0 when v(xth.trk0)=$&vsw fall=1 from=$&f3
  let bad = bad + (f0 lt 0) + (f1 lt 0) + (f2 lt 0) + (f3 lt 0) + (g0 lt 0)
  let early = abs(g0 - f0 - tper) / 1p
  if early gt 5
    echo "error: code window $&k: the trk0 fall after the window came $&early ps off its period"
    let bad = bad + 1
  end
  let d = 0 * vector(4)
  let d[1] = f1 - f0 - tui
  let d[2] = f2 - f0 - 2 * tui
  let d[3] = f3 - f0 - 3 * tui
* Slices more than a quarter UI from their place are out of order, not skewed.
  let worst = vecmax(abs(d)) / 1p
  if worst gt 200
    echo "error: code window $&k: a slice fell $&worst ps from its place"
    let bad = bad + 1
  end
  let spread[k] = (vecmax(d) - vecmin(d)) / 1p
  let d1 = d[1] / 1p
  let d2 = d[2] / 1p
  let d3 = d[3] / 1p
  echo "code window $&k: slices 1 to 3 at $&d1 $&d2 $&d3 ps from 90 degree spacing"

* START-UP CHECK
* The period before the first window must read every slice within 0.25 ps of the window,
* or the start-up has not settled.
  if k eq 0
    let tb = ta - tper
    let e0 = -1
    let e1 = -1
    let e2 = -1
    let e3 = -1
    meas tran e0 when v(xth.trk0)=$&vsw fall=1 from=$&tb
    meas tran e1 when v(xth.trk1)=$&vsw fall=1 from=$&e0
    meas tran e2 when v(xth.trk2)=$&vsw fall=1 from=$&e0
    meas tran e3 when v(xth.trk3)=$&vsw fall=1 from=$&e0
    let bad = bad + (e0 lt 0) + (e1 lt 0) + (e2 lt 0) + (e3 lt 0)
    let e = 0 * vector(4)
    let e[1] = e1 - e0 - tui
    let e[2] = e2 - e0 - 2 * tui
    let e[3] = e3 - e0 - 3 * tui
    let drift = vecmax(abs(d - e)) / 1p
    echo "start-up: slices moved at most $&drift ps over the period before the first window"
    if drift gt 0.25
      echo "error: start-up not settled, slices moved $&drift ps in the period before the first window"
      let bad = bad + 1
    end
  end
  let k = k + 1
end

if bad gt 0
  echo "error: $&bad measures failed"
else
  let skew_ps = vecmax(spread)
  echo "skew_ps = $&skew_ps"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
