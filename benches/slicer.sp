slicer: offset after trim of a data slicer and the error slicer, at 27 C and across the temperature range

.include $ROOT/benches/slicer_fixture.sp

.param vcm=1.25 vid_d=0 vid_e=0 code_d=32 code_e=32
.param a0={vdd*(floor(code_d/1)-2*floor(code_d/2))} a1={vdd*(floor(code_d/2)-2*floor(code_d/4))}
.param a2={vdd*(floor(code_d/4)-2*floor(code_d/8))} a3={vdd*(floor(code_d/8)-2*floor(code_d/16))}
.param a4={vdd*(floor(code_d/16)-2*floor(code_d/32))} a5={vdd*(floor(code_d/32)-2*floor(code_d/64))}
.param e0={vdd*(floor(code_e/1)-2*floor(code_e/2))} e1={vdd*(floor(code_e/2)-2*floor(code_e/4))}
.param e2={vdd*(floor(code_e/4)-2*floor(code_e/8))} e3={vdd*(floor(code_e/8)-2*floor(code_e/16))}
.param e4={vdd*(floor(code_e/16)-2*floor(code_e/32))} e5={vdd*(floor(code_e/32)-2*floor(code_e/64))}

Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK
* One edge from the precharged operating point per decision, read 1.2 ns after the edge,
* which keeps the 30-sample run short. The slicer_dc bench finds no hysteresis from the
* previous decision.
Vck ck_src vss pulse(0 {vdd} 0.1n 50p 50p 1.55n 3.2n)
Rck ck_src ck 100
Xck ck clk vdd vss slicer_clock_driver

* SUMMER STAND-INS
Vd_p srcd_p vss {vcm+vid_d/2}
Vd_n srcd_n vss {vcm-vid_d/2}
Rd_p srcd_p ind_p 700
Rd_n srcd_n ind_n 700
Cw_ind_p ind_p vss 7.5f $ 50 um
Cw_ind_n ind_n vss 7.5f $ 50 um
Ve_p srce_p vss {vcm+vid_e/2}
Ve_n srce_n vss {vcm-vid_e/2}
Re_p srce_p ine_p 700
Re_n srce_n ine_n 700
Cw_ine_p ine_p vss 7.5f $ 50 um
Cw_ine_n ine_n vss 7.5f $ 50 um

* TRIM CODES
Vta0 ta0_src vss {a0}
Vta1 ta1_src vss {a1}
Vta2 ta2_src vss {a2}
Vta3 ta3_src vss {a3}
Vta4 ta4_src vss {a4}
Vta5 ta5_src vss {a5}
Rta0 ta0_src ta0 1k
Rta1 ta1_src ta1 1k
Rta2 ta2_src ta2 1k
Rta3 ta3_src ta3 1k
Rta4 ta4_src ta4 1k
Rta5 ta5_src ta5 1k
Vte0 te0_src vss {e0}
Vte1 te1_src vss {e1}
Vte2 te2_src vss {e2}
Vte3 te3_src vss {e3}
Vte4 te4_src vss {e4}
Vte5 te5_src vss {e5}
Rte0 te0_src te0 1k
Rte1 te1_src te1 1k
Rte2 te2_src te2 1k
Rte3 te3_src te3 1k
Rte4 te4_src te4 1k
Rte5 te5_src te5 1k

* THRESHOLD AT ZERO
Vlow low_src vss 0
Rlow low_src low 1k

* DEVICES UNDER TEST
Xdata ind_p ind_n clk outd_p outd_n ta0 ta1 ta2 ta3 ta4 ta5 vdd vss slicer
Xerror ine_p ine_n clk oute_p oute_n te0 te1 te2 te3 te4 te5 low low low low low low low vdd vss eslicer
Xloadd outd_p vdd vss slicer_load
Xloade oute_p vdd vss slicer_load

