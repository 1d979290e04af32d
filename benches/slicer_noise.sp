slicer_noise: input-referred noise of the data slicer from decision statistics

.include $ROOT/benches/slicer_fixture.sp

* Summer output common mode at each corner (summer_tap, schematic)
.param vcm={vdd < 1.75 ? 1.122 : (vdd < 1.85 ? 1.275 : 1.435)}
.param unit=0.5m
.param period=3.2n cycles=50

Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUT STAGE REPLICA
* The input pair and tail of the slicer with the tail switch on and the integration
* nodes held near 1.2 V by kit resistors, for the noise analysis only.
Vrcm rin_n vss {vcm}
Vrin rin_p rin_n dc 0 ac 1
XMrt rcs vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ as the slicer tail
XMrp rdp rin_p rcs vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as the slicer input pair
XMrn rdn rin_n rcs vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as XMrp
XRrp vdd rdp vss sky130_fd_pr__res_high_po_0p69 l=0.55 $ about 760 ohm
XRrn vdd rdn vss sky130_fd_pr__res_high_po_0p69 l=0.55 $ as XRrp

* CLOCK
Vck ck_src vss pulse(0 {vdd} 0.5n 50p 50p {period/2-50p} {period})
Rck ck_src ck 100
Xck ck clk vdd vss slicer_clock_driver

* INPUT LEVELS
* Four levels of 50 decisions each, in units near the expected sigma, changed mid-cycle.
.param t1={0.5n + period*cycles - period/2} t2={t1 + period*cycles} t3={t2 + period*cycles}
Vin_p src_p vss pwl(0 {vcm-0.75*unit} {t1} {vcm-0.75*unit} {t1+0.1n} {vcm-0.25*unit} {t2} {vcm-0.25*unit}
+ {t2+0.1n} {vcm+0.25*unit} {t3} {vcm+0.25*unit} {t3+0.1n} {vcm+0.75*unit})
Vin_n src_n vss pwl(0 {vcm+0.75*unit} {t1} {vcm+0.75*unit} {t1+0.1n} {vcm+0.25*unit} {t2} {vcm+0.25*unit}
+ {t2+0.1n} {vcm-0.25*unit} {t3} {vcm-0.25*unit} {t3+0.1n} {vcm-0.75*unit})
Rin_p src_p drv_p 50
Rin_n src_n in_n 50

* NOISE SOURCE
* Seeded Gaussian values 10 ps apart stand in for the input pair's noise, which ngspice
* does not simulate in transient. The waveform is written from the control section
* once the noise analysis below has given its sigma.
Vnoise in_p drv_p pwl(0 0 1n 0)

* DEVICE UNDER TEST
Vtrim_hi trim_hi_src vss {vdd}
Rtrim_hi trim_hi_src trim_hi 1k
Vtrim_lo trim_lo_src vss 0
Rtrim_lo trim_lo_src trim_lo 1k
Xdut in_p in_n clk out_p out_n trim_lo trim_lo trim_lo trim_lo trim_lo trim_hi vdd vss slicer
Xload out_p vdd vss slicer_load

* LATCH SPLIT
Bsplit split vss v = abs(v(xdut.xn)-v(xdut.xp))

.control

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
alterparam unit = $guess
reset

* NOISE WAVEFORM
* Only the decisions read the noise, so it runs from 96 ps before each clock edge to
* 904 ps after it and is zero elsewhere. Every latch must have split by the end of
* its window. The 4 ps offset keeps the noise points off the clock's breakpoints.
let index = vector(2 * 200 * 101)
let point = floor(index / 2)
let odd = index - 2 * point
let cycle = floor(point / 101)
let position = point - 101 * cycle
let inside = (position gt 0) * (position lt 100)
let wave = (0.5n - 96p + cycle * 3.2n + position * 10p) * (1 - odd) + sgauss(index) * $step_sigma * inside * odd
alter @vnoise[pwl] = wave

* DECISIONS
* The 10 ps step only coarsens the time between noise windows, where the noise
* points do not already set the step. At 5 ps the 200 decisions were the same.
save out_p out_n clk vdd split
tran 10p 0.6455u
let half = v(vdd)[0] / 2
let decision = v(out_p) - v(out_n)
let levels = vector(4)
let ones = vector(4)
let undecided = 0
let late = 0
let k = 0
while k < 4
  let ones[k] = 0
  let levels[k] = (k - 1.5) * $guess
  let n = 0
  while n < 50
    let tsample = 0.5n + (k * 50 + n) * 3.2n + 1.5n
    meas tran swing find decision at=$&tsample
    if abs(swing) < half
      let undecided = undecided + 1
    end
    let tend = tsample - 1.5n + 904p
    meas tran latch find v(split) at=$&tend
    if latch < 1.2
      let late = late + 1
    end
    if swing > 0
      let ones[k] = ones[k] + 1
    end
    let n = n + 1
  end
  let k = k + 1
end
if undecided > 0
  echo "error: $&undecided decisions were not complete"
  quit 1
end
if late > 0
  echo "error: $&late latches had not split by the end of their noise window"
  quit 1
end
echo "decisions of one at the four levels: $&ones"

* GAUSSIAN FIT
* Probit of each level by the rational approximation of Abramowitz and Stegun 26.2.23,
* then a straight line through the levels that are neither all zeros nor all ones.
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let used = 0
let k = 0
while k < 4
  let p = ones[k] / 50
  if p > 0 and p < 1
    let q = p
    if p > 0.5
      let q = 1 - p
    end
    let t = sqrt(-2 * ln(q))
    let z = t - (2.515517 + 0.802853 * t + 0.010328 * t^2) / (1 + 1.432788 * t + 0.189269 * t^2 + 0.001308 * t^3)
    if p < 0.5
      let z = -z
    end
    let sx = sx + levels[k]
    let sy = sy + z
    let sxx = sxx + levels[k]^2
    let sxy = sxy + levels[k] * z
    let used = used + 1
  end
  let k = k + 1
end
if used < 2
  echo "error: fewer than two levels between all zeros and all ones"
  quit 1
end
let slope = (used * sxy - sx * sy) / (used * sxx - sx^2)
if slope <= 0
  echo "error: the probability of a one does not rise with the input"
  quit 1
end
let noise_mv = 1000 / slope
let noise_offset_mv = -1000 * (sy - slope * sx) / used / slope
let step_sigma_mv = $step_sigma * 1000
echo "noise_levels_used = $&used"
echo "noise_source_step_mv = $&step_sigma_mv"
echo "noise_offset_mv = $&noise_offset_mv"
echo "noise_mv = $&noise_mv"
.endc
.end
