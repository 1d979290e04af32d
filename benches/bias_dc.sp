bias_dc: output currents of the bias mirror into 0.8 V loads

Vdd vdd 0 {vdd}
Vss vss 0 0

* REFERENCE SOURCE
Iref vdd iref dc 20u
Rref vdd iref 100Meg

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
* OPERATING POINT CHECK
* ngspice cannot loop over its own vectors, so sed turns the node list into one line per
* node in a script that is sourced. Sourcing loads that script as a second circuit, and
* setcirc 2 returns to this one.
let vdd_op = v(vdd)
let rail_nodes = 0
let rail_excess = 1
display > rail_op.txt
echo 'rail check' > rail.scr
echo '.control' >> rail.scr
echo 'let rail_excess = -1' >> rail.scr
echo '.include rail_body.scr' >> rail.scr
echo '.endc' >> rail.scr
echo 's/^ *\([^ ]*\) *: voltage.*/let rail_excess = max(rail_excess, max(v(\1) - vdd_op, -v(\1)))\nlet rail_nodes = rail_nodes + 1/w rail_body.scr' > rail.sed
shell sed -n -f rail.sed rail_op.txt
source rail.scr
setcirc 2
echo "op_nodes_checked = $&rail_nodes"
if rail_nodes < 10
  echo "error: the operating point check read too few nodes"
  quit 1
end
if rail_excess > 0.3
  echo "error: a node of the operating point lies outside the rails by more than 0.3 V"
  quit 1
end

* CURRENTS
let iref_ua = (20e-6 + (v(vdd) - v(iref)) / 100e6) * 1e6
let ib_ctle_ua = i(Vl_ctle) * 1e6
let ib_th_ua = i(Vl_th) * 1e6
let ib_pre_ua = i(Vl_pre) * 1e6
let ib_main_ua = i(Vl_main) * 1e6
let ib_post_ua = i(Vl_post) * 1e6
let ib_pi_ua = i(Vl_pi) * 1e6
let bias_supply_ua = (-i(Vdd) * 1e6) - 20
let ib_sum_ua = ib_ctle_ua + ib_th_ua + ib_pre_ua + ib_main_ua + ib_post_ua + ib_pi_ua
let bias_own_ua = -i(Vdd) * 1e6 - ib_sum_ua
* The main tap output is 1.5 times the reference and every other output equals it.
let ratio_ctle = 1
let ratio_th = 1
let ratio_pre = 1
let ratio_main = 1.5
let ratio_post = 1
let ratio_pi = 1
let ib_error_worst_pct = 0
foreach out ctle th pre main post pi
  let ib_error_worst_pct = max(ib_error_worst_pct, abs(ib_{$out}_ua / (iref_ua * ratio_{$out}) - 1) * 100)
end
echo "iref_ua = $&iref_ua"
echo "ib_ctle_ua = $&ib_ctle_ua"
echo "ib_th_ua = $&ib_th_ua"
echo "ib_pre_ua = $&ib_pre_ua"
echo "ib_main_ua = $&ib_main_ua"
echo "ib_post_ua = $&ib_post_ua"
echo "ib_pi_ua = $&ib_pi_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "bias_own_ua = $&bias_own_ua"
echo "ib_error_worst_pct = $&ib_error_worst_pct"

* COMPLIANCE OVER THE RECEIVING DIODE'S RANGE
dc Vl_ctle 0.5 1.2 0.05
let ib_sweep = i(Vl_ctle) * 1e6
let ib_compliance_min_ua = vecmin(ib_sweep)
let ib_compliance_max_ua = vecmax(ib_sweep)
echo "ib_compliance_min_ua = $&ib_compliance_min_ua"
echo "ib_compliance_max_ua = $&ib_compliance_max_ua"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
