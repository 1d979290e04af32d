.subckt rx_lane pad_p pad_n iref ci_p ci_n cq_p cq_n
+ pi_c0 pi_c1 pi_c2 pi_c3 pi_c4 pi_c5 pi_c6
+ pre_b0 pre_b1 pre_b2 pre_b3 pre_b4 pre_b5 pre_b6
+ main_b0 main_b1 main_b2 main_b3 main_b4 main_b5 main_b6
+ post_b0 post_b1 post_b2 post_b3 post_b4 post_b5 post_b6
+ sp sm so
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5
+ trime_0 trime_1 trime_2 trime_3 trime_4 trime_5
+ thr0 thr1 thr2 thr3 thr4 thr5 thr_sign cal
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15 word16 word17 word18 word19
+ err0 err1 err2 err3 err4 wclk vdd vss

* INPUT
Xterm pad_p pad_n vcm vdd vss rx_term
Xctle pad_p pad_n cal ctle_p ctle_n ib_ctle vdd vss ctle
Cw_ctle_p ctle_p vss 15f $ 100 um
Cw_ctle_n ctle_n vss 15f $ 100 um

* BIAS
Xbias iref ib_ctle ib_th ib_pre ib_main ib_post ib_pi vdd vss bias
Cw_ib_ctle ib_ctle vss 22.5f $ 150 um
Cw_ib_th ib_th vss 22.5f $ 150 um
Cw_ib_pre ib_pre vss 30f $ 200 um
Cw_ib_main ib_main vss 30f $ 200 um
Cw_ib_post ib_post vss 30f $ 200 um
Cw_ib_pi ib_pi vss 45f $ 300 um

* TRACK AND HOLD
Xth ctle_p ctle_n p0 p1 p2 p3 h0_p h0_n h1_p h1_n h2_p h2_n h3_p h3_n ib_th vdd vss th_quad
Cw_h0_p h0_p vss 30f $ 200 um
Cw_h0_n h0_n vss 30f $ 200 um
Cw_h1_p h1_p vss 30f $ 200 um
Cw_h1_n h1_n vss 30f $ 200 um
Cw_h2_p h2_p vss 30f $ 200 um
Cw_h2_n h2_n vss 30f $ 200 um
Cw_h3_p h3_p vss 30f $ 200 um
Cw_h3_n h3_n vss 30f $ 200 um

* TAP DACS
Xdac_pre pre_b0 pre_b1 pre_b2 pre_b3 pre_b4 pre_b5 pre_b6 ib_pre io_pre0 io_pre1 io_pre2 io_pre3 ic_pre0 ic_pre1 ic_pre2 ic_pre3 vdd vss tapdac
Xdac_main main_b0 main_b1 main_b2 main_b3 main_b4 main_b5 main_b6 ib_main io_main0 io_main1 io_main2 io_main3 ic_main0 ic_main1 ic_main2 ic_main3 vdd vss tapdac
Xdac_post post_b0 post_b1 post_b2 post_b3 post_b4 post_b5 post_b6 ib_post io_post0 io_post1 io_post2 io_post3 ic_post0 ic_post1 ic_post2 ic_post3 vdd vss tapdac
Cw_io_pre0 io_pre0 vss 15f $ 100 um
Cw_ic_pre0 ic_pre0 vss 15f $ 100 um
Cw_io_pre1 io_pre1 vss 15f $ 100 um
Cw_ic_pre1 ic_pre1 vss 15f $ 100 um
Cw_io_pre2 io_pre2 vss 15f $ 100 um
Cw_ic_pre2 ic_pre2 vss 15f $ 100 um
Cw_io_pre3 io_pre3 vss 15f $ 100 um
Cw_ic_pre3 ic_pre3 vss 15f $ 100 um
Cw_io_main0 io_main0 vss 15f $ 100 um
Cw_ic_main0 ic_main0 vss 15f $ 100 um
Cw_io_main1 io_main1 vss 15f $ 100 um
Cw_ic_main1 ic_main1 vss 15f $ 100 um
Cw_io_main2 io_main2 vss 15f $ 100 um
Cw_ic_main2 ic_main2 vss 15f $ 100 um
Cw_io_main3 io_main3 vss 15f $ 100 um
Cw_ic_main3 ic_main3 vss 15f $ 100 um
Cw_io_post0 io_post0 vss 15f $ 100 um
Cw_ic_post0 ic_post0 vss 15f $ 100 um
Cw_io_post1 io_post1 vss 15f $ 100 um
Cw_ic_post1 ic_post1 vss 15f $ 100 um
Cw_io_post2 io_post2 vss 15f $ 100 um
Cw_ic_post2 ic_post2 vss 15f $ 100 um
Cw_io_post3 io_post3 vss 15f $ 100 um
Cw_ic_post3 ic_post3 vss 15f $ 100 um

