* CLOCKS
* Each slicer has its own driver on the same phase, as sck0 and esck leave one chain of ckbuf.
Vck ck_src vss pulse(0 {vdd} 0.1n 50p 50p 1.55n 3.2n)
Rck ck_src ck 100
Xck_data ck sck vdd vss slicer_clock_driver
Xck_error ck esck vdd vss slicer_clock_driver

* TRIMS AT MID-SCALE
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

* SLICERS OF PHASE 0
* Both decide on the summer output, as Xsl0 and Xesl do on sum0 in the lane. The summer
* fixture adds its own data and error slicer there, parked in reset.
Xdata out_p out_n sck data_p data_n trim_lo trim_lo trim_lo trim_lo trim_lo trim_hi vdd vss slicer
Xdut out_p out_n esck err_p err_n trim_lo trim_lo trim_lo trim_lo trim_lo trim_hi d0 d1 d2 d3 d4 d5 ds vdd vss eslicer
Xload_data data_p vdd vss slicer_load
Xload err_p vdd vss slicer_load

* DECISION TAKEN
* Above 1.2 V once the latch has split by more than 1.2 V and the SR latch output
* agrees with it by more than 1.2 V.
Bdone done vss v = min((v(err_p)-v(err_n))*sgn(v(xdut.xn)-v(xdut.xp)), abs(v(xdut.xn)-v(xdut.xp)))
