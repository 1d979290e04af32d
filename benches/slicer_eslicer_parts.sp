.param vcm=1.25

Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK
Vck ck_src vss pulse(0 {vdd} 0.1n 50p 50p 1.55n 3.2n)
Rck ck_src ck 100
Xck ck clk vdd vss slicer_clock_driver

* SUMMER STAND-IN
* The first edge decides -300 mV, and the searched edge follows it. The levels are
* set from the control section.
Vin_p src_p vss pwl(0 {vcm} 1.6n {vcm} 1.7n {vcm})
Vin_n src_n vss pwl(0 {vcm} 1.6n {vcm} 1.7n {vcm})
Rsum_p src_p in_p 700
Rsum_n src_n in_n 700
Cw_in_p in_p vss 7.5f $ 50 um
Cw_in_n in_n vss 7.5f $ 50 um

* TRIM AT MID-SCALE
Vtrim_hi trim_hi_src vss {vdd}
Vtrim_lo trim_lo_src vss 0
Rtrim_hi trim_hi_src trim_hi 1k
Rtrim_lo trim_lo_src trim_lo 1k

* THRESHOLD CODE
Vd0 d0_src vss 0
Vd1 d1_src vss 0
Vd2 d2_src vss 0
Vd3 d3_src vss 0
Vd4 d4_src vss 0
Vd5 d5_src vss 0
Vds ds_src vss 0
Rd0 d0_src d0 1k
Rd1 d1_src d1 1k
Rd2 d2_src d2 1k
Rd3 d3_src d3 1k
Rd4 d4_src d4 1k
Rd5 d5_src d5 1k
Rds ds_src ds 1k

* DEVICE UNDER TEST
Xdut in_p in_n clk out_p out_n trim_lo trim_lo trim_lo trim_lo trim_lo trim_hi d0 d1 d2 d3 d4 d5 ds vdd vss eslicer
Xload out_p vdd vss slicer_load

* DECISION TAKEN
* Above 1.2 V once the latch has split by more than 1.2 V and the SR latch output
* agrees with it by more than 1.2 V.
Bdone done vss v = min((v(out_p)-v(out_n))*sgn(v(xdut.xn)-v(xdut.xp)), abs(v(xdut.xn)-v(xdut.xp)))
