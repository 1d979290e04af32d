* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsum vdd vdd_sum 0
Vpark park 0 0.8

* FRONT END, BIAS AND TRACK-AND-HOLD AT REST
* The tap DAC references come from the bias block. The held common mode is read from a real
* th_quad with slice 0 tracking the ctle at rest, and hcm is set to it before the tests.
.param hcm=1.1
Xfront vcm ctle_p ctle_n ib_th ib_pre ib_main ib_post vdd vss frontend_rest
Rp0 vdd p0 1k
Rp1 p1 vss 1k
Rp2 p2 vss 1k
Rp3 p3 vss 1k
Xth ctle_p ctle_n p0 p1 p2 p3 r0_p r0_n r1_p r1_n r2_p r2_n r3_p r3_n ib_th vdd vss th_quad
Cw_r0_p r0_p vss 30f $ 200 um
Cw_r0_n r0_n vss 30f $ 200 um

* CODES AND SIGNS
* Each tap code is a DC voltage of 10 mV per step, decoded to bits that are driven through 1 kohm.
Vcode_pre code_pre 0 0
Bpre_b0 pre_b0s 0 V = {vdd} * (floor((100 * v(code_pre) + 0.5) / 1) - 2 * floor((100 * v(code_pre) + 0.5) / 2))
Rpre_b0 pre_b0s pre_b0 1k
Bpre_b1 pre_b1s 0 V = {vdd} * (floor((100 * v(code_pre) + 0.5) / 2) - 2 * floor((100 * v(code_pre) + 0.5) / 4))
Rpre_b1 pre_b1s pre_b1 1k
Bpre_b2 pre_b2s 0 V = {vdd} * (floor((100 * v(code_pre) + 0.5) / 4) - 2 * floor((100 * v(code_pre) + 0.5) / 8))
Rpre_b2 pre_b2s pre_b2 1k
Bpre_b3 pre_b3s 0 V = {vdd} * (floor((100 * v(code_pre) + 0.5) / 8) - 2 * floor((100 * v(code_pre) + 0.5) / 16))
Rpre_b3 pre_b3s pre_b3 1k
Bpre_b4 pre_b4s 0 V = {vdd} * (floor((100 * v(code_pre) + 0.5) / 16) - 2 * floor((100 * v(code_pre) + 0.5) / 32))
Rpre_b4 pre_b4s pre_b4 1k
Bpre_b5 pre_b5s 0 V = {vdd} * (floor((100 * v(code_pre) + 0.5) / 32) - 2 * floor((100 * v(code_pre) + 0.5) / 64))
Rpre_b5 pre_b5s pre_b5 1k
Bpre_b6 pre_b6s 0 V = {vdd} * (floor((100 * v(code_pre) + 0.5) / 64) - 2 * floor((100 * v(code_pre) + 0.5) / 128))
Rpre_b6 pre_b6s pre_b6 1k
Vcode_main code_main 0 0
Bmain_b0 main_b0s 0 V = {vdd} * (floor((100 * v(code_main) + 0.5) / 1) - 2 * floor((100 * v(code_main) + 0.5) / 2))
Rmain_b0 main_b0s main_b0 1k
Bmain_b1 main_b1s 0 V = {vdd} * (floor((100 * v(code_main) + 0.5) / 2) - 2 * floor((100 * v(code_main) + 0.5) / 4))
Rmain_b1 main_b1s main_b1 1k
Bmain_b2 main_b2s 0 V = {vdd} * (floor((100 * v(code_main) + 0.5) / 4) - 2 * floor((100 * v(code_main) + 0.5) / 8))
Rmain_b2 main_b2s main_b2 1k
Bmain_b3 main_b3s 0 V = {vdd} * (floor((100 * v(code_main) + 0.5) / 8) - 2 * floor((100 * v(code_main) + 0.5) / 16))
Rmain_b3 main_b3s main_b3 1k
Bmain_b4 main_b4s 0 V = {vdd} * (floor((100 * v(code_main) + 0.5) / 16) - 2 * floor((100 * v(code_main) + 0.5) / 32))
Rmain_b4 main_b4s main_b4 1k
Bmain_b5 main_b5s 0 V = {vdd} * (floor((100 * v(code_main) + 0.5) / 32) - 2 * floor((100 * v(code_main) + 0.5) / 64))
Rmain_b5 main_b5s main_b5 1k
Bmain_b6 main_b6s 0 V = {vdd} * (floor((100 * v(code_main) + 0.5) / 64) - 2 * floor((100 * v(code_main) + 0.5) / 128))
Rmain_b6 main_b6s main_b6 1k
Vcode_post code_post 0 0
Bpost_b0 post_b0s 0 V = {vdd} * (floor((100 * v(code_post) + 0.5) / 1) - 2 * floor((100 * v(code_post) + 0.5) / 2))
Rpost_b0 post_b0s post_b0 1k
Bpost_b1 post_b1s 0 V = {vdd} * (floor((100 * v(code_post) + 0.5) / 2) - 2 * floor((100 * v(code_post) + 0.5) / 4))
Rpost_b1 post_b1s post_b1 1k
Bpost_b2 post_b2s 0 V = {vdd} * (floor((100 * v(code_post) + 0.5) / 4) - 2 * floor((100 * v(code_post) + 0.5) / 8))
Rpost_b2 post_b2s post_b2 1k
Bpost_b3 post_b3s 0 V = {vdd} * (floor((100 * v(code_post) + 0.5) / 8) - 2 * floor((100 * v(code_post) + 0.5) / 16))
Rpost_b3 post_b3s post_b3 1k
Bpost_b4 post_b4s 0 V = {vdd} * (floor((100 * v(code_post) + 0.5) / 16) - 2 * floor((100 * v(code_post) + 0.5) / 32))
Rpost_b4 post_b4s post_b4 1k
Bpost_b5 post_b5s 0 V = {vdd} * (floor((100 * v(code_post) + 0.5) / 32) - 2 * floor((100 * v(code_post) + 0.5) / 64))
Rpost_b5 post_b5s post_b5 1k
Bpost_b6 post_b6s 0 V = {vdd} * (floor((100 * v(code_post) + 0.5) / 64) - 2 * floor((100 * v(code_post) + 0.5) / 128))
Rpost_b6 post_b6s post_b6 1k
Vsp sp_s 0 0
Rsp sp_s sp 1k
Vsm sm_s 0 0
Rsm sm_s sm 1k
Vso so_s 0 0
Rso so_s so 1k