.control
set trim_temps = ( 27 -20 95 )
let worst = 0
let undecided = 0
let cd = 0
let ce = 0
let td = 0
let te = 0
let tmeas = 27

foreach ttrim $trim_temps

* TRIM SEARCH
* As the sequencer does it: keep a bit when the output stays low at zero input,
* because a higher code moves the threshold negative.
  let cd = 0
  let ce = 0
  foreach bit 32 16 8 4 2 1
    let td = cd + $bit
    let te = ce + $bit
    alterparam code_d = $&td
    alterparam code_e = $&te
    alterparam vid_d = 0
    alterparam vid_e = 0
    reset
    option temp=$ttrim
    tran 5p 1.4n
    let last = length(v(outd_p)) - 1
    let swingd = v(outd_p)[last] - v(outd_n)[last]
    let swinge = v(oute_p)[last] - v(oute_n)[last]
    if abs(swingd) < 1 or abs(swinge) < 1
      let undecided = undecided + 1
    end
    if swingd < 0
      let cd = td
    end
    if swinge < 0
      let ce = te
    end

* OPERATING POINT
* Checked at the first time point of the first decision at each temperature.
    if $bit = 32
      let rail = v(vdd)[0]
      let outside = 0
      foreach net ind_p ind_n ine_p ine_n clk outd_p outd_n oute_p oute_n xdata.dp xdata.dn xdata.cs xdata.xp xdata.xn xerror.dp xerror.dn xerror.cs xerror.xp xerror.xn xerror.vcm_in
        if v($net)[0] > rail + 0.3 or v($net)[0] < -0.3
          let outside = outside + 1
        end
      end
      let vcm_error = v(xerror.vcm_in)[0] - (v(ine_p)[0] + v(ine_n)[0]) / 2
      if outside > 0
        echo "error: a node of the operating point lies outside the rails by more than 0.3 V at $ttrim C"
        quit 1
      end
      if abs(vcm_error) > 0.01
        echo "error: the error slicer's vcm_in is $&vcm_error V from its divider value at $ttrim C"
        quit 1
      end
    end
    destroy all
  end

* RESIDUAL OFFSET
* Bisection over +-12.8 mV to 0.1 mV. A residual beyond the window reads 12.75 mV,
* which already fails the 12 mV limit.
  let tmeas = $ttrim
  if $ttrim = -20
    let tmeas = 95
  end
  if $ttrim = 95
    let tmeas = -20
  end
  let lod = -0.0128
  let hid = 0.0128
  let loe = -0.0128
  let hie = 0.0128
  let k = 0
  while k < 8
    let midd = (lod + hid) / 2
    let mide = (loe + hie) / 2
    alterparam code_d = $&cd
    alterparam code_e = $&ce
    alterparam vid_d = $&midd
    alterparam vid_e = $&mide
    reset
    option temp=$&tmeas
    tran 5p 1.4n
    let last = length(v(outd_p)) - 1
    let swingd = v(outd_p)[last] - v(outd_n)[last]
    let swinge = v(oute_p)[last] - v(oute_n)[last]
    if abs(swingd) < 1 or abs(swinge) < 1
      let undecided = undecided + 1
    end
    if swingd > 0
      let hid = midd
    else
      let lod = midd
    end
    if swinge > 0
      let hie = mide
    else
      let loe = mide
    end
    let k = k + 1
    destroy all
  end
  let resd = (lod + hid) / 2 * 1000
  let rese = (loe + hie) / 2 * 1000
  echo "trim $ttrim C, measure $&tmeas C: data code $&cd, $&resd mV, error code $&ce, $&rese mV"
  if abs(resd) > worst
    let worst = abs(resd)
  end
  if abs(rese) > worst
    let worst = abs(rese)
  end
end

if undecided > 0
  echo "error: $&undecided decisions were not complete 1.2 ns after the clock edge"
  quit 1
end
echo "offset_trimmed_mv = $&worst"
.endc
.end
