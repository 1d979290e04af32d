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
Xcore_i fi_p fi_n fq_p fq_n xi yi pos5b pos5 pos6b pos6 mi_p mi_n nb vdd vss pi_core
Xcore_q fi_p fi_n fq_p fq_n xq yq pos6 pos6b pos5b pos5 mq_p mq_n nb vdd vss pi_core

* CURRENT CELLS
* Cell k of the I interpolator is on the Y bus while t<k> is high. The Q cells take the
* complement, which with symmetric weights is the I code plus 32. The widths are written by
* tables/pi_cells.py from pi_phase runs at tt, slow and fast, so edit them there.
Xcell_i0 xi yi t0 tb0 nb vss pi_cell w=1.270
Xcell_i1 xi yi t1 tb1 nb vss pi_cell w=1.310
Xcell_i2 xi yi t2 tb2 nb vss pi_cell w=1.355
Xcell_i3 xi yi t3 tb3 nb vss pi_cell w=1.341
Xcell_i4 xi yi t4 tb4 nb vss pi_cell w=1.338
Xcell_i5 xi yi t5 tb5 nb vss pi_cell w=1.344
Xcell_i6 xi yi t6 tb6 nb vss pi_cell w=1.345
Xcell_i7 xi yi t7 tb7 nb vss pi_cell w=1.360
Xcell_i8 xi yi t8 tb8 nb vss pi_cell w=1.359
Xcell_i9 xi yi t9 tb9 nb vss pi_cell w=1.392
Xcell_i10 xi yi t10 tb10 nb vss pi_cell w=1.399
Xcell_i11 xi yi t11 tb11 nb vss pi_cell w=1.429
Xcell_i12 xi yi t12 tb12 nb vss pi_cell w=1.436
Xcell_i13 xi yi t13 tb13 nb vss pi_cell w=1.458
Xcell_i14 xi yi t14 tb14 nb vss pi_cell w=1.468
Xcell_i15 xi yi t15 tb15 nb vss pi_cell w=1.470
Xcell_i16 xi yi t16 tb16 nb vss pi_cell w=1.470
Xcell_i17 xi yi t17 tb17 nb vss pi_cell w=1.468
Xcell_i18 xi yi t18 tb18 nb vss pi_cell w=1.458
Xcell_i19 xi yi t19 tb19 nb vss pi_cell w=1.436
Xcell_i20 xi yi t20 tb20 nb vss pi_cell w=1.429
Xcell_i21 xi yi t21 tb21 nb vss pi_cell w=1.399
Xcell_i22 xi yi t22 tb22 nb vss pi_cell w=1.392
Xcell_i23 xi yi t23 tb23 nb vss pi_cell w=1.359
Xcell_i24 xi yi t24 tb24 nb vss pi_cell w=1.360
Xcell_i25 xi yi t25 tb25 nb vss pi_cell w=1.345
Xcell_i26 xi yi t26 tb26 nb vss pi_cell w=1.344
Xcell_i27 xi yi t27 tb27 nb vss pi_cell w=1.338
Xcell_i28 xi yi t28 tb28 nb vss pi_cell w=1.341
Xcell_i29 xi yi t29 tb29 nb vss pi_cell w=1.355
Xcell_i30 xi yi t30 tb30 nb vss pi_cell w=1.310
Xcell_i31 xi yi t31 tb31 nb vss pi_cell w=1.270
Xcell_q0 xq yq tb0 t0 nb vss pi_cell w=1.270
Xcell_q1 xq yq tb1 t1 nb vss pi_cell w=1.310
Xcell_q2 xq yq tb2 t2 nb vss pi_cell w=1.355
Xcell_q3 xq yq tb3 t3 nb vss pi_cell w=1.341
Xcell_q4 xq yq tb4 t4 nb vss pi_cell w=1.338
Xcell_q5 xq yq tb5 t5 nb vss pi_cell w=1.344
Xcell_q6 xq yq tb6 t6 nb vss pi_cell w=1.345
Xcell_q7 xq yq tb7 t7 nb vss pi_cell w=1.360
Xcell_q8 xq yq tb8 t8 nb vss pi_cell w=1.359
Xcell_q9 xq yq tb9 t9 nb vss pi_cell w=1.392
Xcell_q10 xq yq tb10 t10 nb vss pi_cell w=1.399
Xcell_q11 xq yq tb11 t11 nb vss pi_cell w=1.429
Xcell_q12 xq yq tb12 t12 nb vss pi_cell w=1.436
Xcell_q13 xq yq tb13 t13 nb vss pi_cell w=1.458
Xcell_q14 xq yq tb14 t14 nb vss pi_cell w=1.468
Xcell_q15 xq yq tb15 t15 nb vss pi_cell w=1.470
Xcell_q16 xq yq tb16 t16 nb vss pi_cell w=1.470
Xcell_q17 xq yq tb17 t17 nb vss pi_cell w=1.468
Xcell_q18 xq yq tb18 t18 nb vss pi_cell w=1.458
Xcell_q19 xq yq tb19 t19 nb vss pi_cell w=1.436
Xcell_q20 xq yq tb20 t20 nb vss pi_cell w=1.429
Xcell_q21 xq yq tb21 t21 nb vss pi_cell w=1.399
Xcell_q22 xq yq tb22 t22 nb vss pi_cell w=1.392
Xcell_q23 xq yq tb23 t23 nb vss pi_cell w=1.359
Xcell_q24 xq yq tb24 t24 nb vss pi_cell w=1.360
Xcell_q25 xq yq tb25 t25 nb vss pi_cell w=1.345
Xcell_q26 xq yq tb26 t26 nb vss pi_cell w=1.344
Xcell_q27 xq yq tb27 t27 nb vss pi_cell w=1.338
Xcell_q28 xq yq tb28 t28 nb vss pi_cell w=1.341
Xcell_q29 xq yq tb29 t29 nb vss pi_cell w=1.355
Xcell_q30 xq yq tb30 t30 nb vss pi_cell w=1.310
Xcell_q31 xq yq tb31 t31 nb vss pi_cell w=1.270
Cw_xi xi vss 9f $ 60 um
Cw_yi yi vss 9f $ 60 um
Cw_xq xq vss 9f $ 60 um
Cw_yq yq vss 9f $ 60 um

