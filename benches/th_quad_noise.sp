th_quad noise and bandwidth with slice 0 tracking
.include $ROOT/benches/th_quad_parts.sp

* KLU gives wrong .noise results, so the sparse solver is used here.
.options sparse

.param in_cm=0.45

* SUPPLIES
vdd_dut vdd 0 {vdd}
vdd_bench vddb 0 {vdd}

* FRONT END AND BIAS
* in_cm is replaced by the ctle output common mode of the corner before the noise runs.
xfront vcm ctle_p ctle_n ib ib_pre ib_main ib_post vddb 0 frontend_rest

* CLOCKS
* p0 high and p1 low hold slice 0 in track, the other three in hold.
vc0 c0 0 0
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
xd0 c0 p0 vddb 0 th_quad_clock_driver
xd1 c1 p1 vddb 0 th_quad_clock_driver
xd2 c2 p2 vddb 0 th_quad_clock_driver
xd3 c3 p3 vddb 0 th_quad_clock_driver

* INPUT
vsig_p src_p 0 dc {in_cm} ac 0.5
vsig_n src_n 0 dc {in_cm} ac 0.5 180
xctle src_p src_n in_p in_n 0 th_quad_ctle_output

* DUT AND LOAD
xdut in_p in_n p0 p1 p2 p3 h0_p h0_n h1_p h1_n h2_p h2_n h3_p h3_n ib vdd 0 th_quad
xload h0_p h0_n h1_p h1_n h2_p h2_n h3_p h3_n ib_main ib_pre sum0_p sum0_n vddb 0 th_quad_summers
xsl sum0_p sum0_n 0 dec_p dec_n 0 0 0 0 0 vddb vddb 0 slicer
xesl sum0_p sum0_n 0 edec_p edec_n 0 0 0 0 0 vddb 0 0 0 0 0 0 0 vddb 0 eslicer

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
let trk_on = v(xdut.trk0)
let trk_off = v(xdut.trk1)
set trk_on_v = "$&trk_on"
set trk_off_v = "$&trk_off"

ac dec 20 1meg 20g
let gain_lf = -1
let bw = -1
let gd = mag(v(h0_p) - v(h0_n))
let summer_gain = mag(v(sum0_p) - v(sum0_n)) / gd
meas ac gain_lf find gd at=10meg
let summer_lf = -1
meas ac summer_lf find summer_gain at=10meg
let weight = (summer_gain / summer_lf)^2
set acplot = $curplot
set summer_lf_v = "$&summer_lf"
let g3db = gain_lf / sqrt(2)
meas ac bw when gd=$&g3db fall=1
set gain_v = "$&gain_lf"
set bw_v = "$&bw"

* The hold-node noise in track is what a sample keeps. The follower adds its own noise at the
* output, which the summer filters before the slicer, so the output figure weighs the output
* density by the summer's response normalised to its gain at 10 MHz.
noise v(xdut.xs0.hold_p,xdut.xs0.hold_n) vsig_p dec 20 1meg 20g
set sampled_v = "$&onoise_total"
noise v(h0_p,h0_n) vsig_p dec 20 1meg 20g
set output_20g_v = "$&onoise_total"
setplot previous
let density = onoise_spectrum^2 * {$acplot}.weight
let f = real(frequency)
let power = 0
let k = 0
while k < length(f) - 1
  let power = power + 0.5 * (density[k] + density[k + 1]) * (f[k + 1] - f[k])
  let k = k + 1
end
let weighted = sqrt(power)
set output_v = "$&weighted"

let bad = ($gain_v lt 0) + ($bw_v lt 0) + ($summer_lf_v lt 0) + ($trk_on_v lt 1.5) + ($trk_off_v gt 0.1)
if bad gt 0
  echo "error: track states or ac measures failed"
else
  let track_bw_ghz = $bw_v / 1e9
  let sampled_noise_mv = 1000 * $sampled_v
  let output_noise_mv = 1000 * $output_v
  let output_noise_20g_mv = 1000 * $output_20g_v
  echo "track_bw_ghz = $&track_bw_ghz"
  echo "sampled_noise_mv = $&sampled_noise_mv"
  echo "output_noise_mv = $&output_noise_mv"
  echo "output_noise_20g_mv = $&output_noise_20g_mv"
  echo "summer_gain_lf = $summer_lf_v"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
