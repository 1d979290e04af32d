pi and ckbuf single code steps across carries, both directions
.param tper=3.2n tedge=66.7p

* SUPPLIES
vdd_pi vdd_pi 0 {vdd}
vdd_ck vdd_ck 0 {vdd}
vdd_bench vddb 0 {vdd}

* REFERENCE
iref vddb iref 20u
rref vddb iref 100meg

* QUADRATURE CLOCKS
* 50 % points of ci_p rises fall on the timing origin, k * tper.
vci_p si_p 0 pulse({vdd-0.6} {vdd-0.2} {tper-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
vci_n si_n 0 pulse({vdd-0.2} {vdd-0.6} {tper-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
vcq_p sq_p 0 pulse({vdd-0.6} {vdd-0.2} {1.25*tper-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
vcq_n sq_n 0 pulse({vdd-0.2} {vdd-0.6} {1.25*tper-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
rci_p si_p ci_p 50
rci_n si_n ci_n 50
rcq_p sq_p cq_p 50
rcq_n sq_n cq_n 50

* CODE
* Seven cases. Each loads a code, steps it up one at "up" and back down at "down". Bit k
* lags by k * 50 ps. The cases are 38 ns plus a seventh of a period apart, less two whole
* periods in each of the first four gaps and one in the last two, so the step instants
* keep their place against the clocks. Every code reaches the cells one to two periods
* after it is applied. The next code is loaded near the close of a window and moves the
* cells two periods after the window's last crossing.
vg0 sg0 0 pwl(0.000n {0})
vg1 sg1 0 pwl(0.000n {vdd} 41.250n {vdd} 41.350n {0})
vg2 sg2 0 pwl(0.000n {0} 24.100n {0} 24.200n {vdd} 32.100n {vdd} 32.200n {0} 41.300n {0} 41.400n {vdd} 76.100n {vdd} 76.200n {0})
vg3 sg3 0 pwl(0.000n {0} 56.207n {0} 56.307n {vdd} 64.497n {vdd} 64.597n {0} 76.150n {0} 76.250n {vdd} 107.750n {vdd} 107.850n {0})
vg4 sg4 0 pwl(0.000n {0} 88.314n {0} 88.414n {vdd} 96.894n {vdd} 96.994n {0} 107.800n {0} 107.900n {vdd} 139.400n {vdd} 139.500n {0} 171.000n {0} 171.100n {vdd} 209.000n {vdd} 209.100n {0})
vg5 sg5 0 pwl(0.000n {0} 120.421n {0} 120.521n {vdd} 129.291n {vdd} 129.391n {0} 139.450n {0} 139.550n {vdd} 187.736n {vdd} 187.836n {0} 197.186n {0} 197.286n {vdd} 209.050n {vdd} 209.150n {0})
vg6 sg6 0 pwl(0.000n {0} 152.529n {0} 152.629n {vdd} 161.689n {vdd} 161.789n {0} 171.100n {0} 171.200n {vdd} 223.043n {vdd} 223.143n {0} 232.783n {0} 232.883n {vdd})
rg0 sg0 c0 1k
rg1 sg1 c1 1k
rg2 sg2 c2 1k
rg3 sg3 c3 1k
rg4 sg4 c4 1k
rg5 sg5 c5 1k
rg6 sg6 c6 1k

* DUT
xpi ci_p ci_n cq_p cq_n c0 c1 c2 c3 c4 c5 c6 iref oi_p oi_n oq_p oq_n vdd_pi 0 pi
Cw_oi_p oi_p 0 6f $ 40 um
Cw_oi_n oi_n 0 6f $ 40 um
Cw_oq_p oq_p 0 6f $ 40 um
Cw_oq_n oq_n 0 6f $ 40 um
xck oi_p oi_n oq_p oq_n p0 p1 p2 p3 sck0 sck1 sck2 sck3 esck vdd_ck 0 ckbuf

* LOADS
* th_quad local clock buffers, div5 on p0, slicer clock inputs
xl_p0 p0 vddb 0 pi_bench_gate_trk
xl_p1 p1 vddb 0 pi_bench_gate_trk
xl_p2 p2 vddb 0 pi_bench_gate_trk
xl_p3 p3 vddb 0 pi_bench_gate_trk
xl_div p0 vddb 0 pi_bench_gate_div
xl_s0 sck0 vddb 0 pi_bench_gate_slicer
xl_se esck vddb 0 pi_bench_gate_slicer
xl_s1 sck1 vddb 0 pi_bench_gate_slicer
xl_s2 sck2 vddb 0 pi_bench_gate_slicer
xl_s3 sck3 vddb 0 pi_bench_gate_slicer
Cw_p0 p0 0 15f $ 100 um
Cw_p1 p1 0 15f $ 100 um
Cw_p2 p2 0 15f $ 100 um
Cw_p3 p3 0 15f $ 100 um
Cw_sck0 sck0 0 15f $ 100 um
Cw_sck1 sck1 0 15f $ 100 um
Cw_sck2 sck2 0 15f $ 100 um
Cw_sck3 sck3 0 15f $ 100 um
Cw_esck esck 0 15f $ 100 um

.subckt pi_bench_gate_trk a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pi_bench_gate_trk
.subckt pi_bench_gate_div a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
.ends pi_bench_gate_div
.subckt pi_bench_gate_slicer a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends pi_bench_gate_slicer

* KLU roughly halves the run time of this deck.
.option klu
.tran 100p 250.4n

.control
set filetype=binary
op
write op_check.raw
run
let tper = 3.2n
let vsup = mean(v(vddb))
let vhalf = vsup / 2
let bad = 0
let extra = 0
let missing = 0
let shift = 0
let edges = 0
let unsettled = 0

* EDGE CHECK
* Each case window opens 1.6 ns before the up step, two periods before the cells move, and
* closes 9.6 ns after the down step, both moved to the middle of a low half period of the
* phase under test. Rises are counted at 25, 50 and 75 % of vdd, so a runt shows as a count
* that differs between levels. The displacement is taken on the CML crossings of oi and
* oq, which the 100 ps step resolves to about 0.5 ps, where the CMOS edges would be off by
* several ps. The oq window is the oi window a quarter period later, so that both read the
* same moves. With one window for both, oq missed the down step of the last case at tt.

* SETTLING
* The first period of a window must be within 2 ps of tper, or the loaded code had not
* settled. Settled periods scatter by up to 0.5 ps at the 100 ps step. The period after the
* window must be within 10 ps, or the next code reached the cells inside the window.
foreach case 0 1 2 3 4 5 6
  let up = 24n + $case * 38n + $case * tper / 7 - tper * (2 * $case - ($case gt 4) * ($case - 4))
  let down = up + 8n + $case * 0.29n
  let ta = up - 1.6n
  let tb = down + 9.6n
  let e1 = -1
  let e2 = -1
  meas tran e1 when v(oi_p)=v(oi_n) rise=1 from=$&ta
  meas tran e2 when v(oi_p)=v(oi_n) rise=1 from=$&tb
  let bad = bad + (e1 lt 0) + (e2 lt 0)
  let prev = e1
  let n = 2
  let going = 1
  while going gt 0
    let te = -1
    meas tran te when v(oi_p)=v(oi_n) rise=$&n from=$&ta
    if te lt 0
      let bad = bad + 1
      let going = 0
    else
      if te gt e2
        let going = 0
        let late = abs(te - prev - tper)
        let unsettled = unsettled + (late gt 10p)
      else
        let moved = abs(te - prev - tper)
        let unsettled = unsettled + (n eq 2) * (moved gt 2p)
        let shift = (shift + moved + abs(shift - moved)) / 2
        let prev = te
      end
    end
    let n = n + 1
  end
  let e1 = -1
  let e2 = -1
  let qa = ta + tper / 4
  let qb = tb + tper / 4
  meas tran e1 when v(oq_p)=v(oq_n) rise=1 from=$&qa
  meas tran e2 when v(oq_p)=v(oq_n) rise=1 from=$&qb
  let bad = bad + (e1 lt 0) + (e2 lt 0)
  let prev = e1
  let n = 2
  let going = 1
  while going gt 0
    let te = -1
    meas tran te when v(oq_p)=v(oq_n) rise=$&n from=$&qa
    if te lt 0
      let bad = bad + 1
      let going = 0
    else
      if te gt e2
        let going = 0
        let late = abs(te - prev - tper)
        let unsettled = unsettled + (late gt 10p)
      else
        let moved = abs(te - prev - tper)
        let unsettled = unsettled + (n eq 2) * (moved gt 2p)
        let shift = (shift + moved + abs(shift - moved)) / 2
        let prev = te
      end
    end
    let n = n + 1
  end
  foreach node p0 p1 p2 p3
    let e1 = -1
    let e2 = -1
    meas tran e1 when v($node)=$&vhalf rise=1 from=$&ta
    meas tran e2 when v($node)=$&vhalf rise=1 from=$&tb
    let bad = bad + (e1 lt 0) + (e2 lt 0)
    let ws = e1 - tper / 4
    let we = e2 - tper / 4
    foreach level 0.25 0.5 0.75
      let vth = $level * vsup
      let count = 0
      let prev = -1
      let n = 1
      let going = 1
      while going gt 0
        let te = -1
        meas tran te when v($node)=$&vth rise=$&n from=$&ws
        if te lt 0
          let bad = bad + 1
          let going = 0
        else
          if te gt we
            let going = 0
          else
            let count = count + 1
            if $level eq 0.5
              if prev gt 0
                let gap = te - prev
                if gap lt tper / 2
                  let extra = extra + 1
                end
                if gap gt 1.5 * tper
                  let missing = missing + floor(gap / tper + 0.5) - 1
                end
              end
              let prev = te
            end
          end
        end
        let n = n + 1
      end
      if $level eq 0.5
        let count_mid = count
        let edges = edges + count
      end
      if $level eq 0.25
        let count_low = count
      end
      if $level eq 0.75
        let count_high = count
      end
    end
    let extra = extra + abs(count_low - count_mid) + abs(count_high - count_mid)
  end
end

if unsettled gt 0
  echo "error: $&unsettled windows opened before the loaded code settled or closed after the next one arrived"
  let bad = bad + 1
end

if bad gt 0
  echo "error: $&bad measures failed"
else
  let extra_edges = extra
  let missing_edges = missing
  let max_edge_displacement_ps = shift / 1p
  let edges_checked = edges
  echo "extra_edges = $&extra_edges"
  echo "missing_edges = $&missing_edges"
  echo "max_edge_displacement_ps = $&max_edge_displacement_ps"
  echo "edges_checked = $&edges_checked"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