* OUTPUT BUFFERS
Xbuf_i mi_p mi_n oi_p oi_n nb vdd vss pi_buffer
Xbuf_q mq_p mq_n oq_p oq_n nb vdd vss pi_buffer

* REGISTER CLOCK
* Taken from the rise of oq (P1). The same converter sits on the other three outputs, so
* all four see the same input network, and each of them drives one inverter. The input
* load of a converter follows its output load through the Miller capacitance, and with
* the clock inverter on oq_p alone oq came 2.3 ps early against oi.
Xsense_oq_p oq_p ck_a vdd vss pi_sense
Xsense_oq_n oq_n side_qn vdd vss pi_sense
Xsense_oi_p oi_p side_ip vdd vss pi_sense
Xsense_oi_n oi_n side_in vdd vss pi_sense
Xck_d ck_a ck_d vdd vss pi_inv
Xside_qn side_qn open_qn vdd vss pi_inv
Xside_ip side_ip open_ip vdd vss pi_inv
Xside_in side_in open_in vdd vss pi_inv
XMn_ck_e ck_e ck_d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 25 ps at fanout 1 (inverter Wn 0.84, tt)
XMp_ck_e ck_e ck_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet (inverter Wn 0.84, tt)
XMn_ck ck ck_e vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ about 45 fF of flop clock gates and route, fanout near 9, about 56 ps rise at fanout 4 (inverter Wn 1.68, tt) scaled
XMp_ck ck ck_e vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ twice the nfet (inverter, tt)
XMn_ckb ckb ck_d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as Mn_ck, one stage earlier, C2MOS tolerates the overlap
XMp_ckb ckb ck_d vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ twice the nfet (inverter, tt)
Cw_ck ck vss 15f $ 100 um
Cw_ckb ckb vss 15f $ 100 um

* GRAY REGISTER
* A single code bit moves per step, so a sample taken while it moves is the old or the
* new code.
Xsync0 c0 ck ckb g0 g0b vdd vss pi_dffb
Xsync1 c1 ck ckb g1 g1b vdd vss pi_dffb
Xsync2 c2 ck ckb g2 g2b vdd vss pi_dffb
Xsync3 c3 ck ckb g3 g3b vdd vss pi_dffb
Xsync4 c4 ck ckb g4 g4b vdd vss pi_dffb
Xsync5 c5 ck ckb g5 g5b vdd vss pi_dffb
Xsync6 c6 ck ckb g6 g6b vdd vss pi_dffb

