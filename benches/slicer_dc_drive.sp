* TRIM CODE
let n = 0
foreach source vt0 vt1 vt2 vt3 vt4 vt5
  let level = rail * (floor(code / 2^n) - 2 * floor(code / 2^(n + 1)))
  alter $source dc = $&level
  let n = n + 1
end

* INPUTS AT VID_D AND VID_E AFTER VPREV
let a = vcm + vprev / 2
let b = vcm + vid_d / 2
compose wave values 0 $&a 1.6e-9 $&a 1.7e-9 $&b
alter @vd_p[pwl] = wave
let a = 2 * vcm - a
let b = 2 * vcm - b
compose wave values 0 $&a 1.6e-9 $&a 1.7e-9 $&b
alter @vd_n[pwl] = wave
let a = vcm + vprev / 2
let b = vcm + vid_e / 2
compose wave values 0 $&a 1.6e-9 $&a 1.7e-9 $&b
alter @ve_p[pwl] = wave
let a = 2 * vcm - a
let b = 2 * vcm - b
compose wave values 0 $&a 1.6e-9 $&a 1.7e-9 $&b
alter @ve_n[pwl] = wave
