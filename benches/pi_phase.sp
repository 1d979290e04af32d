pi and ckbuf phase against code over all 128 codes
.param tper=3.2n tedge=66.7p tcode=100p
.param tstep={tper+25p} tstart=23.2n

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
* The code counts up one step every period plus one step of delay, so every change lands
* at the same place against the output clock. Gray bit k of an up count is a square wave
* that first rises at code 2^k and repeats every 2^(k+2) codes.
vg0 sg0 0 pulse(0 {vdd} {tstart+1*tstep-tcode/2} {tcode} {tcode} {2*tstep-tcode} {4*tstep})
vg1 sg1 0 pulse(0 {vdd} {tstart+2*tstep-tcode/2} {tcode} {tcode} {4*tstep-tcode} {8*tstep})
vg2 sg2 0 pulse(0 {vdd} {tstart+4*tstep-tcode/2} {tcode} {tcode} {8*tstep-tcode} {16*tstep})
vg3 sg3 0 pulse(0 {vdd} {tstart+8*tstep-tcode/2} {tcode} {tcode} {16*tstep-tcode} {32*tstep})
vg4 sg4 0 pulse(0 {vdd} {tstart+16*tstep-tcode/2} {tcode} {tcode} {32*tstep-tcode} {64*tstep})
vg5 sg5 0 pulse(0 {vdd} {tstart+32*tstep-tcode/2} {tcode} {tcode} {64*tstep-tcode} {128*tstep})
vg6 sg6 0 pulse(0 {vdd} {tstart+64*tstep-tcode/2} {tcode} {tcode} {64*tstep-tcode} {256*tstep})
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
.tran 100p {tstart+130*tstep+9n}

.control
set filetype=binary
op
write op_check.raw
run
let tper = 3.2n
let tstep = tper + 25p
let tstart = 23.2n
let lsb = tper / 128
let vhalf = mean(v(vddb)) / 2
let ncode = 129

let uoi = vector(129)
let uoq = vector(129)
let bad = 0

* CROSSINGS
* The cells take a code about 5.1 ns after it is applied. The window opens 0.9 ns later,
* so the oi and oq crossings in it come 1.8 and 2.6 ns after the move and before the next
* one. The CML crossings are smooth enough for the 100 ps step, the CMOS phases are not
* and are measured in a second run below.
* The sweep is read from code 2 to code 130. The first step out of the long stay at code 0
* is not settled by the next crossings (oi 10 ps and oq 20 ps short), while a bus that is
* empty for one period is. Codes 129 and 130 repeat codes 1 and 2 after the wrap.
let c = 0
while c < ncode
  let tw = tstart + (c + 2) * tstep + 6n
  let toi = -1
  let toq = -1
  meas tran toi when v(oi_p)=v(oi_n) rise=1 from=$&tw
  meas tran toq when v(oq_p)=v(oq_n) rise=1 from=$&tw
  let bad = bad + (toi lt 0) + (toq lt 0)
  let uoi[c] = toi - c * tper
  let uoq[c] = toq - c * tper
  let c = c + 1
end

* SETTLING
* Code 0 holds from the start until the cells take code 1 near tstart + 8.2 ns. Its last two
* periods are read in the windows at tstart + 2.8 ns and tstart + 6 ns, and must agree within
* 0.5 ps on oi and on oq, or the sweep began before the start-up had settled.
let hold_i = 0
let hold_q = 0
let c = 0
while c < 2
  let tw = tstart + 2.8n + c * tper
  let thold_i = -1
  let thold_q = -1
  meas tran thold_i when v(oi_p)=v(oi_n) rise=1 from=$&tw
  meas tran thold_q when v(oq_p)=v(oq_n) rise=1 from=$&tw
  let bad = bad + (thold_i lt 0) + (thold_q lt 0)
  let hold_i = thold_i - hold_i
  let hold_q = thold_q - hold_q
  let c = c + 1
