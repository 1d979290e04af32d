tapdac code sweep into 0.8 V

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* REFERENCE
Iref vdd ib 20u
Rref vdd ib 100Meg

* CODE
* The code is swept as a DC voltage, and each bit is decoded from it and driven through 1 kohm.
Vcode code 0 0
Bb0 b0s 0 V = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Bb1 b1s 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bb2 b2s 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bb3 b3s 0 V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bb4 b4s 0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bb5 b5s 0 V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
Bb6 b6s 0 V = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k
Rb4 b4s b4 1k
Rb5 b5s b5 1k
Rb6 b6s b6 1k

* DEVICE UNDER TEST
Xdac b0 b1 b2 b3 b4 b5 b6 ib io0 io1 io2 io3 ic0 ic1 ic2 ic3 vdd vss tapdac

* OUTPUTS
Vio0 io0 0 0.8
Vio1 io1 0 0.8
Vio2 io2 0 0.8
Vio3 io3 0 0.8
Vic0 ic0 0 0.8
Vic1 ic1 0 0.8
Vic2 ic2 0 0.8
Vic3 ic3 0 0.8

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

* CODE SWEEP
* The main tap DAC runs from 30 uA and pre and post from 20 uA, so the code is swept at both
* references. The 20 uA sweep runs last, and the LSB and full-scale figures are its own.
set dnl_both = 0
set nonmono_both = 0
set sweeps_ok = 1
foreach ref 30e-6 20e-6
  alter iref dc = $ref
  dc vcode 0 127 1
  let dnl_worst = 0
  let nonmono = 0
  let lsb_sum = 0
  let fs_min = 1
  let fs_max = 0
  let sum_min = 1
  let sum_max = 0
  if length(v(code)) ne 128
    set sweeps_ok = 0
  end
  foreach k 0 1 2 3
    let io = -i(vio$k)
    let ic = -i(vic$k)
    let steps = io[1,127] - io[0,126]
    let lsb = (io[127] - io[0]) / 127
    let dnl = vecmax(abs(steps / lsb - 1))
    let dnl_worst = max(dnl_worst, dnl)
    let nonmono = nonmono + mean(steps le 0) * 127
    let lsb_sum = lsb_sum + lsb
    let fs_min = min(fs_min, io[127])
    let fs_max = max(fs_max, io[127])
    let sum_min = min(sum_min, vecmin(io + ic))
    let sum_max = max(sum_max, vecmax(io + ic))
  end
  if $ref > 25e-6
    echo "dnl_main_ref_lsb = $&dnl_worst"
    let fs_main = fs_min * 1e6
    echo "full_scale_main_ref_min_ua = $&fs_main"
  end
  let both = max(dnl_worst, $dnl_both)
  set dnl_both = "$&both"
  let both = nonmono + $nonmono_both
  set nonmono_both = "$&both"
end
let dnl_worst = $dnl_both
let nonmono = $nonmono_both
let lsb_ua = lsb_sum / 4 * 1e6
if $sweeps_ok = 0
  echo "tapdac: the code sweep did not complete"
  let dnl_worst = 99
  let nonmono = 127
end
echo "dnl_worst_lsb = $&dnl_worst"
echo "nonmonotonic_steps = $&nonmono"
echo "lsb_ua = $&lsb_ua"
let v1 = fs_min * 1e6
let v2 = fs_max * 1e6
let v3 = sum_min * 1e6
let v4 = sum_max * 1e6
echo "full_scale_min_ua = $&v1"
echo "full_scale_max_ua = $&v2"
echo "io_plus_ic_min_ua = $&v3"
echo "io_plus_ic_max_ua = $&v4"

* COMPLIANCE
alter vcode dc = 127
dc vio0 0.2 0.8 0.05
let io = -i(vio0)
let droop = (io[12] - io[2]) / io[12] * 100
echo "compliance_loss_300mv_pct = $&droop"
alter iref dc = 30e-6
dc vio0 0.2 0.8 0.05
let io = -i(vio0)
let droop = (io[12] - io[2]) / io[12] * 100
echo "compliance_main_ref_loss_300mv_pct = $&droop"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
