* TRACK-AND-HOLD LOAD
* The ctle drives the real th_quad over the lane's 100 um route, with slice 0 tracking and the
* other three holding. The phases are static levels through 1 kohm, and the held outputs carry
* only their lane route.
.subckt ctle_load in_p in_n ib vdd vss
cw_in_p in_p vss 15f $ 100 um
cw_in_n in_n vss 15f $ 100 um
rp0 vdd p0 1k
rp1 p1 vss 1k
rp2 p2 vss 1k
rp3 p3 vss 1k
xth in_p in_n p0 p1 p2 p3 h0_p h0_n h1_p h1_n h2_p h2_n h3_p h3_n ib vdd vss th_quad
cw_h0_p h0_p vss 30f $ 200 um
cw_h0_n h0_n vss 30f $ 200 um
cw_h1_p h1_p vss 30f $ 200 um
cw_h1_n h1_n vss 30f $ 200 um
cw_h2_p h2_p vss 30f $ 200 um
cw_h2_n h2_n vss 30f $ 200 um
cw_h3_p h3_p vss 30f $ 200 um
cw_h3_n h3_n vss 30f $ 200 um
.ends ctle_load
