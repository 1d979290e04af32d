* NOISE OF THE INPUT STAGE
* Every vector is made before the first analysis. One made later belongs to that
* analysis's plot and is lost with destroy all.
let rail = 0
let vcm = 0
let corner = 0
let unit = 0
let level = 0
let levels = vector(16)
let wave = vector(14)
let k = 0
let window_end = 0
let first = 0
let span = 0

* NOISE WINDOW ENDS
* At slow, tt and fast, in ps after the clock edge. The latest latch split by 1.2 V
* came 786, 544 and 407 ps after the edge there (slicer_noise, schematic).
compose window_ends values 904 704 604

* THRESHOLD AT THE DUT'S TRIM CODE
* At slow, tt and fast, in V differential (slicer_dc, schematic: the threshold at
* code 32 less twice trim_step_mid_mv). The levels sit about it, so the decisions
* spread over the fit. The fit takes the mean from the decisions, so a poor value
* costs precision, not a bias.
compose centres values 0.44e-3 0.44e-3 0.34e-3

op
let rail = v(vdd)
let vcm = v(rin_n)
let corner = (rail gt 1.75) + (rail gt 1.85)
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

* INPUT LEVELS
* Four levels of per_level decisions each, in units near the expected sigma about the
* expected threshold, changed mid-cycle
let unit = $guess
let k = 0
while k < 4
  let level = (k - 1.5) * unit / 2 + centres[corner] / 2
  let levels[4 * k] = 0.5n + (k * $per_level - 0.5) * 3.2n + 0.1n
  let levels[4 * k + 1] = vcm + level
  let levels[4 * k + 2] = 0.5n + ((k + 1) * $per_level - 0.5) * 3.2n
  let levels[4 * k + 3] = vcm + level
  let k = k + 1
end
let levels[0] = 0
let wave = levels[0, 13]
alter @vin_p[pwl] = wave
let k = 0
while k < 4
  let levels[4 * k + 1] = 2 * vcm - levels[4 * k + 1]
  let levels[4 * k + 3] = 2 * vcm - levels[4 * k + 3]
  let k = k + 1
end
let wave = levels[0, 13]
alter @vin_n[pwl] = wave

* NOISE WAVEFORM
* Only the decisions read the noise. It is drawn on points 10 ps apart from 96 ps
* before each clock edge to 904 ps after it, as the fit's levels assume, and applied
* from the edge until the window ends, zero elsewhere. Every latch must have split by
* the end of its window. The 4 ps offset keeps the noise points off the clock's
* breakpoints.
let window_end = window_ends[corner]
set window_end = "$&window_end"
let first = 10
let span = (window_end + 96) / 10 - first + 1
let index = vector(2 * 4 * $per_level * 101)
let point = floor(index / 2)
let odd = index - 2 * point
let cycle = floor(point / 101)
let position = point - 101 * cycle
let inside = (position gt first) * (position lt first + span - 1)
let full = (0.5n - 96p + cycle * 3.2n + position * 10p) * (1 - odd) + sgauss(index) * $step_sigma * inside * odd

* ngspice has no gather, so the points of the windows are picked out of the whole draw
* by interpolating it at their own indices, which returns each value unchanged.
set drawn = $curplot
setplot new
set indexed = $curplot
let place = vector(2 * 4 * $per_level * 101)
setscale place
let full = {$drawn}.full
setplot new
let kept = vector(2 * 4 * $per_level * span)
let wanted = kept + 2 * first + 2 * (101 - span) * floor(kept / (2 * span))
setscale wanted
let wave = interpolate({$indexed}.full)
if length(wave) < 2 * 4 * $per_level * span
  echo "error: the noise waveform was not built"
  quit 1
end
alter @vnoise[pwl] = wave
