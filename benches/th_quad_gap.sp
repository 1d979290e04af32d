th_quad track pulse gaps and sampled error from the next slice opening
.include $ROOT/benches/th_quad_parts.sp

.param t0=2n tper=3.2n tui=0.8n tclk=50p
.param in_cm=0.45 vside=0.15

* SUPPLIES
vdd_dut vdd 0 {vdd}
vdd_bench vddb 0 {vdd}

* FRONT END AND BIAS
* in_cm is replaced by the ctle output common mode of the corner before the transient.
xfront vcm ctle_p ctle_n ib ib_pre ib_main ib_post vddb 0 frontend_rest

* CLOCKS
* The drivers invert, so each source falls where its phase rises.
vc0 c0 0 pulse({vdd} 0 {t0-tclk/2} {tclk} {tclk} {tper/2-tclk} {tper})
vc1 c1 0 pulse({vdd} 0 {t0+tui-tclk/2} {tclk} {tclk} {tper/2-tclk} {tper})
vc2 c2 0 pulse({vdd} 0 {t0+2*tui-tclk/2} {tclk} {tclk} {tper/2-tclk} {tper})
vc3 c3 0 pulse({vdd} 0 {t0+3*tui-tclk/2} {tclk} {tclk} {tper/2-tclk} {tper})
xd0 c0 p0 vddb 0 th_quad_clock_driver
xd1 c1 p1 vddb 0 th_quad_clock_driver
xd2 c2 p2 vddb 0 th_quad_clock_driver
xd3 c3 p3 vddb 0 th_quad_clock_driver

* INPUT
* Bit j is sampled by slice j mod 4 on the rise of p(j+1), at t0 + (j+1) tui, and changes half a
* UI earlier. All bits are high except 5, 14, 15, 16 and 18 onwards. Slice 0 then takes bits 8
* and 12 high, with bit n-3 low and high, and bits 20 and 24 low, with bit n-3 high and low.
vdata_p src_p 0 pwl(0 {in_cm+vside}
+ {t0+5*tui+0.35n} {in_cm+vside} {t0+5*tui+0.45n} {in_cm-vside}
+ {t0+6*tui+0.35n} {in_cm-vside} {t0+6*tui+0.45n} {in_cm+vside}
+ {t0+14*tui+0.35n} {in_cm+vside} {t0+14*tui+0.45n} {in_cm-vside}
+ {t0+17*tui+0.35n} {in_cm-vside} {t0+17*tui+0.45n} {in_cm+vside}
+ {t0+18*tui+0.35n} {in_cm+vside} {t0+18*tui+0.45n} {in_cm-vside})
vdata_n src_n 0 pwl(0 {in_cm-vside}
+ {t0+5*tui+0.35n} {in_cm-vside} {t0+5*tui+0.45n} {in_cm+vside}
+ {t0+6*tui+0.35n} {in_cm+vside} {t0+6*tui+0.45n} {in_cm-vside}
+ {t0+14*tui+0.35n} {in_cm-vside} {t0+14*tui+0.45n} {in_cm+vside}
+ {t0+17*tui+0.35n} {in_cm+vside} {t0+17*tui+0.45n} {in_cm-vside}
+ {t0+18*tui+0.35n} {in_cm-vside} {t0+18*tui+0.45n} {in_cm+vside})
xctle src_p src_n in_p in_n 0 th_quad_ctle_output

* DUT AND LOAD
xdut in_p in_n p0 p1 p2 p3 h0_p h0_n h1_p h1_n h2_p h2_n h3_p h3_n ib vdd 0 th_quad
xload h0_p h0_n h1_p h1_n h2_p h2_n h3_p h3_n ib_main ib_pre sum0_p sum0_n vddb 0 th_quad_summers

.control
* INPUT COMMON MODE
op
let cm = (v(ctle_p) + v(ctle_n)) / 2
set input_cm = "$&cm"
alterparam in_cm = $input_cm
reset
op
write op_check.raw
echo "input_cm_v = $input_cm"

tran 2p 23.8n
let hd = v(h0_p) - v(h0_n)
let ind = v(in_p) - v(in_n)
* the timing parameters again, for use in the measures
let t0 = 2n
let tper = 3.2n
let tui = 0.8n
* trk at 0.6 V is below the level where a switch with 0.2 V on its input starts to conduct, so
* the gaps read there are on the safe side.
let vsw = 0.6
let vhalf = mean(v(vdd)) / 2

* sentinels, so that a failed measure is seen
let hplus_a = -9
let hplus_b = -9
let hminus_a = -9
let hminus_b = -9
let inplus = -9
let inminus = -9
let fall0 = -1
let fall1 = -1
let fall2 = -1
let fall3 = -1
let rise0 = -1
let rise1 = -1
let rise2 = -1
let rise3 = -1
let edge0 = -1
let edge1 = -1
let edge2 = -1
let edge3 = -1
let popen = -1

