th_quad gain, settling, droop, feedthrough and supply current
.include $ROOT/benches/th_quad_parts.sp

.param t0=2n
.include $ROOT/benches/th_quad_tran_fixture.sp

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

tran 5p 21.4n
let hd = v(h0_p) - v(h0_n)
let cd = v(xdut.xs0.hold_p) - v(xdut.xs0.hold_n)
let hc = (v(h0_p) + v(h0_n)) / 2
let ind = v(in_p) - v(in_n)
* the timing parameters again, for use in the measures
let t0 = 2n
let tper = 3.2n
let tui = 0.8n

* sentinels, so that a failed measure is seen
let ton = -1
let ts4 = -1
let ts5 = -1
let hminus = -9
let hplus = -9
let inminus = -9
let inplus = -9
let hcm = -9
let hold = -9
let hpart = -9
let hfinal = -9
let hstep = -9
let hdroop0 = -9
let hdroop1 = -9
let odroop0 = -9
let odroop1 = -9
let outmax = -9
let outmin = -9
let inmax = -9
let inmin = -9
let isupply = -9

* gain, held low in period 1 and high in period 3, and the first sample after the step in period 2
let ta = t0 + tper + 1.6n
let tb = t0 + tper + 2.2n
meas tran hminus avg hd from=$&ta to=$&tb
meas tran inminus avg ind from=$&ta to=$&tb
meas tran hcm avg hc from=$&ta to=$&tb
let ta = t0 + 3 * tper + 1.6n
let tb = t0 + 3 * tper + 2.2n
meas tran hplus avg hd from=$&ta to=$&tb
meas tran inplus avg ind from=$&ta to=$&tb
let ta = t0 + 2 * tper + 1.6n
let tb = t0 + 2 * tper + 2.2n
meas tran hstep avg hd from=$&ta to=$&tb

* settling from the opening of slice 0 in period 2
let ta = t0 + 2 * tper
meas tran ton when v(xdut.trk0)=0.9 rise=1 from=$&ta
let ta = ton + 0.6 * tui
let tb = ta + tper
meas tran hold find cd at=$&ton
meas tran hpart find cd at=$&ta
meas tran hfinal find cd at=$&tb

* droop over the hold that starts in period 4, input at the far level
let ta = t0 + 4 * tper
meas tran ts4 when v(xdut.trk0)=0.9 fall=1 from=$&ta
let ta = ts4 + 0.45n
let tb = ts4 + 2.35n
meas tran hdroop0 find cd at=$&ta
meas tran hdroop1 find cd at=$&tb
meas tran odroop0 find hd at=$&ta
meas tran odroop1 find hd at=$&tb

* feedthrough over the hold that starts in period 5
let ta = t0 + 5 * tper
meas tran ts5 when v(xdut.trk0)=0.9 fall=1 from=$&ta
let ta = ts5 + 0.15n
let tb = ts5 + 2.3n
meas tran outmax max hd from=$&ta to=$&tb
meas tran outmin min hd from=$&ta to=$&tb
meas tran inmax max ind from=$&ta to=$&tb
meas tran inmin min ind from=$&ta to=$&tb

let ta = t0 + tper
let tb = t0 + 2 * tper
meas tran isupply avg i(vdd_dut) from=$&ta to=$&tb

let bad = (ton lt 0) + (ts4 lt 0) + (ts5 lt 0) + (hminus lt -5) + (hplus lt -5) + (inminus lt -5) + (inplus lt -5)
let bad = bad + (hcm lt -5) + (hold lt -5) + (hpart lt -5) + (hfinal lt -5) + (hdroop0 lt -5) + (hdroop1 lt -5) + (odroop0 lt -5) + (odroop1 lt -5)
let bad = bad + (hstep lt -5)
let bad = bad + (outmax lt -5) + (outmin lt -5) + (inmax lt -5) + (inmin lt -5) + (isupply lt -5)
if bad gt 0
  echo "error: $&bad measures failed"
else
  let gain = (hplus - hminus) / (inplus - inminus)
  let settle_error_pct = 100 * abs(hpart - hfinal) / abs(hfinal - hold)
  let held_error_pct = 100 * abs(hstep - hplus) / abs(hplus - hminus)
  let droop_uv = 1e6 * gain * abs(hdroop1 - hdroop0) * 3 * tui / 1.9n
  let output_drift_mv = 1000 * abs(odroop1 - odroop0) * 3 * tui / 1.9n
  let feedthrough_db = 20 * log10((outmax - outmin) / gain / (inmax - inmin))
  let supply_ma = -1000 * isupply
  let pedestal_mv = 1000 * ((hplus + hminus) - gain * (inplus + inminus)) / 2
  echo "gain = $&gain"
  echo "output_cm_v = $&hcm"
  echo "settle_error_pct = $&settle_error_pct"
  echo "held_error_pct = $&held_error_pct"
  echo "droop_uv = $&droop_uv"
  echo "output_drift_mv = $&output_drift_mv"
  echo "feedthrough_db = $&feedthrough_db"
  echo "supply_ma = $&supply_ma"
  echo "pedestal_mv = $&pedestal_mv"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