* TAP DACS
Xdac_pre pre_b0 pre_b1 pre_b2 pre_b3 pre_b4 pre_b5 pre_b6 ib_pre it_pre park park park ic_pre park park park vdd vss tapdac
Xdac_main main_b0 main_b1 main_b2 main_b3 main_b4 main_b5 main_b6 ib_main it_main park park park ic_main park park park vdd vss tapdac
Xdac_post post_b0 post_b1 post_b2 post_b3 post_b4 post_b5 post_b6 ib_post it_post park park park ic_post park park park vdd vss tapdac

Cw_it_pre it_pre vss 15f $ 100 um
Cw_it_main it_main vss 15f $ 100 um
Cw_it_post it_post vss 15f $ 100 um
Cw_ic_pre ic_pre vss 15f $ 100 um
Cw_ic_main ic_main vss 15f $ 100 um
Cw_ic_post ic_post vss 15f $ 100 um

* HELD SAMPLES
* Held outputs sit at the th_quad output common mode, and 1 kohm stands in for the follower
* output resistance. The 1 kohm resistors are noiseless so that the noise figures count the
* summer alone.
Vcm cm 0 {hcm}
Vd_pre d_pre 0 0
Bpre_p pre_ps 0 V = v(cm) + v(d_pre) / 2
Bpre_n pre_ns 0 V = v(cm) - v(d_pre) / 2
Rpre_p pre_ps pre_p 1k noisy=0
Rpre_n pre_ns pre_n 1k noisy=0
Cw_pre_p pre_p vss 30f $ 200 um
Cw_pre_n pre_n vss 30f $ 200 um
Vd_main d_main 0 dc 0 ac 1 pulse(-0.2 0.2 1n 67p 67p 10n 20n)
Bmain_p main_ps 0 V = v(cm) + v(d_main) / 2
Bmain_n main_ns 0 V = v(cm) - v(d_main) / 2
Rmain_p main_ps main_p 1k noisy=0
Rmain_n main_ns main_n 1k noisy=0
Cw_main_p main_p vss 30f $ 200 um
Cw_main_n main_n vss 30f $ 200 um
Vd_post d_post 0 0
Bpost_p post_ps 0 V = v(cm) + v(d_post) / 2
Bpost_n post_ns 0 V = v(cm) - v(d_post) / 2
Rpost_p post_ps post_p 1k noisy=0
Rpost_n post_ns post_n 1k noisy=0
Cw_post_p post_p vss 30f $ 200 um
Cw_post_n post_n vss 30f $ 200 um

* DEVICE UNDER TEST
Xsum pre_p pre_n main_p main_n post_p post_n it_pre it_main it_post ic_pre ic_main ic_post sp sm so out_p out_n vdd_sum vss summer

* SLICERS
* Summer 0 drives a data slicer and the error slicer, both in reset, with trims at mid-code.
Cw_out_p out_p vss 7.5f $ 50 um
Cw_out_n out_n vss 7.5f $ 50 um
Xsl out_p out_n vss dec_p dec_n vss vss vss vss vss vdd vdd vss slicer
Xesl out_p out_n vss edec_p edec_n vss vss vss vss vss vdd vss vss vss vss vss vss vss vdd vss eslicer
