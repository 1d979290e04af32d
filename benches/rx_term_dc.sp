rx_term_dc: differential resistance and centre-tap bias of the termination, loaded by the ctle

.include $ROOT/benches/ctle_load.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* TEST CURRENT
Itest pad_n pad_p dc 0

* BIAS
Iref vdd iref dc 20u
Rref vdd iref 100meg
Vrest ib_rest vss 0.8
Xbias iref ib_ctle ib_th ib_rest ib_rest ib_rest ib_rest vdd vss bias

* CAL LOW
Vcal cal_src vss 0
Rcal cal_src cal 1k

* DEVICE UNDER TEST
Vterm vdd vdd_term 0
Xterm pad_p pad_n vcm vdd_term vss rx_term
Xctle pad_p pad_n cal out_p out_n ib_ctle vdd vss ctle
Xload out_p out_n ib_th vdd vss ctle_load

.control
op
write op_check.raw
let vcm_v = v(vcm)
let vcm_current_ua = i(Vterm) * 1e6
echo "vcm_v = $&vcm_v"
echo "vcm_current_ua = $&vcm_current_ua"

* +-1 mA across the pads
alter Itest dc = 1m
op
let plus = v(pad_p) - v(pad_n)
set diff_plus = $&plus
alter Itest dc = -1m
op
let minus = v(pad_p) - v(pad_n)
let diff_res_ohm = ($diff_plus - minus) / 2m
echo "diff_res_ohm = $&diff_res_ohm"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
