* FLIP-FLOP
* Static transmission-gate master-slave flop, rising edge of ck. Swap ck and
* ckb at the instance for a falling-edge flop.
.subckt deser5_dff d q ck ckb vdd vss

* master, open while ck is low
Xmtn d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width pass gate, passes a full 0
Xmtp d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, the nfet alone crosses the trip point
Xmin mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 27 ps at fanout 1 (inverter_tt, wn 0.42)
Xmip mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn as in the table row
Xmkn1 m ck mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width keeper, off while the pass gate is on
Xmkn2 mkn mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width keeper
Xmkp1 m ckb mkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width keeper
Xmkp2 mkp mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width keeper

* slave, open while ck is high
Xstn mb ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width pass gate
Xstp mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width pass gate
Xsin q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, q drives at most 2 gates and 5 fF, 40 ps at slow (inverter_slow, wn 0.42, fanout 1)
Xsip q s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn as in the table row
Xskn1 s ckb skn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width keeper
Xskn2 skn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width keeper
Xskp1 s ck skp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width keeper
Xskp2 skp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width keeper
.ends deser5_dff

* DESERIALISER
.subckt deser5 d clk ld wclk q0 q1 q2 q3 q4 vdd vss

* input buffers
Xdbn db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 1.6 fF on the slicer output (inverter_tt, wn 0.42)
Xdbp db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn
Xdin di db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flop input
Xdip di db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn
Xlbn ldb ld vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ five select gates, 6 fF of route and the next stage, 13 fF, fanout 4 (inverter_tt, wn 0.84)
Xlbp ldb ld vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Xlin ldi ldb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ five select gates and 6 fF of route
Xlip ldi ldb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Cw_ldb ldb vss 6f $ 40 um
Cw_ldi ldi vss 6f $ 40 um

* clock buffers
Xcbn ckb clk vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ten flops, 14 fF of route and the next stage, 41 fF, fanout 6, about 80 ps at slow (inverter_slow, wn 1.68)
Xcbp ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ Wp = 2 Wn
Xcin cki ckb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ten flops and 14 fF of route, 35 fF
Xcip cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ Wp = 2 Wn
Cw_ckb ckb vss 14f $ 90 um
Cw_cki cki vss 14f $ 90 um
Xwbn wckb wclk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ five flops, 6 fF of route and the next stage, 20 fF, fanout 6 (inverter_slow, wn 0.84)
Xwbp wckb wclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Xwin wcki wckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ five flops and 6 fF of route
Xwip wcki wckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Cw_wckb wckb vss 6f $ 40 um
Cw_wcki wcki vss 6f $ 40 um

* SHIFT REGISTER
* Shift on the falling edge of clk, in the middle of the slicer's 3.2 ns
* output window, because the slicer output moves 100 to 300 ps after the rise.
Xs0 di s0 ckb cki vdd vss deser5_dff
Xs1 s0 s1 ckb cki vdd vss deser5_dff
Xs2 s1 s2 ckb cki vdd vss deser5_dff
Xs3 s2 s3 ckb cki vdd vss deser5_dff
Xs4 s3 s4 ckb cki vdd vss deser5_dff

* LOAD REGISTER
* The oldest bit (s4) goes to q0.
Xm0an s4 ldi x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width select gate
Xm0ap s4 ldb x0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width select gate
Xm0bn l0 ldb x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width hold gate
Xm0bp l0 ldi x0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width hold gate
Xl0 x0 l0 cki ckb vdd vss deser5_dff
Xm1an s3 ldi x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width select gate
Xm1ap s3 ldb x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width select gate
Xm1bn l1 ldb x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width hold gate
Xm1bp l1 ldi x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width hold gate
Xl1 x1 l1 cki ckb vdd vss deser5_dff
Xm2an s2 ldi x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width select gate
Xm2ap s2 ldb x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width select gate
Xm2bn l2 ldb x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width hold gate
Xm2bp l2 ldi x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width hold gate
Xl2 x2 l2 cki ckb vdd vss deser5_dff
Xm3an s1 ldi x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width select gate
Xm3ap s1 ldb x3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width select gate
Xm3bn l3 ldb x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width hold gate
Xm3bp l3 ldi x3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width hold gate
Xl3 x3 l3 cki ckb vdd vss deser5_dff
Xm4an s0 ldi x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width select gate
Xm4ap s0 ldb x4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width select gate
Xm4bn l4 ldb x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width hold gate
Xm4bp l4 ldi x4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width hold gate
Xl4 x4 l4 cki ckb vdd vss deser5_dff

* WORD REGISTER
Xw0 l0 w0 wcki wckb vdd vss deser5_dff
Xw1 l1 w1 wcki wckb vdd vss deser5_dff
Xw2 l2 w2 wcki wckb vdd vss deser5_dff
Xw3 l3 w3 wcki wckb vdd vss deser5_dff
Xw4 l4 w4 wcki wckb vdd vss deser5_dff

* OUTPUT BUFFERS
Xo0an o0 w0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate pair
Xo0ap o0 w0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn
Xo0bn q0 o0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 100 um of route and a logic input, 17 fF, near fanout 5 (inverter_slow, wn 0.84)
Xo0bp q0 o0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Xo1an o1 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate pair
Xo1ap o1 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn
Xo1bn q1 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 100 um of route and a logic input, 17 fF, near fanout 5 (inverter_slow, wn 0.84)
Xo1bp q1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Xo2an o2 w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate pair
Xo2ap o2 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn
Xo2bn q2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 100 um of route and a logic input, 17 fF, near fanout 5 (inverter_slow, wn 0.84)
Xo2bp q2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Xo3an o3 w3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate pair
Xo3ap o3 w3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn
Xo3bn q3 o3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 100 um of route and a logic input, 17 fF, near fanout 5 (inverter_slow, wn 0.84)
Xo3bp q3 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Xo4an o4 w4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate pair
Xo4ap o4 w4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn
Xo4bn q4 o4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 100 um of route and a logic input, 17 fF, near fanout 5 (inverter_slow, wn 0.84)
Xo4bp q4 o4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
.ends deser5