end
let start_i = abs(hold_i - tper) / 1p
let start_q = abs(hold_q - tper) / 1p
if (start_i gt 0.5) + (start_q gt 0.5) gt 0
  echo "error: the last two periods of code 0 differ by $&start_i ps (oi) and $&start_q ps (oq)"
  let bad = bad + 1
end

* Code 130 is code 2 read again 128 periods later. The two readings must agree within a
* tenth of a step, or the sweep started before the block had settled.
let drift_i = abs(uoi[128] - uoi[0] - tper) / 1p
let drift_q = abs(uoq[128] - uoq[0] - tper) / 1p
let late = (drift_i gt 2.5) + (drift_q gt 2.5)
if late gt 0
  echo "error: code 2 read $&drift_i ps (oi) and $&drift_q ps (oq) apart at the start and end"
  let bad = bad + 1
end

* LINEARITY
* The sweep ends on code 130, which is code 2 one period later, so the mean step is
* exactly one LSB and INL is taken about its own mean.
let index = vector(128)
let dnl = 0
let inl = 0
let u = uoi
let step = 0
while step < 2
  if step eq 1
    let u = uoq
  end
  let d = (u[1,128] - u[0,127]) / lsb - 1
  let e = (u[0,127] - u[0] - index * lsb) / lsb
  let e = e - mean(e)
  let dnl = (dnl + vecmax(abs(d)) + abs(dnl - vecmax(abs(d)))) / 2
  let inl = (inl + vecmax(abs(e)) + abs(inl - vecmax(abs(e)))) / 2
  let step = step + 1
end

* SPACING
let iq = vecmax(abs(uoq - uoi - tper / 4)) / 1p

* SUPPLY AND LEVELS
let tfrom = tstart + 2 * tstep + 6n
let tto = tstart + 130 * tstep + 6n
let ipi = 0
let ick = 0
let oimax = 0
let oimin = 0
let oqmax = 0
let oqmin = 0
meas tran ipi avg i(vdd_pi) from=$&tfrom to=$&tto
meas tran ick avg i(vdd_ck) from=$&tfrom to=$&tto
meas tran oimax max v(oi_p) from=$&tfrom to=$&tto
meas tran oimin min v(oi_p) from=$&tfrom to=$&tto
meas tran oqmax max v(oq_n) from=$&tfrom to=$&tto
meas tran oqmin min v(oq_n) from=$&tfrom to=$&tto
let bad = bad + (ipi ge 0) + (ick ge 0) + (oimax le 0) + (oimin le 0) + (oqmax le 0) + (oqmin le 0)
let vsup = mean(v(vddb))
let swing = (oimax - oimin + oqmax - oqmin - abs(oimax - oimin - oqmax + oqmin)) / 2 * 1000
let cm_i = vsup - (oimax + oimin) / 2
let cm_q = vsup - (oqmax + oqmin) / 2
let cm_drop = (cm_i + cm_q + abs(cm_i - cm_q)) / 2 * 1000

if bad gt 0
  echo "error: $&bad measures failed in the sweep"
else
  let dnl_worst_lsb = dnl
  let inl_worst_lsb = inl
  let iq_spacing_error_ps = iq
  let pi_supply_ma = -1000 * ipi
  let ckbuf_supply_ma = -1000 * ick
  let out_swing_mv = swing
  let out_cm_below_vdd_mv = cm_drop
  echo "dnl_worst_lsb = $&dnl_worst_lsb"
  echo "inl_worst_lsb = $&inl_worst_lsb"
  echo "iq_spacing_error_ps = $&iq_spacing_error_ps"
  echo "pi_supply_ma = $&pi_supply_ma"
  echo "ckbuf_supply_ma = $&ckbuf_supply_ma"
  echo "out_swing_mv = $&out_swing_mv"
  echo "out_cm_below_vdd_mv = $&out_cm_below_vdd_mv"
end

