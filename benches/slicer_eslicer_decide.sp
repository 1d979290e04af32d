* THRESHOLD CODE
let n = 0
foreach source vd0 vd1 vd2 vd3 vd4 vd5
  let level = rail * (floor(code / 2^n) - 2 * floor(code / 2^(n + 1)))
  alter $source dc = $&level
  let n = n + 1
end

* DECISION AT VID AFTER VPREV
* Pre and main carry the same held level, because main alone reaches only about 266 mV
* at fast, below the threshold at code 63.
* Elements are set one by one, since compose reads "a -b" as a difference.
let wave[0] = vprev
let wave[1] = vid
let wave[2] = 1.6e-9
let wave[3] = 1e-10
let wave[4] = 1e-10
let wave[5] = 1e-8
let wave[6] = 2e-8
alter @vd_pre[pulse] = wave
alter @vd_main[pulse] = wave
alter vd_pre dc = $&vprev
alter vd_main dc = $&vprev
let edge_diff = 1000
tran 5p 4.8n
let last = length(v(err_p)) - 1
let swing = v(err_p)[last] - v(err_n)[last]
if abs(swing) < 1
  let undecided = undecided + 1
end

* SUMMER OUTPUT AT THE EDGE
* Read before the clock driver moves, 1.55 ns after the held level settled.
let summer_diff = v(out_p) - v(out_n)
meas tran edge_diff find summer_diff at=3.25n
let summed = edge_diff
if abs(summed) > 1
  echo "error: the summer output at the edge was not measured"
  quit 1
end

* OPERATING POINT
let outside = 0
foreach net out_p out_n pre_p pre_n main_p main_n it_pre it_main sck esck err_p err_n data_p data_n xdut.dp xdut.dn xdut.cs xdut.xp xdut.xn xdut.vcm_in xdata.dp xdata.dn xdata.cs
  if v($net)[0] > rail + 0.3 or v($net)[0] < -0.3
    let outside = outside + 1
  end
end
let vcm_error = v(xdut.vcm_in)[0] - (v(out_p)[0] + v(out_n)[0]) / 2
if outside > 0
  echo "error: a node of the operating point lies outside the rails by more than 0.3 V"
  quit 1
end
if abs(vcm_error) > 0.01
  echo "error: vcm_in is $&vcm_error V from its divider value"
  quit 1
end
if v(it_main)[0] < 0.1 or v(it_pre)[0] < 0.1
  echo "error: a tap DAC output is out of compliance"
  quit 1
end
