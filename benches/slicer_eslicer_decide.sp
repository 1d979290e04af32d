* THRESHOLD CODE
let n = 0
foreach source vd0 vd1 vd2 vd3 vd4 vd5
  let level = rail * (floor(code / 2^n) - 2 * floor(code / 2^(n + 1)))
  alter $source dc = $&level
  let n = n + 1
end

* DECISION AT VID AFTER VPREV
let a = vcm + vprev / 2
let b = vcm + vid / 2
compose wave values 0 $&a 1.6e-9 $&a 1.7e-9 $&b
alter @vin_p[pwl] = wave
let a = 2 * vcm - a
let b = 2 * vcm - b
compose wave values 0 $&a 1.6e-9 $&a 1.7e-9 $&b
alter @vin_n[pwl] = wave
tran 5p 4.8n
let last = length(v(out_p)) - 1
let swing = v(out_p)[last] - v(out_n)[last]
if abs(swing) < 1
  let undecided = undecided + 1
end

* OPERATING POINT
let outside = 0
foreach net in_p in_n clk out_p out_n xdut.dp xdut.dn xdut.cs xdut.xp xdut.xn xdut.vcm_in
  if v($net)[0] > rail + 0.3 or v($net)[0] < -0.3
    let outside = outside + 1
  end
end
let vcm_error = v(xdut.vcm_in)[0] - (v(in_p)[0] + v(in_n)[0]) / 2
if outside > 0
  echo "error: a node of the operating point lies outside the rails by more than 0.3 V"
  quit 1
end
if abs(vcm_error) > 0.01
  echo "error: vcm_in is $&vcm_error V from its divider value"
  quit 1
end
