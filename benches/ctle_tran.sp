ctle_tran: large-signal gain and cal isolation from the pads through rx_term and ctle into the track-and-hold input

.include $ROOT/benches/ctle_load.sp

.param cal_level=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* DATA SOURCE AND CHANNEL END
Vsp src_p 0 dc 0 sin(0 0.25 20e6)
Vsn src_n 0 dc 0 sin(0 -0.25 20e6)
Rsp src_p cpl_p 50
Rsn src_n cpl_n 50
Ccp cpl_p pad_p 100n $ off-chip coupling
Ccn cpl_n pad_n 100n
Cpad_p pad_p vss 200f $ pad and ESD
Cpad_n pad_n vss 200f

* BIAS
Iref vdd iref dc 20u
Rref vdd iref 100meg
Vrest ib_rest vss 0.8
Xbias iref ib_ctle ib_th ib_rest ib_rest ib_rest ib_rest vdd vss bias

* CAL
Vcal cal_src vss {cal_level * vdd}
Rcal cal_src cal 1k

* DEVICE UNDER TEST
Xterm pad_p pad_n vcm vdd vss rx_term
Xctle pad_p pad_n cal out_p out_n ib_ctle vdd vss ctle
Xload out_p out_n ib_th vdd vss ctle_load

.control
* Results are kept in shell variables, because every tran opens a new plot.

* OUTPUT OFFSET, CAL LOW
op
write op_check.raw
let offset = (v(out_p) - v(out_n)) * 1e3
set normal_offset = $&offset

* SMALL AND LARGE TONES, CAL LOW
* A 20 MHz pass reads one period (50 ns) from the start, and its output must peak at least
* 5 ns inside that period. A 625 MHz pass reads four periods (6.4 ns), from 10 ns on for the
* small tone, whose swing must then repeat within 1e-5 from the first two periods to the
* last two, and from 40 ns on for the large tone, whose gain still fell by 6e-5 from 10 to
* 60 ns and by less than 1e-5 after 30 ns (tt, schematic). The large tone is scaled from the
* small one, so that the pads see +-250 mV at every corner.
set unsettled = 0
foreach tone 20e6 625e6
  set amplitude = 0.01
  if $tone < 100e6
    set small_to = 50n
    set small_from = 0
    set run_to = 50n
    set read_from = 0
  else
    set small_to = 16.4n
    set small_from = 10n
    set run_to = 46.4n
    set read_from = 40n
  end
  alter @Vsp[sin] = [ 0 $amplitude $tone ]
  alter @Vsn[sin] = [ 0 -$amplitude $tone ]
  tran 10p $small_to $small_from
  let pad_pp = vecmax(v(pad_p) - v(pad_n)) - vecmin(v(pad_p) - v(pad_n))
  let gain = (vecmax(v(out_p) - v(out_n)) - vecmin(v(out_p) - v(out_n))) / pad_pp
  let large = 0.25 * 0.02 / pad_pp
  set gain_small = $&gain
  set amplitude = $&large
  let out_diff = v(out_p) - v(out_n)
  if $tone < 100e6
    let t_peak = -1
    let t_trough = -1
    meas tran t_peak max_at out_diff from=0 to=50n
    meas tran t_trough min_at out_diff from=0 to=50n
    let early = min(t_peak, t_trough) lt 5n
    let late = max(t_peak, t_trough) gt 45n
    if early | late
      set unsettled = 1
      echo "error: 20 MHz small tone peaks at $&t_peak s and $&t_trough s"
    end
  else
    let first_pp = -1
    let last_pp = 1
    let split = $small_from + 3.2n
    meas tran first_pp pp out_diff from=$small_from to=$&split
    meas tran last_pp pp out_diff from=$&split to=$small_to
    let change = abs(last_pp / first_pp - 1)
    echo "625 MHz small tone: swing change over the window $&change"
    if change gt 1e-5
      set unsettled = 1
      echo "error: 625 MHz small tone still settling after $small_from"
    end
  end

  alter @Vsp[sin] = [ 0 $amplitude $tone ]
  alter @Vsn[sin] = [ 0 -$amplitude $tone ]
  tran 10p $run_to $read_from
  let pad_pp = vecmax(v(pad_p) - v(pad_n)) - vecmin(v(pad_p) - v(pad_n))
  let out_pp = vecmax(v(out_p) - v(out_n)) - vecmin(v(out_p) - v(out_n))
  let compression = db($gain_small / (out_pp / pad_pp))
  if $tone < 100e6
    let out_diff = v(out_p) - v(out_n)
    let t_peak = -1
    let t_trough = -1
    meas tran t_peak max_at out_diff from=0 to=50n
    meas tran t_trough min_at out_diff from=0 to=50n
    let early = min(t_peak, t_trough) lt 5n
    let late = max(t_peak, t_trough) gt 45n
    if early | late
      set unsettled = 1
      echo "error: 20 MHz large tone peaks at $&t_peak s and $&t_trough s"
    end
  end
  let pad_mv = pad_pp * 1e3
  let out_mv = out_pp * 1e3
  if $tone < 100e6
    set compression_20m = $&compression
    set pad_20m = $&pad_mv
    set out_20m = $&out_mv
    set amplitude_20m = $amplitude
  else
    set compression_625m = $&compression
    set pad_625m = $&pad_mv
    set out_625m = $&out_mv
    set amplitude_625m = $amplitude
  end
