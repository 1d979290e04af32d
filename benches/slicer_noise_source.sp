* NOISE OF THE INPUT STAGE
op
let rail = v(vdd)
let outside = 0
foreach net rcs rdp rdn in_p in_n clk out_p out_n xdut.dp xdut.dn xdut.cs xdut.xp xdut.xn
  if v($net) > rail + 0.3 or v($net) < -0.3
    let outside = outside + 1
    echo "operating point: $net outside the rails"
  end
end
if v(rdp) < 0.9 or v(rdp) > rail - 0.2
  echo "error: the replica's integration nodes are not near 1.2 V"
  quit 1
end
if outside > 0
  echo "error: a node of the operating point lies outside the rails by more than 0.3 V"
  quit 1
end
noise v(rdp,rdn) vrin dec 20 1e9 2e10
setplot noise1
let density = mean(inoise_spectrum^2)
let density_nv = sqrt(density) * 1e9
echo "input_stage_density_nv = $&density_nv"
if density_nv < 0.5 or density_nv > 100
  echo "error: no plausible noise density from the input stage"
  quit 1
end

* Gaussian values T apart, joined by straight lines, have a one-sided density of
* 2 sigma^2 T at low frequency.
let step_sigma = sqrt(density / (2 * 10e-12))
let guess = sqrt(density / (2 * 200e-12))
set step_sigma = "$&step_sigma"
set guess = "$&guess"
alterparam cycles = $per_level
alterparam unit = $guess
reset

* NOISE WAVEFORM
* Only the decisions read the noise, so it runs from 96 ps before each clock edge to
* 904 ps after it and is zero elsewhere. Every latch must have split by the end of
* its window. The 4 ps offset keeps the noise points off the clock's breakpoints.
let index = vector(2 * 4 * $per_level * 101)
let point = floor(index / 2)
let odd = index - 2 * point
let cycle = floor(point / 101)
let position = point - 101 * cycle
let inside = (position gt 0) * (position lt 100)
let wave = (0.5n - 96p + cycle * 3.2n + position * 10p) * (1 - odd) + sgauss(index) * $step_sigma * inside * odd
alter @vnoise[pwl] = wave
