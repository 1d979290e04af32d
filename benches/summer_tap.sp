summer tap gain, linearity, common mode, settling, noise and supply current
.include $ROOT/benches/th_quad_parts.sp

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsum vdd vdd_sum 0
Vpark park 0 0.8

* FRONT END, BIAS AND TRACK-AND-HOLD AT REST
* The tap DAC references come from the bias block. The held common mode is read from a real
* th_quad with slice 0 tracking the ctle at rest, and hcm is set to it before the tests.
.param hcm=1.1
Xfront vcm ctle_p ctle_n ib_th ib_pre ib_main ib_post vdd vss frontend_rest
Rp0 vdd p0 1k
Rp1 p1 vss 1k
Rp2 p2 vss 1k
Rp3 p3 vss 1k
Xth ctle_p ctle_n p0 p1 p2 p3 r0_p r0_n r1_p r1_n r2_p r2_n r3_p r3_n ib_th vdd vss th_quad
Cw_r0_p r0_p vss 30f $ 200 um
Cw_r0_n r0_n vss 30f $ 200 um

* CODES AND SIGNS
* Each tap code is a DC voltage of 10 mV per step, decoded to bits that are driven through 1 kohm.
Vcode_pre code_pre 0 0
Bpre_b0 pre_b0s 0 V = {vdd} * (floor((100 * v(code_pre) + 0.5) / 1) - 2 * floor((100 * v(code_pre) + 0.5) / 2))
Rpre_b0 pre_b0s pre_b0 1k
Bpre_b1 pre_b1s 0 V = {vdd} * (floor((100 * v(code_pre) + 0.5) / 2) - 2 * floor((100 * v(code_pre) + 0.5) / 4))
Rpre_b1 pre_b1s pre_b1 1k
Bpre_b2 pre_b2s 0 V = {vdd} * (floor((100 * v(code_pre) + 0.5) / 4) - 2 * floor((100 * v(code_pre) + 0.5) / 8))
Rpre_b2 pre_b2s pre_b2 1k
Bpre_b3 pre_b3s 0 V = {vdd} * (floor((100 * v(code_pre) + 0.5) / 8) - 2 * floor((100 * v(code_pre) + 0.5) / 16))
Rpre_b3 pre_b3s pre_b3 1k
Bpre_b4 pre_b4s 0 V = {vdd} * (floor((100 * v(code_pre) + 0.5) / 16) - 2 * floor((100 * v(code_pre) + 0.5) / 32))
Rpre_b4 pre_b4s pre_b4 1k
Bpre_b5 pre_b5s 0 V = {vdd} * (floor((100 * v(code_pre) + 0.5) / 32) - 2 * floor((100 * v(code_pre) + 0.5) / 64))
Rpre_b5 pre_b5s pre_b5 1k
Bpre_b6 pre_b6s 0 V = {vdd} * (floor((100 * v(code_pre) + 0.5) / 64) - 2 * floor((100 * v(code_pre) + 0.5) / 128))
Rpre_b6 pre_b6s pre_b6 1k
Vcode_main code_main 0 0
Bmain_b0 main_b0s 0 V = {vdd} * (floor((100 * v(code_main) + 0.5) / 1) - 2 * floor((100 * v(code_main) + 0.5) / 2))
Rmain_b0 main_b0s main_b0 1k
Bmain_b1 main_b1s 0 V = {vdd} * (floor((100 * v(code_main) + 0.5) / 2) - 2 * floor((100 * v(code_main) + 0.5) / 4))
Rmain_b1 main_b1s main_b1 1k
Bmain_b2 main_b2s 0 V = {vdd} * (floor((100 * v(code_main) + 0.5) / 4) - 2 * floor((100 * v(code_main) + 0.5) / 8))
Rmain_b2 main_b2s main_b2 1k
Bmain_b3 main_b3s 0 V = {vdd} * (floor((100 * v(code_main) + 0.5) / 8) - 2 * floor((100 * v(code_main) + 0.5) / 16))
Rmain_b3 main_b3s main_b3 1k
Bmain_b4 main_b4s 0 V = {vdd} * (floor((100 * v(code_main) + 0.5) / 16) - 2 * floor((100 * v(code_main) + 0.5) / 32))
Rmain_b4 main_b4s main_b4 1k
Bmain_b5 main_b5s 0 V = {vdd} * (floor((100 * v(code_main) + 0.5) / 32) - 2 * floor((100 * v(code_main) + 0.5) / 64))
Rmain_b5 main_b5s main_b5 1k
Bmain_b6 main_b6s 0 V = {vdd} * (floor((100 * v(code_main) + 0.5) / 64) - 2 * floor((100 * v(code_main) + 0.5) / 128))
Rmain_b6 main_b6s main_b6 1k
Vcode_post code_post 0 0
Bpost_b0 post_b0s 0 V = {vdd} * (floor((100 * v(code_post) + 0.5) / 1) - 2 * floor((100 * v(code_post) + 0.5) / 2))
Rpost_b0 post_b0s post_b0 1k
Bpost_b1 post_b1s 0 V = {vdd} * (floor((100 * v(code_post) + 0.5) / 2) - 2 * floor((100 * v(code_post) + 0.5) / 4))
Rpost_b1 post_b1s post_b1 1k
Bpost_b2 post_b2s 0 V = {vdd} * (floor((100 * v(code_post) + 0.5) / 4) - 2 * floor((100 * v(code_post) + 0.5) / 8))
Rpost_b2 post_b2s post_b2 1k
Bpost_b3 post_b3s 0 V = {vdd} * (floor((100 * v(code_post) + 0.5) / 8) - 2 * floor((100 * v(code_post) + 0.5) / 16))
Rpost_b3 post_b3s post_b3 1k
Bpost_b4 post_b4s 0 V = {vdd} * (floor((100 * v(code_post) + 0.5) / 16) - 2 * floor((100 * v(code_post) + 0.5) / 32))
Rpost_b4 post_b4s post_b4 1k
Bpost_b5 post_b5s 0 V = {vdd} * (floor((100 * v(code_post) + 0.5) / 32) - 2 * floor((100 * v(code_post) + 0.5) / 64))
Rpost_b5 post_b5s post_b5 1k
Bpost_b6 post_b6s 0 V = {vdd} * (floor((100 * v(code_post) + 0.5) / 64) - 2 * floor((100 * v(code_post) + 0.5) / 128))
Rpost_b6 post_b6s post_b6 1k
Vsp sp_s 0 0
Rsp sp_s sp 1k
Vsm sm_s 0 0
Rsm sm_s sm 1k
Vso so_s 0 0
Rso so_s so 1k