* GRAY TO BINARY
* odd is bit 5 of the binary code. m is the fraction within the quadrant, which counts
* down in odd quadrants, where the cells move back.
Xodd g6 g6b g5 g5b odd vdd vss pi_xor
Xm3 g4 g4b g3 g3b m3 vdd vss pi_xor
Xm3b m3 m3b vdd vss pi_inv
Xm2 m3 m3b g2 g2b m2 vdd vss pi_xor
Xm2b m2 m2b vdd vss pi_inv
Xm1 m2 m2b g1 g1b m1 vdd vss pi_xor
Xm1b m1 m1b vdd vss pi_inv
Xm0 m1 m1b g0 g0b m0 vdd vss pi_xor

* BINARY REGISTER
Xreg4 g4 ck ckb f4 f4b vdd vss pi_dffb
Xreg3 m3 ck ckb f3 f3b vdd vss pi_dffb
Xreg2 m2b ck ckb f2b vdd vss pi_dff
Xreg1 m1b ck ckb f1b vdd vss pi_dff
Xreg0 m0 ck ckb f0 vdd vss pi_dff
Xregodd odd ck ckb fodd vdd vss pi_dff
Xreg5 g5 ck ckb p5 vdd vss pi_dff
Xreg6 g6 ck ckb p6 vdd vss pi_dff

* POLARITY DRIVERS
* pos5 lags pos5b by one inverter. The polarity switch that changes carries no current.
XMn_pos5b pos5b p5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 47 ps fall at fanout 4 (inverter Wn 0.84, tt), two 8 um switch gates
XMp_pos5b pos5b p5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet (inverter Wn 0.84, tt)
XMn_pos5 pos5 pos5b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as Mn_pos5b
XMp_pos5 pos5 pos5b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as Mp_pos5b
XMn_pos6b pos6b p6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as Mn_pos5b
XMp_pos6b pos6b p6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as Mp_pos5b
XMn_pos6 pos6 pos6b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as Mn_pos5b
XMp_pos6 pos6 pos6b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as Mp_pos5b

* ROW DECODE
* Rows are f4 f3, eight cells each.
Xe0 f4 f3 e0 vdd vss pi_nor
Xe1 f4 f3b e1 vdd vss pi_nor
Xe2 f4b f3 e2 vdd vss pi_nor
Xe3 f4b f3b e3 vdd vss pi_nor
Xe0b e0 e0b vdd vss pi_inv
Xe1b e1 e1b vdd vss pi_inv
Xe2b e2 e2b vdd vss pi_inv
Xe3b e3 e3b vdd vss pi_inv

* COLUMN DECODE
* Column j is high when {f2 f1 f0 odd} is at least 2j + 1, so odd quadrants hold one
* more cell on the Y bus.
Xor01b f0 fodd or01b vdd vss pi_nor
Xand01b f0 fodd and01b vdd vss pi_nand
Xl0 f2b f1b or01b l0 vdd vss pi_nand3
Xl1 f2b f1b and01b l1 vdd vss pi_nand3
Xl2 f1b or01b f2b l2 vdd vss pi_oai21
Xl3 f1b and01b f2b l3 vdd vss pi_oai21
Xl4 f1b or01b f2b l4 vdd vss pi_aoi21
Xl5 f1b and01b f2b l5 vdd vss pi_aoi21
Xl6 f2b f1b or01b l6 vdd vss pi_nor3
Xl7 f2b f1b and01b l7 vdd vss pi_nor3