* CMOS PHASES AT CODE 0
* The sweep would move the cells to code 1 near 31.5 ns, inside the read periods, so this run
* moves the sweep start past its end and holds code 0 throughout. The new run opens a new
* plot, so the constants are set again. The phases are read in two periods in a row, and the
* last one counts only if every figure moved less than 0.5 ps from the one before.
alterparam tstart=1u
reset
tran 10p 35n
let tper = 3.2n
let vhalf = mean(v(vddb)) / 2
let bad = 0
let last = vector(4)
let figs = vector(4)
let w = 0
while w < 2
  let tw = 26.6n + w * tper
  let r0 = -1
  let r1 = -1
  let r2 = -1
  let r3 = -1
  let f0 = -1
  let f1 = -1
  let f2 = -1
  let f3 = -1
  let k0 = -1
  let k1 = -1
  let k2 = -1
  let k3 = -1
  meas tran r0 when v(p0)=$&vhalf rise=1 from=$&tw
  meas tran r1 when v(p1)=$&vhalf rise=1 from=$&r0
  meas tran r2 when v(p2)=$&vhalf rise=1 from=$&r0
  meas tran r3 when v(p3)=$&vhalf rise=1 from=$&r0
  meas tran f0 when v(p0)=$&vhalf fall=1 from=$&r0
  meas tran f1 when v(p1)=$&vhalf fall=1 from=$&r1
  meas tran f2 when v(p2)=$&vhalf fall=1 from=$&r2
  meas tran f3 when v(p3)=$&vhalf fall=1 from=$&r3
  let tk = r0 - 1n
  meas tran k1 when v(sck1)=$&vhalf rise=1 from=$&tk
  meas tran k2 when v(sck2)=$&vhalf rise=1 from=$&k1
  meas tran k3 when v(sck3)=$&vhalf rise=1 from=$&k1
  meas tran k0 when v(sck0)=$&vhalf rise=1 from=$&k1
  let bad = bad + (r0 lt 0) + (r1 lt 0) + (r2 lt 0) + (r3 lt 0) + (f0 lt 0) + (f1 lt 0) + (f2 lt 0) + (f3 lt 0)
  let bad = bad + (k0 lt 0) + (k1 lt 0) + (k2 lt 0) + (k3 lt 0)
  let s1 = abs(r1 - r0 - tper / 4)
  let s2 = abs(r2 - r0 - tper / 2)
  let s3 = abs(r3 - r0 - 3 * tper / 4)
  let s12 = (s1 + s2 + abs(s1 - s2)) / 2
  let duty = vector(4)
  let duty[0] = abs(100 * (f0 - r0) / tper - 50)
  let duty[1] = abs(100 * (f1 - r1) / tper - 50)
  let duty[2] = abs(100 * (f2 - r2) / tper - 50)
  let duty[3] = abs(100 * (f3 - r3) / tper - 50)
  let lead = vector(4)
  let lead[0] = abs(k1 - r0)
  let lead[1] = abs(k2 - r1)
  let lead[2] = abs(k3 - r2)
  let lead[3] = abs(k0 - r3)
  let last = figs
  let figs[0] = (s12 + s3 + abs(s12 - s3)) / 2 / 1p
  let figs[1] = (r0 - tper * floor(r0 / tper)) / 1p
  let figs[2] = vecmax(duty) * tper / 100 / 1p
  let figs[3] = vecmax(lead) / 1p
  let w = w + 1
end
let moved = vecmax(abs(figs - last))
if moved gt 0.5
  echo "error: the code 0 phases moved $&moved ps in the last period"
  let bad = bad + 1
end

if bad gt 0
  echo "error: $&bad measures failed at code 0"
else
  let phase_spacing_error_ps = figs[0]
  let phase_code0_ps = figs[1]
  let duty_error_pct = 100 * figs[2] * 1p / tper
  let sck_offset_ps = figs[3]
  echo "phase_spacing_error_ps = $&phase_spacing_error_ps"
  echo "phase_code0_ps = $&phase_code0_ps"
  echo "duty_error_pct = $&duty_error_pct"
  echo "sck_offset_ps = $&sck_offset_ps"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
