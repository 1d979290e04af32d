.subckt pi ci_p ci_n cq_p cq_n c0 c1 c2 c3 c4 c5 c6 iref oi_p oi_n oq_p oq_n vdd vss

* INPUT SHAPING
* Two RC sections per clock take the bench square waves close to sine waves, so the
* interpolation follows the cell weights and not the input edge shape.
Xfilter_i ci_p ci_n fi_p fi_n vss pi_filter
Xfilter_q cq_p cq_n fq_p fq_n vss pi_filter

* BIAS
XMref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 9.3 at L 0.5, 9.5 uA/um (nfet_01v8, tt), long L for matching
XCnb nb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the mirror gate against cell switching kicks
XRnb iref nb vss sky130_fd_pr__res_high_po_0p35 l=10 $ with XCnb, filters the gate line, about 11 kohm
Cw_nb nb vss 22f $ 150 um

* INTERPOLATORS
Xcore_i fi_p fi_n fq_p fq_n xi yi pos5b pos5 pos6b pos6 mi_p mi_n vdd vss pi_core
Xcore_q fi_p fi_n fq_p fq_n xq yq pos6 pos6b pos5b pos5 mq_p mq_n vdd vss pi_core

* CURRENT CELLS
* Cell k carries its weight on the Y bus when t<k> is set. The Q cells take the complement,
* which with symmetric weights is the I code plus 32.
Xcell_i0 xi yi t0 tb0 nb vss pi_cell w=1.217
Xcell_i1 xi yi t1 tb1 nb vss pi_cell w=1.275
Xcell_i2 xi yi t2 tb2 nb vss pi_cell w=1.263
Xcell_i3 xi yi t3 tb3 nb vss pi_cell w=1.26
Xcell_i4 xi yi t4 tb4 nb vss pi_cell w=1.275
Xcell_i5 xi yi t5 tb5 nb vss pi_cell w=1.306
Xcell_i6 xi yi t6 tb6 nb vss pi_cell w=1.31
Xcell_i7 xi yi t7 tb7 nb vss pi_cell w=1.349
Xcell_i8 xi yi t8 tb8 nb vss pi_cell w=1.397
Xcell_i9 xi yi t9 tb9 nb vss pi_cell w=1.433
Xcell_i10 xi yi t10 tb10 nb vss pi_cell w=1.481
Xcell_i11 xi yi t11 tb11 nb vss pi_cell w=1.519
Xcell_i12 xi yi t12 tb12 nb vss pi_cell w=1.566
Xcell_i13 xi yi t13 tb13 nb vss pi_cell w=1.608
Xcell_i14 xi yi t14 tb14 nb vss pi_cell w=1.629
Xcell_i15 xi yi t15 tb15 nb vss pi_cell w=1.611
Xcell_i16 xi yi t16 tb16 nb vss pi_cell w=1.611
Xcell_i17 xi yi t17 tb17 nb vss pi_cell w=1.629
Xcell_i18 xi yi t18 tb18 nb vss pi_cell w=1.608
Xcell_i19 xi yi t19 tb19 nb vss pi_cell w=1.566
Xcell_i20 xi yi t20 tb20 nb vss pi_cell w=1.519
Xcell_i21 xi yi t21 tb21 nb vss pi_cell w=1.481
Xcell_i22 xi yi t22 tb22 nb vss pi_cell w=1.433
Xcell_i23 xi yi t23 tb23 nb vss pi_cell w=1.397
Xcell_i24 xi yi t24 tb24 nb vss pi_cell w=1.349
Xcell_i25 xi yi t25 tb25 nb vss pi_cell w=1.31
Xcell_i26 xi yi t26 tb26 nb vss pi_cell w=1.306
Xcell_i27 xi yi t27 tb27 nb vss pi_cell w=1.275
Xcell_i28 xi yi t28 tb28 nb vss pi_cell w=1.26
Xcell_i29 xi yi t29 tb29 nb vss pi_cell w=1.263
Xcell_i30 xi yi t30 tb30 nb vss pi_cell w=1.275
Xcell_i31 xi yi t31 tb31 nb vss pi_cell w=1.217
Xcell_q0 xq yq tb0 t0 nb vss pi_cell w=1.217
Xcell_q1 xq yq tb1 t1 nb vss pi_cell w=1.275
Xcell_q2 xq yq tb2 t2 nb vss pi_cell w=1.263
Xcell_q3 xq yq tb3 t3 nb vss pi_cell w=1.26
Xcell_q4 xq yq tb4 t4 nb vss pi_cell w=1.275
Xcell_q5 xq yq tb5 t5 nb vss pi_cell w=1.306
Xcell_q6 xq yq tb6 t6 nb vss pi_cell w=1.31
Xcell_q7 xq yq tb7 t7 nb vss pi_cell w=1.349
Xcell_q8 xq yq tb8 t8 nb vss pi_cell w=1.397
Xcell_q9 xq yq tb9 t9 nb vss pi_cell w=1.433
Xcell_q10 xq yq tb10 t10 nb vss pi_cell w=1.481
Xcell_q11 xq yq tb11 t11 nb vss pi_cell w=1.519
Xcell_q12 xq yq tb12 t12 nb vss pi_cell w=1.566
Xcell_q13 xq yq tb13 t13 nb vss pi_cell w=1.608
Xcell_q14 xq yq tb14 t14 nb vss pi_cell w=1.629
Xcell_q15 xq yq tb15 t15 nb vss pi_cell w=1.611
Xcell_q16 xq yq tb16 t16 nb vss pi_cell w=1.611
Xcell_q17 xq yq tb17 t17 nb vss pi_cell w=1.629
Xcell_q18 xq yq tb18 t18 nb vss pi_cell w=1.608
Xcell_q19 xq yq tb19 t19 nb vss pi_cell w=1.566
Xcell_q20 xq yq tb20 t20 nb vss pi_cell w=1.519
Xcell_q21 xq yq tb21 t21 nb vss pi_cell w=1.481
Xcell_q22 xq yq tb22 t22 nb vss pi_cell w=1.433
Xcell_q23 xq yq tb23 t23 nb vss pi_cell w=1.397
Xcell_q24 xq yq tb24 t24 nb vss pi_cell w=1.349
Xcell_q25 xq yq tb25 t25 nb vss pi_cell w=1.31
Xcell_q26 xq yq tb26 t26 nb vss pi_cell w=1.306
Xcell_q27 xq yq tb27 t27 nb vss pi_cell w=1.275
Xcell_q28 xq yq tb28 t28 nb vss pi_cell w=1.26
Xcell_q29 xq yq tb29 t29 nb vss pi_cell w=1.263
Xcell_q30 xq yq tb30 t30 nb vss pi_cell w=1.275
Xcell_q31 xq yq tb31 t31 nb vss pi_cell w=1.217
Cw_xi xi vss 9f $ 60 um
Cw_yi yi vss 9f $ 60 um
Cw_xq xq vss 9f $ 60 um
Cw_yq yq vss 9f $ 60 um

