bias_dc: output currents of the bias mirror into 0.8 V loads

Vdd vdd 0 {vdd}
Vss vss 0 0

* REFERENCE SOURCE
Iref vdd iref dc 20u
Rref vdd iref 1meg

* LOADS
Vl_ctle ib_ctle vss 0.8
Vl_th ib_th vss 0.8
Vl_pre ib_pre vss 0.8
Vl_main ib_main vss 0.8
Vl_post ib_post vss 0.8
Vl_pi ib_pi vss 0.8

Xbias iref ib_ctle ib_th ib_pre ib_main ib_post ib_pi vdd vss bias

.control
op
let iref_ua = (20e-6 + (v(vdd) - v(iref)) / 1e6) * 1e6
let ib_ctle_ua = i(Vl_ctle) * 1e6
let ib_th_ua = i(Vl_th) * 1e6
let ib_pre_ua = i(Vl_pre) * 1e6
let ib_main_ua = i(Vl_main) * 1e6
let ib_post_ua = i(Vl_post) * 1e6
let ib_pi_ua = i(Vl_pi) * 1e6
let bias_supply_ua = (-i(Vdd) * 1e6) - 20
echo "iref_ua = $&iref_ua"
echo "ib_ctle_ua = $&ib_ctle_ua"
echo "ib_th_ua = $&ib_th_ua"
echo "ib_pre_ua = $&ib_pre_ua"
echo "ib_main_ua = $&ib_main_ua"
echo "ib_post_ua = $&ib_post_ua"
echo "ib_pi_ua = $&ib_pi_ua"
echo "bias_supply_ua = $&bias_supply_ua"

* COMPLIANCE OVER THE RECEIVING DIODE'S RANGE
dc Vl_ctle 0.5 1.2 0.05
let ib_sweep = i(Vl_ctle) * 1e6
let ib_compliance_min_ua = vecmin(ib_sweep)
let ib_compliance_max_ua = vecmax(ib_sweep)
echo "ib_compliance_min_ua = $&ib_compliance_min_ua"
echo "ib_compliance_max_ua = $&ib_compliance_max_ua"
.endc
.end
