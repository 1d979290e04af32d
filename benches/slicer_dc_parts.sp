.param vcm=1.25

Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK
* One driver serves both slicers, as sck0 does in the lane.
Vck ck_src vss pulse(0 {vdd} 0.1n 50p 50p 1.55n 3.2n)
Rck ck_src ck 100
Xck ck clk vdd vss slicer_clock_driver

* SUMMER STAND-INS
* The first edge decides the previous input, so the searched edge always follows
* the opposite decision. The levels are set from the control section.
Vd_p srcd_p vss pwl(0 {vcm} 1.6n {vcm} 1.7n {vcm})
Vd_n srcd_n vss pwl(0 {vcm} 1.6n {vcm} 1.7n {vcm})
Rd_p srcd_p ind_p 700
Rd_n srcd_n ind_n 700
Cw_ind_p ind_p vss 7.5f $ 50 um
Cw_ind_n ind_n vss 7.5f $ 50 um
Ve_p srce_p vss pwl(0 {vcm} 1.6n {vcm} 1.7n {vcm})
Ve_n srce_n vss pwl(0 {vcm} 1.6n {vcm} 1.7n {vcm})
Re_p srce_p ine_p 700
Re_n srce_n ine_n 700
Cw_ine_p ine_p vss 7.5f $ 50 um
Cw_ine_n ine_n vss 7.5f $ 50 um

* TRIM CODE
Vt0 t0_src vss 0
Vt1 t1_src vss 0
Vt2 t2_src vss 0
Vt3 t3_src vss 0
Vt4 t4_src vss 0
Vt5 t5_src vss {vdd}
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k
Rt4 t4_src t4 1k
Rt5 t5_src t5 1k

* THRESHOLD AT ZERO
Vlow low_src vss 0
Rlow low_src low 1k

* DEVICES UNDER TEST
Xdata ind_p ind_n clk outd_p outd_n t0 t1 t2 t3 t4 t5 vdd vss slicer
Xerror ine_p ine_n clk oute_p oute_n t0 t1 t2 t3 t4 t5 low low low low low low low vdd vss eslicer
Xloadd outd_p vdd vss slicer_load
Xloade oute_p vdd vss slicer_load

* DECISION TAKEN
* Above 1.2 V once both latches have split by more than 1.2 V and each SR latch
* output agrees with its latch by more than 1.2 V.
Bdone done vss v = min(min((v(outd_p)-v(outd_n))*sgn(v(xdata.xn)-v(xdata.xp)), abs(v(xdata.xn)-v(xdata.xp))),
+ min((v(oute_p)-v(oute_n))*sgn(v(xerror.xn)-v(xerror.xp)), abs(v(xerror.xn)-v(xerror.xp))))