* OUTPUT BUFFERS
Xbuf_i mi_p mi_n oi_p oi_n nb vdd vss pi_buffer
Xbuf_q mq_p mq_n oq_p oq_n nb vdd vss pi_buffer

* REGISTER CLOCK
* Taken from the rise of oq (P1). The cells move a few hundred ps later, between the P1
* and P2 sampling edges. The same converter sits on the other three outputs to keep
* their loads equal.
Xsense_oq_p oq_p ck_a vdd vss pi_sense
Xsense_oq_n oq_n open_qn vdd vss pi_sense
Xsense_oi_p oi_p open_ip vdd vss pi_sense
Xsense_oi_n oi_n open_in vdd vss pi_sense
Xck_b ck_a ck_b vdd vss pi_inv
Xck_c ck_b ck_c vdd vss pi_inv
Xck_d ck_c ck_d vdd vss pi_inv
XMn_ck_e ck_e ck_d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 25 ps at fanout 1, 47 ps fall at fanout 4 (inverter Wn 0.84, tt)
XMp_ck_e ck_e ck_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet (inverter Wn 0.84, tt)
XMn_ck ck ck_e vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ fanout near 4 into 41 flops and route
XMp_ck ck ck_e vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ twice the nfet (inverter, tt)
XMn_ckb ckb ck_d vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ one stage earlier than ck, overlap is far below the flop clock to q
XMp_ckb ckb ck_d vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ twice the nfet (inverter, tt)
Cw_ck ck vss 30f $ 200 um
Cw_ckb ckb vss 30f $ 200 um

