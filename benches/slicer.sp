slicer: offset after trim of a data slicer and the error slicer, at 27 C and across the temperature range

.include $ROOT/benches/slicer_fixture.sp

.param vcm=1.25

Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK
* One edge from the precharged operating point per decision. At tt a previous
* decision at -50 mV lowers the error slicer's threshold by 0.16 mV and leaves the
* data slicer's within 1 uV, which the residuals here do not include.
Vck ck_src vss pulse(0 {vdd} 0 50p 50p 1.55n 3.2n)
Rck ck_src ck 100
Xck ck clk vdd vss slicer_clock_driver

* SUMMER STAND-INS
Vd_p srcd_p vss {vcm}
Vd_n srcd_n vss {vcm}
Rd_p srcd_p ind_p 700
Rd_n srcd_n ind_n 700
Cw_ind_p ind_p vss 7.5f $ 50 um
Cw_ind_n ind_n vss 7.5f $ 50 um
Ve_p srce_p vss {vcm}
Ve_n srce_n vss {vcm}
Re_p srce_p ine_p 700
Re_n srce_n ine_n 700
Cw_ine_p ine_p vss 7.5f $ 50 um
Cw_ine_n ine_n vss 7.5f $ 50 um

* TRIM CODES
Vta0 ta0_src vss 0
Vta1 ta1_src vss 0
Vta2 ta2_src vss 0
Vta3 ta3_src vss 0
Vta4 ta4_src vss 0
Vta5 ta5_src vss {vdd}
Rta0 ta0_src ta0 1k
Rta1 ta1_src ta1 1k
Rta2 ta2_src ta2 1k
Rta3 ta3_src ta3 1k
Rta4 ta4_src ta4 1k
Rta5 ta5_src ta5 1k
Vte0 te0_src vss 0
Vte1 te1_src vss 0
Vte2 te2_src vss 0
Vte3 te3_src vss 0
Vte4 te4_src vss 0
Vte5 te5_src vss {vdd}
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

* DECISION TAKEN
* Above 1.2 V once both latches have split by more than 1.2 V and each SR latch
* output agrees with its latch by more than 1.2 V.
Bdone done vss v = min(min((v(outd_p)-v(outd_n))*sgn(v(xdata.xn)-v(xdata.xp)), abs(v(xdata.xn)-v(xdata.xp))),
+ min((v(oute_p)-v(oute_n))*sgn(v(xerror.xn)-v(xerror.xp)), abs(v(xerror.xn)-v(xerror.xp))))

.control
* The pairs that cross the temperature range come first, because their residuals are
* usually the largest and a known worst residual lets the later pairs stop early.
set trim_temps = ( -20 95 27 )

* Every vector is made before the first analysis. One made later belongs to that
* analysis's plot and is lost with destroy all.
let worst = 0
let pruned = 0
let boundd = 0
let bounde = 0
let undecided = 0
let vcm = 0
let rail = 0
let full = 0
let again = 0
let steps = 0
let window_lo = 0
let window_hi = 0
let lod = 0
let hid = 0
let loe = 0
let hie = 0
let midd = 0
let mide = 0
let k = 0
let n = 0
let level = 0
let last = 0
let swingd = 0
let swinge = 0
let outside = 0
let vcm_error = 0
let resd = 0
let rese = 0
let cd = 0
let ce = 0
let td = 0
let te = 0
let tmeas = 27
let decisions = 0
let bound = 0
let inside = 0
let search = 0

op
let rail = v(vdd)
let vcm = v(srcd_p)
destroy all

* The transient stops once both decisions are taken, and runs on to 1.2 ns after
* the clock edge only when one is still open, which fails the run.
* ngspice logs 'tran simulation interrupted' at each stop. The 10 ps step moved a
* threshold by at most 40 uV against 5 ps, where 2.5 ps already moves one by 20 uV.
stop when v(done) > 1.2

foreach ttrim $trim_temps
  option temp=$ttrim

