th_quad droop, feedthrough and pedestal
.include $ROOT/benches/th_quad_parts.sp

* The operating point is a steady state with every slice in hold, so slice 0 may open at once.
.param t0=0.2n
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

tran 5p 19.6n
let hd = v(h0_p) - v(h0_n)
let cd = v(xdut.xs0.hold_p) - v(xdut.xs0.hold_n)
let ind = v(in_p) - v(in_n)
let t0 = 0.2n
let tper = 3.2n
let tui = 0.8n

* SENTINELS
let ts4 = -1
let ts5 = -1
let hminus = -9
let hplus = -9
let inminus = -9
let inplus = -9
let hdroop0 = -9
let hdroop1 = -9
let outmax = -9
let outmin = -9
let inmax = -9
let inmin = -9

* GAIN AND PEDESTAL
* Held low in period 1 and high in period 3, each the second sample at its level
let ta = t0 + tper + 1.6n
let tb = t0 + tper + 2.2n
meas tran hminus avg hd from=$&ta to=$&tb
meas tran inminus avg ind from=$&ta to=$&tb
let ta = t0 + 3 * tper + 1.6n
let tb = t0 + 3 * tper + 2.2n
meas tran hplus avg hd from=$&ta to=$&tb
meas tran inplus avg ind from=$&ta to=$&tb

* DROOP
let ta = t0 + 4 * tper
meas tran ts4 when v(xdut.trk0)=0.9 fall=1 from=$&ta
let ta = ts4 + 0.45n
let tb = ts4 + 2.35n
meas tran hdroop0 find cd at=$&ta
meas tran hdroop1 find cd at=$&tb

* FEEDTHROUGH
let ta = t0 + 5 * tper
meas tran ts5 when v(xdut.trk0)=0.9 fall=1 from=$&ta
let ta = ts5 + 0.15n
let tb = ts5 + 2.3n
meas tran outmax max hd from=$&ta to=$&tb
meas tran outmin min hd from=$&ta to=$&tb
meas tran inmax max ind from=$&ta to=$&tb
meas tran inmin min ind from=$&ta to=$&tb

let bad = (ts4 lt 0) + (ts5 lt 0) + (hminus lt -5) + (hplus lt -5) + (inminus lt -5) + (inplus lt -5)
let bad = bad + (hdroop0 lt -5) + (hdroop1 lt -5) + (outmax lt -5) + (outmin lt -5) + (inmax lt -5) + (inmin lt -5)
if bad gt 0
  echo "error: $&bad measures failed"
else
  let gain = (hplus - hminus) / (inplus - inminus)
  let droop_uv = 1e6 * gain * abs(hdroop1 - hdroop0) * 3 * tui / 1.9n
  let feedthrough_db = 20 * log10((outmax - outmin) / gain / (inmax - inmin))
  let pedestal_mv = 1000 * ((hplus + hminus) - gain * (inplus + inminus)) / 2
  echo "gain = $&gain"
  echo "droop_uv = $&droop_uv"
  echo "feedthrough_db = $&feedthrough_db"
  echo "pedestal_mv = $&pedestal_mv"
end
.endc
.end