* CODE REGISTER
* The first stage takes the asynchronous Gray code. A single bit moves per step, so a
* sample taken while it moves is the old or the new code. The second stage holds the
* decoded weights, so that all cells move on one edge and no decoder hazard reaches them.
Xsync0 c0 ck ckb g0 g0b vdd vss pi_dff
Xsync1 c1 ck ckb g1 g1b vdd vss pi_dff
Xsync2 c2 ck ckb g2 g2b vdd vss pi_dff
Xsync3 c3 ck ckb g3 g3b vdd vss pi_dff
Xsync4 c4 ck ckb g4 g4b vdd vss pi_dff
Xsync5 c5 ck ckb g5 g5b vdd vss pi_dff
Xsync6 c6 ck ckb g6 g6b vdd vss pi_dff

* GRAY TO BINARY
Xq0 g6 g5 q0 vdd vss pi_xor
Xm3 g4 g3 m3 vdd vss pi_xor
Xm2 m3 g2 m2 vdd vss pi_xor
Xm1 m2 g1 m1 vdd vss pi_xor
Xm0 m1 g0 m0 vdd vss pi_xor
* m is the quadrant fraction. It counts down in odd quadrants, where cells move back.

* THERMOMETER
Xrgt0 g4 m3 rgt0 vdd vss pi_or
Xrgt2 g4 m3 rgt2 vdd vss pi_and
XMn_m3b m3b m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMp_m3b m3b m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet, rise and fall within 7 ps (inverter Wn 0.42, tt)
XMn_g4b g4b g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMp_g4b g4b g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet, rise and fall within 7 ps (inverter Wn 0.42, tt)
Xreq0 g4 m3 req0 vdd vss pi_nor
Xreq1 g4 m3b req1 vdd vss pi_nor
Xreq2 g4b m3 req2 vdd vss pi_nor
Xcgt01 m1 m0 or10 vdd vss pi_or
Xcgt0 m2 or10 cgt0 vdd vss pi_or
Xcgt1 m2 m1 cgt1 vdd vss pi_or
Xand10 m1 m0 and10 vdd vss pi_and
Xcgt2 m2 and10 cgt2 vdd vss pi_or
Xcgt4 m2 or10 cgt4 vdd vss pi_and
Xcgt5 m2 m1 cgt5 vdd vss pi_and
Xcgt6 m2 and10 cgt6 vdd vss pi_and
Xth0 rgt0 req0 cgt0 th0 vdd vss pi_ao21
Xth1 rgt0 req0 cgt1 th1 vdd vss pi_ao21
Xth2 rgt0 req0 cgt2 th2 vdd vss pi_ao21
Xth3 rgt0 req0 m2 th3 vdd vss pi_ao21
Xth4 rgt0 req0 cgt4 th4 vdd vss pi_ao21
Xth5 rgt0 req0 cgt5 th5 vdd vss pi_ao21
Xth6 rgt0 req0 cgt6 th6 vdd vss pi_ao21
Xth8 g4 req1 cgt0 th8 vdd vss pi_ao21
Xth9 g4 req1 cgt1 th9 vdd vss pi_ao21
Xth10 g4 req1 cgt2 th10 vdd vss pi_ao21
Xth11 g4 req1 m2 th11 vdd vss pi_ao21
Xth12 g4 req1 cgt4 th12 vdd vss pi_ao21
Xth13 g4 req1 cgt5 th13 vdd vss pi_ao21
Xth14 g4 req1 cgt6 th14 vdd vss pi_ao21
Xth16 rgt2 req2 cgt0 th16 vdd vss pi_ao21
Xth17 rgt2 req2 cgt1 th17 vdd vss pi_ao21
Xth18 rgt2 req2 cgt2 th18 vdd vss pi_ao21
Xth19 rgt2 req2 m2 th19 vdd vss pi_ao21
Xth20 rgt2 req2 cgt4 th20 vdd vss pi_ao21
Xth21 rgt2 req2 cgt5 th21 vdd vss pi_ao21
Xth22 rgt2 req2 cgt6 th22 vdd vss pi_ao21
Xth24 rgt2 cgt0 th24 vdd vss pi_and
Xth25 rgt2 cgt1 th25 vdd vss pi_and
Xth26 rgt2 cgt2 th26 vdd vss pi_and
Xth27 rgt2 m2 th27 vdd vss pi_and
Xth28 rgt2 cgt4 th28 vdd vss pi_and
Xth29 rgt2 cgt5 th29 vdd vss pi_and
Xth30 rgt2 cgt6 th30 vdd vss pi_and
XMn_q0b q0b q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMp_q0b q0b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet, rise and fall within 7 ps (inverter Wn 0.42, tt)
* Odd quadrants hold one more cell on the Y bus.
Xsel0 q0 th0 sel0 vdd vss pi_or
Xsel1 q0 q0b th0 th1 sel1 vdd vss pi_mux
Xsel2 q0 q0b th1 th2 sel2 vdd vss pi_mux
Xsel3 q0 q0b th2 th3 sel3 vdd vss pi_mux
Xsel4 q0 q0b th3 th4 sel4 vdd vss pi_mux
Xsel5 q0 q0b th4 th5 sel5 vdd vss pi_mux
Xsel6 q0 q0b th5 th6 sel6 vdd vss pi_mux
Xsel7 q0 q0b th6 rgt0 sel7 vdd vss pi_mux
Xsel8 q0 q0b rgt0 th8 sel8 vdd vss pi_mux
Xsel9 q0 q0b th8 th9 sel9 vdd vss pi_mux
Xsel10 q0 q0b th9 th10 sel10 vdd vss pi_mux
Xsel11 q0 q0b th10 th11 sel11 vdd vss pi_mux
Xsel12 q0 q0b th11 th12 sel12 vdd vss pi_mux
Xsel13 q0 q0b th12 th13 sel13 vdd vss pi_mux
Xsel14 q0 q0b th13 th14 sel14 vdd vss pi_mux
Xsel15 q0 q0b th14 g4 sel15 vdd vss pi_mux
Xsel16 q0 q0b g4 th16 sel16 vdd vss pi_mux
Xsel17 q0 q0b th16 th17 sel17 vdd vss pi_mux
Xsel18 q0 q0b th17 th18 sel18 vdd vss pi_mux
Xsel19 q0 q0b th18 th19 sel19 vdd vss pi_mux
Xsel20 q0 q0b th19 th20 sel20 vdd vss pi_mux
Xsel21 q0 q0b th20 th21 sel21 vdd vss pi_mux
Xsel22 q0 q0b th21 th22 sel22 vdd vss pi_mux
Xsel23 q0 q0b th22 rgt2 sel23 vdd vss pi_mux
Xsel24 q0 q0b rgt2 th24 sel24 vdd vss pi_mux
Xsel25 q0 q0b th24 th25 sel25 vdd vss pi_mux
Xsel26 q0 q0b th25 th26 sel26 vdd vss pi_mux
Xsel27 q0 q0b th26 th27 sel27 vdd vss pi_mux
Xsel28 q0 q0b th27 th28 sel28 vdd vss pi_mux
Xsel29 q0 q0b th28 th29 sel29 vdd vss pi_mux
Xsel30 q0 q0b th29 th30 sel30 vdd vss pi_mux
Xsel31 q0 th30 sel31 vdd vss pi_and

