summer output noise, main at full scale, pre and post at zero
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

* NOISE
noise v(out_p, out_n) vd_main dec 20 1e5 1e11
let nz = onoise_total * 1000
echo "out_noise_mv = $&nz"
.endc
.end
