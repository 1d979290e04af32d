* CLOCK DRIVER
* Stands in for the last ckbuf inverter. The bench feeds it the inverted phase.
.subckt th_quad_clock_driver a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small ckbuf output, about FO6 into one p input (inverter table)
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the nfet
.ends th_quad_clock_driver

* FRONT END AT REST
* The pads rest behind the module's coupling capacitors, so rx_term sets the input common
* mode and the ctle output sits at the corner's own common mode. Benches read their input
* levels from here. The bias block also feeds the blocks under test.
.subckt frontend_rest vcm ctle_p ctle_n ib_th ib_pre ib_main ib_post vdd vss
rsp cpl_p vss 50
rsn cpl_n vss 50
ccp cpl_p pad_p 100n $ off-chip coupling
ccn cpl_n pad_n 100n
cpad_p pad_p vss 200f $ pad and ESD
cpad_n pad_n vss 200f
xterm pad_p pad_n vcm vdd vss rx_term
rcal cal vss 1k
xctle pad_p pad_n cal ctle_p ctle_n ib_ctle vdd vss ctle
cw_ctle_p ctle_p vss 15f $ 100 um
cw_ctle_n ctle_n vss 15f $ 100 um

* reference and bias
iref vdd iref 20u
rref vdd iref 100meg
xbias iref ib_ctle ib_th ib_pre ib_main ib_post ib_pi vdd vss bias
cw_ib_ctle ib_ctle vss 22.5f $ 150 um
cw_ib_th ib_th vss 22.5f $ 150 um
cw_ib_pre ib_pre vss 30f $ 200 um
cw_ib_main ib_main vss 30f $ 200 um
cw_ib_post ib_post vss 30f $ 200 um
.ends frontend_rest

* CTLE OUTPUT
* The ctle output seen from the held side is its own load resistor and the route to th_quad.
.subckt th_quad_ctle_output src_p src_n out_p out_n vss
xr_p src_p out_p vss sky130_fd_pr__res_high_po_5p73 l=6.95 $ the ctle load device, 467 ohm at tt, follows the res corner
xr_n src_n out_n vss sky130_fd_pr__res_high_po_5p73 l=6.95 $ as xr_p
cw_own_p out_p vss 6f $ 40 um inside the ctle
cw_own_n out_n vss 6f $ 40 um
cw_out_p out_p vss 15f $ 100 um to th_quad
cw_out_n out_n vss 15f $ 100 um
.ends th_quad_ctle_output

* SUMMERS
* The four summers that the held outputs drive, wired as in the lane with every sign bit at 0.
* Each tail is one mirror of tap DAC units at full scale, so each held pair carries three
* pairs at their largest tail. The main tails mirror the main DAC's reference and the pre
* and post tails the reference of theirs, as in the lane. The three real DACs and four slicers in reset made th_quad_tran
* nine times slower (5 CPU minutes at slow), for no change the held side can see.
.subckt th_quad_summers h0_p h0_n h1_p h1_n h2_p h2_n h3_p h3_n ib_tail ib_side sum0_p sum0_n vdd vss
xref ib_tail ib_tail vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=19 mult=19 $ the tap DAC reference diode, 19 units
xref_side ib_side ib_side vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=19 mult=19 $ as xref, for pre and post
xt_pre0 io_pre0 ib_side vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=381 mult=381 $ 127 LSB of 3 units, as tapdac at code 127
xt_pre1 io_pre1 ib_side vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=381 mult=381 $ as xt_pre0
xt_pre2 io_pre2 ib_side vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=381 mult=381 $ as xt_pre0
xt_pre3 io_pre3 ib_side vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=381 mult=381 $ as xt_pre0
xt_main0 io_main0 ib_tail vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=381 mult=381 $ as xt_pre0
xt_main1 io_main1 ib_tail vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=381 mult=381 $ as xt_pre0
xt_main2 io_main2 ib_tail vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=381 mult=381 $ as xt_pre0
xt_main3 io_main3 ib_tail vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=381 mult=381 $ as xt_pre0
xt_post0 io_post0 ib_side vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=381 mult=381 $ as xt_pre0
xt_post1 io_post1 ib_side vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=381 mult=381 $ as xt_pre0
xt_post2 io_post2 ib_side vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=381 mult=381 $ as xt_pre0
xt_post3 io_post3 ib_side vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=381 mult=381 $ as xt_pre0

* At code 127 the complement outputs carry no current, so the dummy tails are left open.
xsum0 h1_p h1_n h0_p h0_n h3_p h3_n io_pre0 io_main0 io_post0 ic0 ic0 ic0 vss vss vss sum0_p sum0_n vdd vss summer
xsum1 h2_p h2_n h1_p h1_n h0_p h0_n io_pre1 io_main1 io_post1 ic1 ic1 ic1 vss vss vss sum1_p sum1_n vdd vss summer
xsum2 h3_p h3_n h2_p h2_n h1_p h1_n io_pre2 io_main2 io_post2 ic2 ic2 ic2 vss vss vss sum2_p sum2_n vdd vss summer
xsum3 h0_p h0_n h3_p h3_n h2_p h2_n io_pre3 io_main3 io_post3 ic3 ic3 ic3 vss vss vss sum3_p sum3_n vdd vss summer

* lane wires
cw_h0_p h0_p vss 30f $ 200 um
cw_h0_n h0_n vss 30f $ 200 um
cw_h1_p h1_p vss 30f $ 200 um
cw_h1_n h1_n vss 30f $ 200 um
cw_h2_p h2_p vss 30f $ 200 um
cw_h2_n h2_n vss 30f $ 200 um
cw_h3_p h3_p vss 30f $ 200 um
cw_h3_n h3_n vss 30f $ 200 um
cw_io_pre0 io_pre0 vss 15f $ 100 um
cw_io_pre1 io_pre1 vss 15f $ 100 um
cw_io_pre2 io_pre2 vss 15f $ 100 um
cw_io_pre3 io_pre3 vss 15f $ 100 um
cw_io_main0 io_main0 vss 15f $ 100 um
cw_io_main1 io_main1 vss 15f $ 100 um
cw_io_main2 io_main2 vss 15f $ 100 um
cw_io_main3 io_main3 vss 15f $ 100 um
cw_io_post0 io_post0 vss 15f $ 100 um
cw_io_post1 io_post1 vss 15f $ 100 um
cw_io_post2 io_post2 vss 15f $ 100 um
cw_io_post3 io_post3 vss 15f $ 100 um
cw_sum0_p sum0_p vss 7.5f $ 50 um
cw_sum0_n sum0_n vss 7.5f $ 50 um
cw_sum1_p sum1_p vss 7.5f $ 50 um
cw_sum1_n sum1_n vss 7.5f $ 50 um
cw_sum2_p sum2_p vss 7.5f $ 50 um
cw_sum2_n sum2_n vss 7.5f $ 50 um
cw_sum3_p sum3_p vss 7.5f $ 50 um
cw_sum3_n sum3_n vss 7.5f $ 50 um
.ends th_quad_summers