* WEIGHT REGISTER
Xw0 sel0 ck ckb t0 tb0 vdd vss pi_dff
Xw1 sel1 ck ckb t1 tb1 vdd vss pi_dff
Xw2 sel2 ck ckb t2 tb2 vdd vss pi_dff
Xw3 sel3 ck ckb t3 tb3 vdd vss pi_dff
Xw4 sel4 ck ckb t4 tb4 vdd vss pi_dff
Xw5 sel5 ck ckb t5 tb5 vdd vss pi_dff
Xw6 sel6 ck ckb t6 tb6 vdd vss pi_dff
Xw7 sel7 ck ckb t7 tb7 vdd vss pi_dff
Xw8 sel8 ck ckb t8 tb8 vdd vss pi_dff
Xw9 sel9 ck ckb t9 tb9 vdd vss pi_dff
Xw10 sel10 ck ckb t10 tb10 vdd vss pi_dff
Xw11 sel11 ck ckb t11 tb11 vdd vss pi_dff
Xw12 sel12 ck ckb t12 tb12 vdd vss pi_dff
Xw13 sel13 ck ckb t13 tb13 vdd vss pi_dff
Xw14 sel14 ck ckb t14 tb14 vdd vss pi_dff
Xw15 sel15 ck ckb t15 tb15 vdd vss pi_dff
Xw16 sel16 ck ckb t16 tb16 vdd vss pi_dff
Xw17 sel17 ck ckb t17 tb17 vdd vss pi_dff
Xw18 sel18 ck ckb t18 tb18 vdd vss pi_dff
Xw19 sel19 ck ckb t19 tb19 vdd vss pi_dff
Xw20 sel20 ck ckb t20 tb20 vdd vss pi_dff
Xw21 sel21 ck ckb t21 tb21 vdd vss pi_dff
Xw22 sel22 ck ckb t22 tb22 vdd vss pi_dff
Xw23 sel23 ck ckb t23 tb23 vdd vss pi_dff
Xw24 sel24 ck ckb t24 tb24 vdd vss pi_dff
Xw25 sel25 ck ckb t25 tb25 vdd vss pi_dff
Xw26 sel26 ck ckb t26 tb26 vdd vss pi_dff
Xw27 sel27 ck ckb t27 tb27 vdd vss pi_dff
Xw28 sel28 ck ckb t28 tb28 vdd vss pi_dff
Xw29 sel29 ck ckb t29 tb29 vdd vss pi_dff
Xw30 sel30 ck ckb t30 tb30 vdd vss pi_dff
Xw31 sel31 ck ckb t31 tb31 vdd vss pi_dff
Xw32 g5 ck ckb p5 p5b vdd vss pi_dff
Xw33 g6 ck ckb p6 p6b vdd vss pi_dff
XMn_pos5 pos5 p5b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 25 ps at fanout 1, 47 ps fall at fanout 4 (inverter Wn 0.84, tt)
XMp_pos5 pos5 p5b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet (inverter Wn 0.84, tt)
XMn_pos5b pos5b p5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 25 ps at fanout 1, 47 ps fall at fanout 4 (inverter Wn 0.84, tt)
XMp_pos5b pos5b p5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet (inverter Wn 0.84, tt)
XMn_pos6 pos6 p6b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 25 ps at fanout 1, 47 ps fall at fanout 4 (inverter Wn 0.84, tt)
XMp_pos6 pos6 p6b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet (inverter Wn 0.84, tt)
XMn_pos6b pos6b p6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 25 ps at fanout 1, 47 ps fall at fanout 4 (inverter Wn 0.84, tt)
XMp_pos6b pos6b p6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet (inverter Wn 0.84, tt)
.ends pi

