th_quad noise and bandwidth with slice 0 tracking
.include $ROOT/benches/th_quad_parts.sp

* KLU gives wrong .noise results, so the sparse solver is used here.
.options sparse

.param vcm=0.45

* SUPPLIES
vdd_dut vdd 0 {vdd}
vdd_bench vddb 0 {vdd}

* REFERENCE AND BIAS
iref vddb ref 20u
rref vddb ref 1meg
xbias ref ib vddb 0 th_quad_bias_source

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
vsig_p src_p 0 dc {vcm} ac 0.5
vsig_n src_n 0 dc {vcm} ac 0.5 180
xctle src_p src_n in_p in_n 0 th_quad_ctle_output

* DUT AND LOAD
xdut in_p in_n p0 p1 p2 p3 h0_p h0_n h1_p h1_n h2_p h2_n h3_p h3_n ib vdd 0 th_quad
xl0 h0_p h0_n vddb 0 th_quad_summer_inputs
xl1 h1_p h1_n vddb 0 th_quad_summer_inputs
xl2 h2_p h2_n vddb 0 th_quad_summer_inputs
xl3 h3_p h3_n vddb 0 th_quad_summer_inputs

.control
op
let trk_on = v(xdut.trk0)
let trk_off = v(xdut.trk1)
set trk_on_v = "$&trk_on"
set trk_off_v = "$&trk_off"

ac dec 20 1meg 20g
let gain_lf = -1
let bw = -1
let gd = mag(v(h0_p) - v(h0_n))
meas ac gain_lf find gd at=10meg
let g3db = gain_lf / sqrt(2)
meas ac bw when gd=$&g3db fall=1
set gain_v = "$&gain_lf"
set bw_v = "$&bw"

* The hold-node noise in track is what a sample keeps. The follower adds its own noise at the
* output, integrated here up to 20 GHz with no summer bandwidth to limit it.
noise v(xdut.xs0.hold_p,xdut.xs0.hold_n) vsig_p dec 20 1meg 20g
setplot noise2
set sampled_v = "$&onoise_total"
noise v(h0_p,h0_n) vsig_p dec 20 1meg 20g
setplot noise4
set output_v = "$&onoise_total"

let bad = ($gain_v lt 0) + ($bw_v lt 0) + ($trk_on_v lt 1.5) + ($trk_off_v gt 0.1)
if bad gt 0
  echo "error: track states or ac measures failed"
else
  let track_bw_ghz = $bw_v / 1e9
  let sampled_noise_mv = 1000 * $sampled_v
  let output_noise_mv = 1000 * $output_v
  echo "track_bw_ghz = $&track_bw_ghz"
  echo "sampled_noise_mv = $&sampled_noise_mv"
  echo "output_noise_mv = $&output_noise_mv"
end
.endc
.end
