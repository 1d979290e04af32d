* HELD LEVEL FOR A SUMMER OUTPUT
* Secant steps on the operating point, from the small-signal gain of pre and main together,
* until the summer output is within 10 uV of target. Both slicers are in reset there, as
* before an edge, so a search that starts from this level needs two decisions when the
* expected threshold is right.
let level_a = target / 3.2
alter vd_pre dc = $&level_a
alter vd_main dc = $&level_a
op
let output_a = v(out_p) - v(out_n)
destroy all
let level_b = level_a * target / output_a
let output_b = output_a
let secant_steps = 0
while abs(output_b - target) > 1e-5 and secant_steps < 8
  alter vd_pre dc = $&level_b
  alter vd_main dc = $&level_b
  op
  let output_b = v(out_p) - v(out_n)
  destroy all
  let secant_steps = secant_steps + 1
  if abs(output_b - target) > 1e-5 and abs(output_b - output_a) > 1e-7
    let level_c = level_b + (target - output_b) * (level_b - level_a) / (output_b - output_a)
    let level_a = level_b
    let output_a = output_b
    let level_b = level_c
  else
    let secant_steps = 8
  end
end
if abs(output_b - target) > 1e-4
  echo "error: no held level gives a summer output of $&target V"
  quit 1
end