* SUMMERS
Xsum0 h1_p h1_n h0_p h0_n h3_p h3_n io_pre0 io_main0 io_post0 ic_pre0 ic_main0 ic_post0 sp sm so sum0_p sum0_n vdd vss summer
Xsum1 h2_p h2_n h1_p h1_n h0_p h0_n io_pre1 io_main1 io_post1 ic_pre1 ic_main1 ic_post1 sp sm so sum1_p sum1_n vdd vss summer
Xsum2 h3_p h3_n h2_p h2_n h1_p h1_n io_pre2 io_main2 io_post2 ic_pre2 ic_main2 ic_post2 sp sm so sum2_p sum2_n vdd vss summer
Xsum3 h0_p h0_n h3_p h3_n h2_p h2_n io_pre3 io_main3 io_post3 ic_pre3 ic_main3 ic_post3 sp sm so sum3_p sum3_n vdd vss summer
Cw_sum0_p sum0_p vss 7.5f $ 50 um
Cw_sum0_n sum0_n vss 7.5f $ 50 um
Cw_sum1_p sum1_p vss 7.5f $ 50 um
Cw_sum1_n sum1_n vss 7.5f $ 50 um
Cw_sum2_p sum2_p vss 7.5f $ 50 um
Cw_sum2_n sum2_n vss 7.5f $ 50 um
Cw_sum3_p sum3_p vss 7.5f $ 50 um
Cw_sum3_n sum3_n vss 7.5f $ 50 um

* SLICERS
Xsl0 sum0_p sum0_n sck0 dec0_p dec0_n trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 vdd vss slicer
Xsl1 sum1_p sum1_n sck1 dec1_p dec1_n trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 vdd vss slicer
Xsl2 sum2_p sum2_n sck2 dec2_p dec2_n trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 vdd vss slicer
Xsl3 sum3_p sum3_n sck3 dec3_p dec3_n trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 vdd vss slicer
Xesl sum0_p sum0_n esck edec_p edec_n trime_0 trime_1 trime_2 trime_3 trime_4 trime_5 thr0 thr1 thr2 thr3 thr4 thr5 thr_sign vdd vss eslicer

* CLOCKS
Xpi ci_p ci_n cq_p cq_n pi_c0 pi_c1 pi_c2 pi_c3 pi_c4 pi_c5 pi_c6 ib_pi oi_p oi_n oq_p oq_n vdd vss pi
Xckbuf oi_p oi_n oq_p oq_n p0 p1 p2 p3 sck0 sck1 sck2 sck3 esck vdd vss ckbuf
Cw_oi_p oi_p vss 7.5f $ 50 um
Cw_oi_n oi_n vss 7.5f $ 50 um
Cw_oq_p oq_p vss 7.5f $ 50 um
Cw_oq_n oq_n vss 7.5f $ 50 um
Cw_p0 p0 vss 30f $ 200 um
Cw_p1 p1 vss 30f $ 200 um
Cw_p2 p2 vss 30f $ 200 um
Cw_p3 p3 vss 30f $ 200 um
Cw_sck0 sck0 vss 15f $ 100 um
Cw_sck1 sck1 vss 15f $ 100 um
Cw_sck2 sck2 vss 15f $ 100 um
Cw_sck3 sck3 vss 15f $ 100 um
Cw_esck esck vss 15f $ 100 um

* WORD PATH
Xdiv p0 wclk ld0 ld1 ld2 ld3 vdd vss div5
Xdes0 dec0_p sck0 ld0 wclk word0 word4 word8 word12 word16 vdd vss deser5
Xdes1 dec1_p sck1 ld1 wclk word1 word5 word9 word13 word17 vdd vss deser5
Xdes2 dec2_p sck2 ld2 wclk word2 word6 word10 word14 word18 vdd vss deser5
Xdes3 dec3_p sck3 ld3 wclk word3 word7 word11 word15 word19 vdd vss deser5
Xdese edec_p esck ld0 wclk err0 err1 err2 err3 err4 vdd vss deser5
Cw_wclk wclk vss 45f $ 300 um
Cw_ld0 ld0 vss 15f $ 100 um
Cw_ld1 ld1 vss 15f $ 100 um
Cw_ld2 ld2 vss 15f $ 100 um
Cw_ld3 ld3 vss 15f $ 100 um
Cw_dec0 dec0_p vss 7.5f $ 50 um
Cw_dec1 dec1_p vss 7.5f $ 50 um
Cw_dec2 dec2_p vss 7.5f $ 50 um
Cw_dec3 dec3_p vss 7.5f $ 50 um
Cw_edec edec_p vss 7.5f $ 50 um
.ends rx_lane