* TRIM SEARCH
* As the sequencer does it: keep a bit when the output stays low at zero input,
* because a higher code moves the threshold negative.
  alter vd_p dc = $&vcm
  alter vd_n dc = $&vcm
  alter ve_p dc = $&vcm
  alter ve_n dc = $&vcm
  let cd = 0
  let ce = 0
  foreach bit 32 16 8 4 2 1
    let td = cd + $bit
    let te = ce + $bit
    let n = 0
    foreach source vta0 vta1 vta2 vta3 vta4 vta5
      let level = rail * (floor(td / 2^n) - 2 * floor(td / 2^(n + 1)))
      alter $source dc = $&level
      let n = n + 1
    end
    let n = 0
    foreach source vte0 vte1 vte2 vte3 vte4 vte5
      let level = rail * (floor(te / 2^n) - 2 * floor(te / 2^(n + 1)))
      alter $source dc = $&level
      let n = n + 1
    end
    tran 10p 1.3n
    let decisions = decisions + 1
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
* Bisection on a 0.1 mV grid over +-12.8 mV. A residual beyond that reads 12.75 mV,
* which already fails the 12 mV limit. The search starts in a window of -1.6 to
* +4.8 mV at the trim temperature, where the trim leaves a residual between zero and
* one step, and of +-6.4 mV at the other end of the range. A result in an end step of
* its window repeats the search over the whole +-12.8 mV.
  let tmeas = $ttrim
  if $ttrim = -20
    let tmeas = 95
  end
  if $ttrim = 95
    let tmeas = -20
  end
  option temp=$&tmeas
  let n = 0
  foreach source vta0 vta1 vta2 vta3 vta4 vta5
    let level = rail * (floor(cd / 2^n) - 2 * floor(cd / 2^(n + 1)))
    alter $source dc = $&level
    let n = n + 1
  end
  let n = 0
  foreach source vte0 vte1 vte2 vte3 vte4 vte5
    let level = rail * (floor(ce / 2^n) - 2 * floor(ce / 2^(n + 1)))
    alter $source dc = $&level
    let n = n + 1
  end

* BOUND
* Once a worst residual is known, a pair whose residuals both lie inside it cannot
* change the figure. Both slicers decide just inside +worst and just inside -worst on
* the 0.1 mV grid, and the bisection runs only when one of them lies outside.
  let search = 1
  let inside = 0
  if worst > 0.05
    let bound = (worst - 0.05) / 1000
    foreach side 1 -1
      let level = vcm + $side * bound / 2
      alter vd_p dc = $&level
      alter ve_p dc = $&level
      let level = vcm - $side * bound / 2
      alter vd_n dc = $&level
      alter ve_n dc = $&level
      tran 10p 1.3n
      let decisions = decisions + 1
      let last = length(v(outd_p)) - 1
      let swingd = v(outd_p)[last] - v(outd_n)[last]
      let swinge = v(oute_p)[last] - v(oute_n)[last]
      if abs(swingd) < 1 or abs(swinge) < 1
        let undecided = undecided + 1
      end
      let inside = inside + (swingd * $side gt 0) + (swinge * $side gt 0)
      destroy all
    end
    if inside = 4
      let search = 0
    end
  end

  let full = 0
  let again = search
  let pruned = 0
  while again > 0
    if full > 0
      let lod = -0.0128
      let hid = 0.0128
      let steps = 8
    else
      if tmeas = $ttrim
        let lod = -0.0016
        let hid = 0.0048
        let steps = 6
      else
        let lod = -0.0064
        let hid = 0.0064
        let steps = 7
      end
    end
    let loe = lod
    let hie = hid
    let window_lo = lod
    let window_hi = hid
    let k = 0
    while k < steps
      let midd = (lod + hid) / 2
      let mide = (loe + hie) / 2
      let level = vcm + midd / 2
      alter vd_p dc = $&level
      let level = vcm - midd / 2
      alter vd_n dc = $&level
      let level = vcm + mide / 2
      alter ve_p dc = $&level
      let level = vcm - mide / 2
      alter ve_n dc = $&level
      tran 10p 1.3n
      let decisions = decisions + 1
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
* A search stops once both brackets have a tested decision at each end and lie closer
* to zero than the worst residual of the temperatures before, which the rest of the
* bisection could then no longer change.
      let boundd = (abs(lod) + abs(hid) + abs(abs(lod) - abs(hid))) / 2 * 1000
      let bounde = (abs(loe) + abs(hie) + abs(abs(loe) - abs(hie))) / 2 * 1000
      if lod - window_lo > 0.00005 and window_hi - hid > 0.00005 and loe - window_lo > 0.00005 and window_hi - hie > 0.00005 and boundd < worst and bounde < worst
        let pruned = 1
        let k = steps
      end
    end
    let again = 0
    if full = 0
      if lod - window_lo < 0.00005 or window_hi - hid < 0.00005 or loe - window_lo < 0.00005 or window_hi - hie < 0.00005
        echo "trim $ttrim C: residual at the edge of its window, searching +-12.8 mV"
        let full = 1
        let again = 1
      end
    end
  end
  let resd = (lod + hid) / 2 * 1000
  let rese = (loe + hie) / 2 * 1000
  if search = 0
    let resd = 0
    let rese = 0
    let bound = bound * 1000
    echo "trim $ttrim C, measure $&tmeas C: data code $&cd, error code $&ce, both within +-$&bound mV, below the worst residual $&worst mV"
  end
  if pruned > 0
    echo "trim $ttrim C, measure $&tmeas C: data code $&cd, within $&boundd mV, error code $&ce, within $&bounde mV, below the worst residual $&worst mV"
  end
  if search > 0 and pruned = 0
    echo "trim $ttrim C, measure $&tmeas C: data code $&cd, $&resd mV, error code $&ce, $&rese mV"
  end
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
echo "$&decisions decisions"
echo "offset_trimmed_mv = $&worst"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