* held bits 8, 12, 20 and 24 of slice 0, mid-hold
let ta = t0 + 9 * tui + 0.8n
let tb = ta + 0.8n
meas tran hplus_a avg hd from=$&ta to=$&tb
let ta = t0 + 13 * tui + 0.8n
let tb = ta + 0.8n
meas tran hplus_b avg hd from=$&ta to=$&tb
let ta = t0 + 21 * tui + 0.8n
let tb = ta + 0.8n
meas tran hminus_a avg hd from=$&ta to=$&tb
let ta = t0 + 25 * tui + 0.8n
let tb = ta + 0.8n
meas tran hminus_b avg hd from=$&ta to=$&tb

* input levels, bits 10 and 22
let ta = t0 + 10 * tui + 0.5n
let tb = ta + 0.6n
meas tran inplus avg ind from=$&ta to=$&tb
let ta = t0 + 22 * tui + 0.5n
let tb = ta + 0.6n
meas tran inminus avg ind from=$&ta to=$&tb

* track pulses in period 5
let tc = t0 + 5 * tper - 0.1n
meas tran fall3 when v(xdut.trk3)=$&vsw fall=1 from=$&tc
meas tran rise0 when v(xdut.trk0)=$&vsw rise=1 from=$&tc
meas tran popen when v(p0)=$&vhalf rise=1 from=$&tc
let tc = t0 + 5 * tper + tui - 0.1n
meas tran fall0 when v(xdut.trk0)=$&vsw fall=1 from=$&tc
meas tran rise1 when v(xdut.trk1)=$&vsw rise=1 from=$&tc
meas tran edge0 when v(xdut.trk0)=0.9 fall=1 from=$&tc
let tc = t0 + 5 * tper + 2 * tui - 0.1n
meas tran fall1 when v(xdut.trk1)=$&vsw fall=1 from=$&tc
meas tran rise2 when v(xdut.trk2)=$&vsw rise=1 from=$&tc
meas tran edge1 when v(xdut.trk1)=0.9 fall=1 from=$&tc
let tc = t0 + 5 * tper + 3 * tui - 0.1n
meas tran fall2 when v(xdut.trk2)=$&vsw fall=1 from=$&tc
meas tran rise3 when v(xdut.trk3)=$&vsw rise=1 from=$&tc
meas tran edge2 when v(xdut.trk2)=0.9 fall=1 from=$&tc
let tc = t0 + 6 * tper - 0.1n
meas tran edge3 when v(xdut.trk3)=0.9 fall=1 from=$&tc

let bad = (hplus_a lt -5) + (hplus_b lt -5) + (hminus_a lt -5) + (hminus_b lt -5) + (inplus lt -5) + (inminus lt -5)
let bad = bad + (fall0 lt 0) + (fall1 lt 0) + (fall2 lt 0) + (fall3 lt 0)
let bad = bad + (rise0 lt 0) + (rise1 lt 0) + (rise2 lt 0) + (rise3 lt 0)
let bad = bad + (edge0 lt 0) + (edge1 lt 0) + (edge2 lt 0) + (edge3 lt 0) + (popen lt 0)
if bad gt 0
  echo "error: $&bad measures failed"
else
  let gap0 = rise0 - fall3
  let gap1 = rise1 - fall0
  let gap2 = rise2 - fall1
  let gap3 = rise3 - fall2
  let gap01 = (gap0 + gap1 - abs(gap0 - gap1)) / 2
  let gap23 = (gap2 + gap3 - abs(gap2 - gap3)) / 2
  let gap_ps = (gap01 + gap23 - abs(gap01 - gap23)) / 2 / 1p
  let edge1 = edge1 - tui
  let edge2 = edge2 - 2 * tui
  let edge3 = edge3 - 3 * tui
  let early01 = (edge0 + edge1 - abs(edge0 - edge1)) / 2
  let early23 = (edge2 + edge3 - abs(edge2 - edge3)) / 2
  let late01 = (edge0 + edge1 + abs(edge0 - edge1)) / 2
  let late23 = (edge2 + edge3 + abs(edge2 - edge3)) / 2
  let early = (early01 + early23 - abs(early01 - early23)) / 2
  let late = (late01 + late23 + abs(late01 - late23)) / 2
  let edge_spread_ps = (late - early) / 1p
  let opening_delay_ps = (rise0 - popen) / 1p
  let gain = (hplus_b - hminus_b) / (inplus - inminus)
  let error_plus = abs(hplus_a - hplus_b)
  let error_minus = abs(hminus_a - hminus_b)
  let error_worst = (error_plus + error_minus + abs(error_plus - error_minus)) / 2
  let sample_error_mv = 1000 * error_worst / gain
  echo "gap_ps = $&gap_ps"
  echo "sample_error_mv = $&sample_error_mv"
  echo "edge_spread_ps = $&edge_spread_ps"
  echo "opening_delay_ps = $&opening_delay_ps"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