end

* CAL HIGH, LARGE TONES
* The gates must stay together (differential) and on the cal reference (each side).
alterparam cal_level=1
reset
op
write op_check_cal.raw
let offset = (v(out_p) - v(out_n)) * 1e3
set cal_offset = $&offset
let offset_change = offset - $normal_offset
set cal_offset_change = $&offset_change
set cal_gate_diff = 0
set cal_feedthrough = 0
set cal_isolation = -1000
foreach tone 20e6 625e6
  if $tone < 100e6
    set amplitude = $amplitude_20m
    set run_to = 60n
    set read_from = 10n
  else
    set amplitude = $amplitude_625m
    set run_to = 46.4n
    set read_from = 40n
  end
  alter @Vsp[sin] = [ 0 $amplitude $tone ]
  alter @Vsn[sin] = [ 0 -$amplitude $tone ]
  tran 10p $run_to $read_from
  let diff_uv = (vecmax(v(xctle.gate_p) - v(xctle.gate_n)) - vecmin(v(xctle.gate_p) - v(xctle.gate_n))) * 1e6
  let side_uv = (vecmax(v(xctle.gate_p)) - vecmin(v(xctle.gate_p))) * 1e6
  let out_mv = (vecmax(v(out_p) - v(out_n)) - vecmin(v(out_p) - v(out_n))) * 1e3
  if $tone < 100e6
    let isolation = db(out_mv / $out_20m)
  else
    let isolation = db(out_mv / $out_625m)
  end
  let worst = max(diff_uv, $cal_gate_diff)
  set cal_gate_diff = $&worst
  let worst = max(side_uv, $cal_feedthrough)
  set cal_feedthrough = $&worst
  let worst = max(isolation, $cal_isolation)
  set cal_isolation = $&worst
  let gate_cm = mean(v(xctle.gate_p) + v(xctle.gate_n)) / 2
  set cal_gate_cm = $&gate_cm
end

if $unsettled eq 0
  echo "compression_20m_db = $compression_20m"
  echo "compression_625m_db = $compression_625m"
  echo "pad_pp_20m_mv = $pad_20m"
  echo "pad_pp_625m_mv = $pad_625m"
  echo "out_pp_20m_mv = $out_20m"
  echo "out_pp_625m_mv = $out_625m"
  echo "cal_gate_diff_uv = $cal_gate_diff"
  echo "cal_feedthrough_uv = $cal_feedthrough"
  echo "cal_isolation_db = $cal_isolation"
  echo "cal_gate_cm_v = $cal_gate_cm"
  echo "out_offset_mv = $normal_offset"
  echo "cal_out_offset_mv = $cal_offset"
  echo "cal_offset_change_mv = $cal_offset_change"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