.subckt pi_filter a_p a_n f_p f_n vss
XR1 a_p m_p vss sky130_fd_pr__res_high_po_0p69 l=5 $ about 3 kohm, poles near 300 MHz with XC1
XR2 a_n m_n vss sky130_fd_pr__res_high_po_0p69 l=5 $ as XR1
XC1 m_p m_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF across the pair, 256 fF a side
XR3 m_p f_p vss sky130_fd_pr__res_high_po_0p69 l=5 $ as XR1
XR4 m_n f_n vss sky130_fd_pr__res_high_po_0p69 l=5 $ as XR1
XC2 f_p f_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ pair gates add about 40 fF a side
Cw_f_p f_p vss 12f $ 80 um
Cw_f_n f_n vss 12f $ 80 um
.ends

.subckt pi_core fi_p fi_n fq_p fq_n x y xpos xneg ypos yneg m_p m_n vdd vss
* polarity switches
XMxp tip xpos x vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ triode, under 40 mV at the full 0.45 mA with VGS near 1 V
XMxn tin xneg x vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Mxp
XMyp tqp ypos y vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Mxp
XMyn tqn yneg y vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Mxp
* pairs
XMip1 m_n fi_p tip vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 8.5 at L 0.15, 41.5 uA/um balanced (nfet_01v8_lvt, tt), soft enough to keep the mix near linear
XMip2 m_p fi_n tip vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Mip1
XMin1 m_p fi_p tin vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Mip1
XMin2 m_n fi_n tin vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Mip1
XMqp1 m_n fq_p tqp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Mip1
XMqp2 m_p fq_n tqp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Mip1
XMqn1 m_p fq_p tqn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Mip1
XMqn2 m_n fq_n tqn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Mip1
* load and mixing pole
XRl_p vdd m_p vss sky130_fd_pr__res_high_po_1p41 l=6.3 $ 1.8 kohm, 0.41 V drop at half the tail
XRl_n vdd m_n vss sky130_fd_pr__res_high_po_1p41 l=6.3 $ as XRl_p
XCmix m_p m_n sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ differential pole near 300 MHz
Cw_m_p m_p vss 6f $ 40 um
Cw_m_n m_n vss 6f $ 40 um
.ends