* TAP DACS
Xdac_pre pre_b0 pre_b1 pre_b2 pre_b3 pre_b4 pre_b5 pre_b6 ib_pre it_pre park park park ic_pre park park park vdd vss tapdac
Xdac_main main_b0 main_b1 main_b2 main_b3 main_b4 main_b5 main_b6 ib_main it_main park park park ic_main park park park vdd vss tapdac
Xdac_post post_b0 post_b1 post_b2 post_b3 post_b4 post_b5 post_b6 ib_post it_post park park park ic_post park park park vdd vss tapdac

Cw_it_pre it_pre vss 15f $ 100 um
Cw_it_main it_main vss 15f $ 100 um
Cw_it_post it_post vss 15f $ 100 um
Cw_ic_pre ic_pre vss 15f $ 100 um
Cw_ic_main ic_main vss 15f $ 100 um
Cw_ic_post ic_post vss 15f $ 100 um

* HELD SAMPLES
* Held outputs sit at the th_quad output common mode, and 1 kohm stands in for the follower
* output resistance. The 1 kohm resistors are noiseless so that the noise figures count the
* summer alone.
Vcm cm 0 {hcm}
Vd_pre d_pre 0 0
Bpre_p pre_ps 0 V = v(cm) + v(d_pre) / 2
Bpre_n pre_ns 0 V = v(cm) - v(d_pre) / 2
Rpre_p pre_ps pre_p 1k noisy=0
Rpre_n pre_ns pre_n 1k noisy=0
Cw_pre_p pre_p vss 30f $ 200 um
Cw_pre_n pre_n vss 30f $ 200 um
Vd_main d_main 0 dc 0 ac 1 pulse(-0.2 0.2 1n 67p 67p 10n 20n)
Bmain_p main_ps 0 V = v(cm) + v(d_main) / 2
Bmain_n main_ns 0 V = v(cm) - v(d_main) / 2
Rmain_p main_ps main_p 1k noisy=0
Rmain_n main_ns main_n 1k noisy=0
Cw_main_p main_p vss 30f $ 200 um
Cw_main_n main_n vss 30f $ 200 um
Vd_post d_post 0 0
Bpost_p post_ps 0 V = v(cm) + v(d_post) / 2
Bpost_n post_ns 0 V = v(cm) - v(d_post) / 2
Rpost_p post_ps post_p 1k noisy=0
Rpost_n post_ns post_n 1k noisy=0
Cw_post_p post_p vss 30f $ 200 um
Cw_post_n post_n vss 30f $ 200 um

* DEVICE UNDER TEST
Xsum pre_p pre_n main_p main_n post_p post_n it_pre it_main it_post ic_pre ic_main ic_post sp sm so out_p out_n vdd_sum vss summer

* SLICERS
* Summer 0 drives a data slicer and the error slicer, both in reset, with trims at mid-code.
Cw_out_p out_p vss 7.5f $ 50 um
Cw_out_n out_n vss 7.5f $ 50 um
Xsl out_p out_n vss dec_p dec_n vss vss vss vss vss vdd vdd vss slicer
Xesl out_p out_n vss edec_p edec_n vss vss vss vss vss vdd vss vss vss vss vss vss vss vdd vss eslicer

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
.endc
.end
