* FLIP-FLOP
* C2MOS master-slave flop without keepers, rising edge of ck. Swap ck and ckb
* at the instance for a falling-edge flop. Both latches are dynamic, which is
* safe in the shift and word registers because their clocks run continuously.
.subckt deser5_ff d q ck ckb vdd vss

* master, open while ck is low
Xmp1 mp d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn as in the inverter row (inverter_tt, wn 0.42)
Xmp2 m ck mp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock device, same width as its data device
Xmn2 m ckb mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width clock device
Xmn1 mn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one slave gate pair, 27 ps at fanout 1 before stacking (inverter_tt, wn 0.42)

* slave, open while ck is high
Xsp1 sp m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn (inverter_tt, wn 0.42)
Xsp2 q ckb sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock device, same width as its data device
Xsn2 q ck sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width clock device
Xsn1 sn m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, q drives one gate pair and 2 fF, 40 ps at slow before stacking (inverter_slow, wn 0.42, fanout 1)
.ends deser5_ff

* KEPT FLIP-FLOP
* Inverting C2MOS flop whose slave node k is held by a weak keeper. The load
* register holds for a whole word, and a floating slave lost 235 mV of it at
* ff, 1.89 V and 95 C.
.subckt deser5_keep d q ck ckb vdd vss

* master, open while ck is low
Xmp1 mp d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as deser5_ff
Xmp2 m ck mp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as deser5_ff
Xmn2 m ckb mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as deser5_ff
Xmn1 mn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as deser5_ff

* slave, open while ck is high
Xsp1 sp m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, about 60 uA at tt, several times either keeper device (pfet_01v8_tt, L 0.15 um, 144 uA/um)
Xsp2 k ckb sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock device, same width as its data device
Xsn2 k ck sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width clock device
Xsn1 sn m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of two, about 90 uA at tt (nfet_01v8_tt, L 0.15 um, 432 uA/um)

* output inverter and keeper
Xqn q k vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate pair, the keeper and 2 fF (inverter_tt, wn 0.42)
Xqp q k vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn
Xkn k q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, about 12 uA at tt, a fifth of the slave pfet stack (nfet_01v8_tt, L 1 um, 119 uA/um, scaled to L 4 um)
Xkp k q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, about 9 uA at tt, a tenth of the slave nfet stack (pfet_01v8_tt, L 1 um, 22 uA/um)
.ends deser5_keep

* DESERIALISER
.subckt deser5 d clk ld wclk q0 q1 q2 q3 q4 vdd vss

* clock buffers
Xcbn ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ five flops, the latch, the next stage and 9 fF of route, 21 fF, near fanout 6, about 80 ps at slow (inverter_slow, wn 0.84)
Xcbp ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Xcin cki ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ five flops, the latch and 9 fF of route, 18 fF, near fanout 6, about 80 ps at slow (inverter_slow, wn 0.84)
Xcip cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Cw_ckb ckb vss 9f $ 60 um
Cw_cki cki vss 9f $ 60 um
Xwbn wckb wclk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ five flops, the next stage and 6 fF of route, 17 fF, near fanout 5 (inverter_slow, wn 0.84)
Xwbp wckb wclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Xwin wcki wckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ five flops and 6 fF of route, 14 fF, near fanout 4 (inverter_slow, wn 0.84)
Xwip wcki wckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Cw_wckb wckb vss 6f $ 40 um
Cw_wcki wcki vss 6f $ 40 um

* SHIFT REGISTER
* Shift on the falling edge of clk, in the middle of the slicer's 3.2 ns
* output window, because the slicer output moves 100 to 300 ps after the rise.
Xs0 d s0 ckb cki vdd vss deser5_ff
Xs1 s0 s1 ckb cki vdd vss deser5_ff
Xs2 s1 s2 ckb cki vdd vss deser5_ff
Xs3 s2 s3 ckb cki vdd vss deser5_ff
Xs4 s3 s4 ckb cki vdd vss deser5_ff

* LOAD CLOCK GATE
* ld is latched while clk is low, so gck is either one whole high phase of
* clk or nothing. ld edges that fall inside a high phase make no runt pulse.
* The gate takes clk from the port, ahead of the shift clocks, so the load
* slave is shut before the next bit reaches the load master.
Xlp1 lp ld vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn (inverter_tt, wn 0.42)
Xlp2 ldb cki lp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock device, same width as its data device
Xln2 ldb ckb ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width clock device
Xln1 ln ld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate pair, 1.6 fF on the ld route (inverter_tt, wn 0.42)
Xenn en ldb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate input of 4 fF, near fanout 3 (inverter_tt, wn 0.42)
Xenp en ldb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn

Xgn1 gckb clk gn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, each twice the nfet of the wn 0.84 row (inverter_slow, wn 0.84)
Xgn2 gn en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, each twice the nfet of the wn 0.84 row (inverter_slow, wn 0.84)
Xgp1 gckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ five flops, the next stage and 6 fF of route, 20 fF, near fanout 6 (inverter_slow, wn 0.84)
Xgp2 gckb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as Xgp1
Xgcn gck gckb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ five flops and 6 fF of route, 14 fF, near fanout 2, so the slave shuts within one short stage (inverter_slow, wn 1.68)
Xgcp gck gckb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ Wp = 2 Wn
Cw_gck gck vss 6f $ 40 um
Cw_gckb gckb vss 6f $ 40 um

* LOAD REGISTER
* The oldest bit (s4) goes to q0. The kept flops invert, so the word register
* carries the inverted bit and the output inverters restore it.
Xl0 s4 l0 gck gckb vdd vss deser5_keep
Xl1 s3 l1 gck gckb vdd vss deser5_keep
Xl2 s2 l2 gck gckb vdd vss deser5_keep
Xl3 s1 l3 gck gckb vdd vss deser5_keep
Xl4 s0 l4 gck gckb vdd vss deser5_keep

* WORD REGISTER
Xw0 l0 w0 wcki wckb vdd vss deser5_ff
Xw1 l1 w1 wcki wckb vdd vss deser5_ff
Xw2 l2 w2 wcki wckb vdd vss deser5_ff
Xw3 l3 w3 wcki wckb vdd vss deser5_ff
Xw4 l4 w4 wcki wckb vdd vss deser5_ff

* OUTPUT INVERTERS
Xo0n q0 w0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 100 um of route and a logic input, 17 fF, near fanout 5 (inverter_slow, wn 0.84)
Xo0p q0 w0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Xo1n q1 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as q0
Xo1p q1 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Xo2n q2 w2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as q0
Xo2p q2 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Xo3n q3 w3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as q0
Xo3p q3 w3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Xo4n q4 w4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as q0
Xo4p q4 w4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
.ends deser5