* CELL SELECTS
* Each select is the column line while its row is current, and is pulled to the rail
* otherwise. The select node and the cell switches filter decoder hazards of a few tens
* of ps, well below the step at the output.
Xsel0 l0 e0 e0b t0 vdd vss pi_row_first
Xsel1 l1 e0 e0b t1 vdd vss pi_row_first
Xsel2 l2 e0 e0b t2 vdd vss pi_row_first
Xsel3 l3 e0 e0b t3 vdd vss pi_row_first
Xsel4 l4 e0 e0b t4 vdd vss pi_row_first
Xsel5 l5 e0 e0b t5 vdd vss pi_row_first
Xsel6 l6 e0 e0b t6 vdd vss pi_row_first
Xsel7 l7 e0 e0b t7 vdd vss pi_row_first
Xsel8 l0 e1 e1b t8 f4b e0 vdd vss pi_row_mid
Xsel9 l1 e1 e1b t9 f4b e0 vdd vss pi_row_mid
Xsel10 l2 e1 e1b t10 f4b e0 vdd vss pi_row_mid
Xsel11 l3 e1 e1b t11 f4b e0 vdd vss pi_row_mid
Xsel12 l4 e1 e1b t12 f4b e0 vdd vss pi_row_mid
Xsel13 l5 e1 e1b t13 f4b e0 vdd vss pi_row_mid
Xsel14 l6 e1 e1b t14 f4b e0 vdd vss pi_row_mid
Xsel15 l7 e1 e1b t15 f4b e0 vdd vss pi_row_mid
Xsel16 l0 e2 e2b t16 e3b f4b vdd vss pi_row_mid
Xsel17 l1 e2 e2b t17 e3b f4b vdd vss pi_row_mid
Xsel18 l2 e2 e2b t18 e3b f4b vdd vss pi_row_mid
Xsel19 l3 e2 e2b t19 e3b f4b vdd vss pi_row_mid
Xsel20 l4 e2 e2b t20 e3b f4b vdd vss pi_row_mid
Xsel21 l5 e2 e2b t21 e3b f4b vdd vss pi_row_mid
Xsel22 l6 e2 e2b t22 e3b f4b vdd vss pi_row_mid
Xsel23 l7 e2 e2b t23 e3b f4b vdd vss pi_row_mid
Xsel24 l0 e3 e3b t24 vdd vss pi_row_last
Xsel25 l1 e3 e3b t25 vdd vss pi_row_last
Xsel26 l2 e3 e3b t26 vdd vss pi_row_last
Xsel27 l3 e3 e3b t27 vdd vss pi_row_last
Xsel28 l4 e3 e3b t28 vdd vss pi_row_last
Xsel29 l5 e3 e3b t29 vdd vss pi_row_last
Xsel30 l6 e3 e3b t30 vdd vss pi_row_last
Xsel31 l7 e3 e3b t31 vdd vss pi_row_last
Xtb0 t0 tb0 vdd vss pi_inv
Xtb1 t1 tb1 vdd vss pi_inv
Xtb2 t2 tb2 vdd vss pi_inv
Xtb3 t3 tb3 vdd vss pi_inv
Xtb4 t4 tb4 vdd vss pi_inv
Xtb5 t5 tb5 vdd vss pi_inv
Xtb6 t6 tb6 vdd vss pi_inv
Xtb7 t7 tb7 vdd vss pi_inv
Xtb8 t8 tb8 vdd vss pi_inv
Xtb9 t9 tb9 vdd vss pi_inv
Xtb10 t10 tb10 vdd vss pi_inv
Xtb11 t11 tb11 vdd vss pi_inv
Xtb12 t12 tb12 vdd vss pi_inv
Xtb13 t13 tb13 vdd vss pi_inv
Xtb14 t14 tb14 vdd vss pi_inv
Xtb15 t15 tb15 vdd vss pi_inv
Xtb16 t16 tb16 vdd vss pi_inv
Xtb17 t17 tb17 vdd vss pi_inv
Xtb18 t18 tb18 vdd vss pi_inv
Xtb19 t19 tb19 vdd vss pi_inv
Xtb20 t20 tb20 vdd vss pi_inv
Xtb21 t21 tb21 vdd vss pi_inv
Xtb22 t22 tb22 vdd vss pi_inv
Xtb23 t23 tb23 vdd vss pi_inv
Xtb24 t24 tb24 vdd vss pi_inv
Xtb25 t25 tb25 vdd vss pi_inv
Xtb26 t26 tb26 vdd vss pi_inv
Xtb27 t27 tb27 vdd vss pi_inv
Xtb28 t28 tb28 vdd vss pi_inv
Xtb29 t29 tb29 vdd vss pi_inv
Xtb30 t30 tb30 vdd vss pi_inv
Xtb31 t31 tb31 vdd vss pi_inv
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

.subckt pi_core fi_p fi_n fq_p fq_n x y xpos xneg ypos yneg m_p m_n nb vdd vss
* polarity switches
XMxp tip xpos x vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ triode, under 40 mV at the full 0.45 mA with VGS near 1 V
XMxn tin xneg x vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Mxp
XMyp tqp ypos y vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Mxp
XMyn tqn yneg y vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Mxp
* tail bleeds
* Each pair keeps about 2 uA while its switch is open, so its source does not float up
* between quadrants. Without them the first step after a quadrant boundary read 13 ps short
* at slow. The bleeds of the + and - pairs cancel at the output.
XMb_ip tip nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 2 uA, 9.5 uA/um as Mref (nfet_01v8, tt) at twice the length
XMb_in tin nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as Mb_ip
XMb_qp tqp nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as Mb_ip
XMb_qn tqn nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as Mb_ip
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
.ends

