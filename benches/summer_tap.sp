summer tap gain, linearity, common mode, settling, noise and supply current
.include $ROOT/benches/th_quad_parts.sp
.include $ROOT/benches/summer_fixture.sp

.control

* HELD COMMON MODE
op
let cm = (v(r0_p) + v(r0_n)) / 2
set held_cm = "$&cm"
alterparam hcm = $held_cm
reset
echo "held_cm_v = $held_cm"

* OPERATING POINT
alter vcode_main dc = 1.27
op
write op_check.raw
let vhigh = v(vdd)
let cm_main = (v(out_p) + v(out_n)) / 2 * 1000
let isup = i(vsum) * 1000
let tail = v(it_main) * 1000
let offset = (v(out_p) - v(out_n)) * 1000
echo "out_cm_mv = $&cm_main"
echo "out_offset_mv = $&offset"
set cm_main = "$&cm_main"
set vhigh = "$&vhigh"
echo "supply_ma = $&isup"
echo "tail_main_mv = $&tail"

* COMMON MODE AGAINST CODE
alter vcode_main dc = 0
op
let cm_zero = (v(out_p) + v(out_n)) / 2 * 1000
set cm_zero = "$&cm_zero"
let dummy_tail = v(ic_main) * 1000
echo "dummy_tail_mv = $&dummy_tail"
alter vcode_pre dc = 1.27
alter vcode_main dc = 1.27
alter vcode_post dc = 1.27
op
let cm_full = (v(out_p) + v(out_n)) / 2 * 1000
let shift = max(abs($cm_zero - $cm_main), abs(cm_full - $cm_main))
echo "out_cm_shift_mv = $&shift"

* NOISE
noise v(out_p, out_n) vd_main dec 20 1e5 1e11
let nz = onoise_total * 1000
echo "out_noise_all_taps_mv = $&nz"
alter vcode_pre dc = 0
alter vcode_post dc = 0
noise v(out_p, out_n) vd_main dec 20 1e5 1e11
let nz = onoise_total * 1000
echo "out_noise_mv = $&nz"

* FULL-SCALE TRANSFER
set lin_worst = 0
foreach tap pre main post
  alter vcode_pre dc = 0
  alter vcode_main dc = 0
  alter vcode_post dc = 0
  alter vcode_$tap dc = 1.27
  dc vd_$tap -0.3 0.3 0.01
  let vo = v(out_p) - v(out_n)
  let vo = vo - vo[30]
  let g0 = (vo[31] - vo[29]) / 0.02
  let g300 = (vo[60] - vo[0]) / 0.6
  let lin = vecmax(abs(vo - g0 * v(d_$tap))) / abs(g0 * 0.3) * 100
  let lin150 = vecmax(abs(vo[15,45] - g0 * v(d_$tap)[15,45])) / abs(g0 * 0.15) * 100
  echo "gain_$tap = $&g0"
  echo "gain_{$tap}_300mv = $&g300"
  echo "lin_err_{$tap}_pct = $&lin"
  echo "lin_err_{$tap}_150mv_pct = $&lin150"
  let worst = max(lin, $lin_worst)
  set lin_worst = "$&worst"
  let dev = (abs(vo - g0 * v(d_$tap)) - 0.05 * abs(g0 * v(d_$tap))) * (abs(v(d_$tap)) gt 0.015)
  let reach = vecmin((dev gt 0) * abs(v(d_$tap)) + (dev le 0) * 1) * 1000
  echo "linear_range_{$tap}_mv = $&reach"
end

echo "lin_err_worst_pct = $lin_worst"

* GAIN AGAINST CODE
foreach tap pre main post
  alter vcode_pre dc = 0
  alter vcode_main dc = 0
  alter vcode_post dc = 0
  foreach code 16 32 64
    let level = $code / 100
    alter vcode_$tap dc = $&level
    dc vd_$tap -0.02 0.02 0.01
    let vo = v(out_p) - v(out_n)
    let g = (vo[3] - vo[1]) / 0.02
    echo "gain_{$tap}_c$code = $&g"
  end
end

* NEGATIVE SIGN
alter vcode_pre dc = 0
alter vcode_post dc = 0
alter vcode_main dc = 1.27
alter vsm dc = $vhigh
dc vd_main -0.02 0.02 0.01
let vo = v(out_p) - v(out_n)
let g = (vo[3] - vo[1]) / 0.02
echo "gain_main_negative = $&g"
alter vsm dc = 0

* SETTLING
tran 1p 3n
let vo = v(out_p) - v(out_n)
let vinit_p = -1e3
let vinit_n = -1e3
meas tran vinit_p find v(out_p) at=0.95n
meas tran vinit_n find v(out_n) at=0.95n
let vinit = vinit_p - vinit_n
let vfin = vo[length(vo) - 1]
let band = 0.01 * abs(vfin - vinit)
let late = (abs(vo - vfin) gt band) * time
let vin = v(main_p) - v(main_n)
let tin = -1
meas tran tin when vin = 0 cross=1
let settle = (vecmax(late) - tin) * 1e12
let settle_source = (vecmax(late) - 1.0335e-9) * 1e12
if vinit_p < -100 | vinit_n < -100 | tin < 0
  echo "summer: a settling measure failed"
  let settle = 1e6
  let settle_source = 1e6
end
echo "settle_ps = $&settle"
echo "settle_from_source_ps = $&settle_source"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
