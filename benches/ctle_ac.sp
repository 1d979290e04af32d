ctle_ac: small-signal response from the pads through rx_term and ctle into the track-and-hold input

.include $ROOT/benches/ctle_load.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* DATA SOURCE AND CHANNEL END
Vsp src_p 0 dc 0 ac 0.5
Vsn src_n 0 dc 0 ac 0.5 180
Rsp src_p cpl_p 50
Rsn src_n cpl_n 50
Ccp cpl_p pad_p 100n $ off-chip coupling
Ccn cpl_n pad_n 100n
Cpad_p pad_p vss 200f $ pad and ESD
Cpad_n pad_n vss 200f

* BIAS
Iref vdd iref dc 20u
Rref vdd iref 100meg
Vrest ib_rest vss 0.8
Xbias iref ib_ctle ib_th ib_rest ib_rest ib_rest ib_rest vdd vss bias

* CAL LOW
Vcal cal_src vss 0
Rcal cal_src cal 1k

* DEVICE UNDER TEST
Xterm pad_p pad_n vcm vdd vss rx_term
Vctle vdd vdd_ctle 0
Xctle pad_p pad_n cal out_p out_n ib_ctle vdd_ctle vss ctle
Xload out_p out_n ib_th vdd vss ctle_load

.control
op
write op_check.raw
let out_cm_v = (v(out_p) + v(out_n)) / 2
let in_cm_v = (v(pad_p) + v(pad_n)) / 2
let ctle_supply_ma = i(Vctle) * 1e3
let out_offset_mv = (v(out_p) - v(out_n)) * 1e3
echo "out_cm_v = $&out_cm_v"
echo "in_cm_v = $&in_cm_v"
echo "ctle_supply_ma = $&ctle_supply_ma"
echo "out_offset_mv = $&out_offset_mv"

ac dec 100 1e6 10e9
let gain_db = db((v(out_p) - v(out_n)) / (v(pad_p) - v(pad_n)))
let switch_db = db((v(xctle.gate_p) - v(xctle.gate_n)) / (v(pad_p) - v(pad_n)))
let dc_gain_db = gain_db[0]

* PEAK
let k = 1
let kpeak = 1
while k < length(gain_db) - 1
  if gain_db[k] > gain_db[kpeak]
    let kpeak = k
  end
  let k = k + 1
end

* The grid is 0.01 decade, so a parabola through the top three points locates the peak.
let below = gain_db[kpeak - 1]
let top = gain_db[kpeak]
let above = gain_db[kpeak + 1]
let shift = 0.5 * (below - above) / (below - 2 * top + above)
let peak_gain_db = top - 0.25 * (below - above) * shift
let peak_freq_mhz = real(frequency[kpeak]) * 10^(0.01 * shift) / 1e6
let peaking_db = peak_gain_db - dc_gain_db

* SERIES SWITCHES
meas ac switch_gain_625_db find switch_db at=625e6
let k = 0
let kband = length(switch_db) - 1
while k < length(switch_db)
  if switch_db[k] < -3
    let kband = k
    break
  end
  let k = k + 1
end
let switch_bw_mhz = real(frequency[kband]) / 1e6

echo "dc_gain_db = $&dc_gain_db"
echo "peak_gain_db = $&peak_gain_db"
echo "peaking_db = $&peaking_db"
echo "peak_freq_mhz = $&peak_freq_mhz"
echo "switch_bw_mhz = $&switch_bw_mhz"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