.subckt pi_buffer in_p in_n out_p out_n nb vdd vss
XM1 out_n in_p tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 8.5 at L 0.15, 41.5 uA/um balanced (nfet_01v8_lvt, tt)
XM2 out_p in_n tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as M1
XMtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 0.3 mA, 15 times Mref at 9.5 uA/um (nfet_01v8, tt)
XRl_p vdd out_p vss sky130_fd_pr__res_high_po_1p41 l=5.8 $ 1.67 kohm, 0.5 V swing a side
XRl_n vdd out_n vss sky130_fd_pr__res_high_po_1p41 l=5.8 $ as XRl_p
.ends

* LOGIC
.subckt pi_inv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet, rise and fall within 7 ps (inverter Wn 0.42, tt)
.ends

.subckt pi_nand a b y vdd vss
XMn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stacked pair at 1.5 times the inverter to match its pull-down
XMn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as Mn1
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet, rise and fall within 7 ps (inverter Wn 0.42, tt)
XMp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as Mp1
.ends

.subckt pi_nor a b y vdd vss
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as Mn1
XMp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stacked pair at 1.5 times the inverter to match its pull-up
XMp2 y b p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as Mp1
.ends

.subckt pi_nand3 a b c y vdd vss
XMn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three at twice the inverter
XMn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as Mn1
XMn3 n2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as Mn1
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet, rise and fall within 7 ps (inverter Wn 0.42, tt)
XMp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as Mp1
XMp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as Mp1
.ends

.subckt pi_nor3 a b c y vdd vss
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as Mn1
XMn3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as Mn1
XMp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ stack of three at twice the inverter pull-up
XMp2 p2 b p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as Mp1
XMp3 y c p2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as Mp1
.ends

.subckt pi_oai21 a b c y vdd vss
* y = !((a | b) & c)
XMn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stacked pair at 1.5 times the inverter to match its pull-down
XMn2 y b n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as Mn1
XMn3 n1 c vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as Mn1
XMp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stacked pair at 1.5 times the inverter to match its pull-up
XMp2 y b p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as Mp1
XMp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet, single device (inverter Wn 0.42, tt)
.ends

.subckt pi_aoi21 a b c y vdd vss
* y = !((a & b) | c)
XMn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stacked pair at 1.5 times the inverter to match its pull-down
XMn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as Mn1
XMn3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
XMp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stacked pair at 1.5 times the inverter to match its pull-up
XMp2 p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as Mp1
XMp3 y c p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as Mp1
.ends

.subckt pi_xor a ab b bb y vdd vss
XMn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stacked pair at 1.5 times the inverter to match its pull-down
XMn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as Mn1
XMn3 y ab n2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as Mn1
XMn4 n2 bb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as Mn1
XMp1 p1 ab vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stacked pair at 1.5 times the inverter to match its pull-up
XMp2 y b p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as Mp1
XMp3 p2 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as Mp1
XMp4 y bb p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as Mp1
.ends

.subckt pi_dff d ck ckb q vdd vss
* C2MOS without keepers. The clock runs without pause, so q floats for at most half a period.
XMp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair at twice the nfet (inverter Wn 0.42, tt)
XMp2 a ck n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as Mp1
XMn2 a ckb n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 27 ps at fanout 1 (inverter Wn 0.42, tt)
XMn1 n2 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as Mn2
XMp3 n3 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as Mp1
XMp4 q ckb n3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as Mp1
XMn4 q ck n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as Mn2
XMn3 n4 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as Mn2
.ends

.subckt pi_dffb d ck ckb q qb vdd vss
X1 d ck ckb q vdd vss pi_dff
XMn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 47 ps fall at fanout 4 (inverter Wn 0.84, tt), up to 16 select pull-up and pull-down gates
XMp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet (inverter Wn 0.84, tt)
.ends

.subckt pi_row_first l e eb t vdd vss
XMtn l e t vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pass gate into the select inverter and two 1 um switch gates, about 8 fF
XMtp l eb t vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as Mtn
XMu t e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as Mtn
.ends

.subckt pi_row_mid l e eb t up_b down vdd vss
XMtn l e t vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pass gate into the select inverter and two 1 um switch gates, about 8 fF
XMtp l eb t vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as Mtn
XMu t up_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as Mtn
XMd t down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, matches the pull-up
.ends

.subckt pi_row_last l e eb t vdd vss
XMtn l e t vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pass gate into the select inverter and two 1 um switch gates, about 8 fF
XMtp l eb t vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as Mtn
XMd t eb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic width, 57 ps rise at fanout 4 (inverter Wn 0.42, tt)
.ends