.subckt pi_cell x y sel selb nb vss w=1
XMsrc d nb vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} $ gm/ID 9.3 at L 0.5, 9.5 uA/um as Mref (nfet_01v8, tt), W from the cell weight
XMx x selb d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch in triode, cell current under 20 uA
XMy y sel d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Mx
.ends

.subckt pi_sense in out vdd vss
XC in x sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF against about 4 fF of gate
XR out x vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ about 110 kohm, holds x at the trip point
X1 x out vdd vss pi_inv
X2 out y vdd vss pi_inv
.ends

.subckt pi_buffer in_p in_n out_p out_n nb vdd vss
XM1 out_n in_p tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 8.5 at L 0.15, 41.5 uA/um balanced (nfet_01v8_lvt, tt)
XM2 out_p in_n tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as M1
XMtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 0.3 mA, 15 times Mref at 9.5 uA/um (nfet_01v8, tt)
XRl_p vdd out_p vss sky130_fd_pr__res_high_po_1p41 l=5.8 $ 1.67 kohm, 0.5 V swing a side
XRl_n vdd out_n vss sky130_fd_pr__res_high_po_1p41 l=5.8 $ as XRl_p
.ends

.subckt pi_inv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet, rise and fall within 7 ps (inverter Wn 0.42, tt)
.ends

.subckt pi_invw a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, overridden by the pass gate
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, pass gate or weak keeper
.ends

.subckt pi_nand a b y vdd vss
XMn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stacked pair at 1.5 times the inverter to match its pull-down
XMn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stacked pair at 1.5 times the inverter to match its pull-down
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet, rise and fall within 7 ps (inverter Wn 0.42, tt)
XMp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet, rise and fall within 7 ps (inverter Wn 0.42, tt)
.ends

.subckt pi_nor a b y vdd vss
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stacked pair at 1.5 times the inverter to match its pull-up
XMp2 y b p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stacked pair at 1.5 times the inverter to match its pull-up
.ends

.subckt pi_and a b y vdd vss
X1 a b n vdd vss pi_nand
X2 n y vdd vss pi_inv
.ends

.subckt pi_or a b y vdd vss
X1 a b n vdd vss pi_nor
X2 n y vdd vss pi_inv
.ends

.subckt pi_xor a b y vdd vss
* y = a ? !b : b, restored
X1 a ab vdd vss pi_inv
X2 b bb vdd vss pi_inv
XMt1n b ab n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMt1p b a n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, pass gate or weak keeper
XMt2n bb a n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMt2p bb ab n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, pass gate or weak keeper
X3 n nn vdd vss pi_inv
X4 nn y vdd vss pi_inv
.ends

.subckt pi_ao21 a b c y vdd vss
* y = a | (b & c)
XMn1 n a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMn2 n b n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stacked pair at 1.5 times the inverter to match its pull-down
XMn3 n1 c vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stacked pair at 1.5 times the inverter to match its pull-down
XMp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stacked pair at 1.5 times the inverter to match its pull-up
XMp2 n b p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stacked pair at 1.5 times the inverter to match its pull-up
XMp3 n c p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stacked pair at 1.5 times the inverter to match its pull-up
X1 n y vdd vss pi_inv
.ends

.subckt pi_mux s sb a b y vdd vss
* y = s ? a : b, restored
XMt1n a s n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMt1p a sb n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, pass gate or weak keeper
XMt2n b sb n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMt2p b s n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, pass gate or weak keeper
X1 n nn vdd vss pi_inv
X2 nn y vdd vss pi_inv
.ends

.subckt pi_dff d ck ckb q qb vdd vss
* master, open while ck is low
XMt1n d ckb ma vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMt1p d ck ma vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, pass gate or weak keeper
Xm1 ma mb vdd vss pi_inv
Xm2 mb mc vdd vss pi_invw
XMt2n mc ck ma vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMt2p mc ckb ma vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, pass gate or weak keeper
* slave, open while ck is high
XMt3n mb ck sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMt3p mb ckb sa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, pass gate or weak keeper
Xs1 sa q vdd vss pi_inv
Xs2 q qb vdd vss pi_inv
XMt4n qb ckb sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMt4p qb ck sa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, pass gate or weak keeper
.ends
