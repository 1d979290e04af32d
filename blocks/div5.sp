* FLIP-FLOP
* C2MOS master-slave flop without keepers, rising edge of ck. Swap ck and ckb
* at the instance for a falling-edge flop. Both latches are dynamic, which is
* safe only because p0 runs continuously.
.subckt div5_ff d q ck ckb vdd vss

* master, open while ck is low
Xmp1 mp d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn as in the inverter row (inverter_tt, wn 0.42)
Xmp2 m ck mp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock device, same width as its data device
Xmn2 m ckb mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width clock device
Xmn1 mn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one slave gate pair, 27 ps at fanout 1 before stacking (inverter_tt, wn 0.42)

* slave, open while ck is high
Xsp1 sp m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn (inverter_tt, wn 0.42)
Xsp2 q ckb sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock device, same width as its data device
Xsn2 q ck sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width clock device
Xsn1 sn m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, q drives at most 3 gate pairs and 5 fF, about 60 ps at slow before stacking (inverter_slow, wn 0.42, fanout 4)
.ends div5_ff

* DIVIDER
.subckt div5 ck wclk ld0 ld1 ld2 ld3 vdd vss

* clock buffer
Xcbn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.6 fF on p0 (inverter_tt, wn 0.42)
Xcbp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn
Xcin cki ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four flops and 4.5 fF, near fanout 4, 57 ps (inverter_tt, wn 0.84)
Xcip cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Cw_ckb ckb vss 4.5f $ 30 um
Cw_cki cki vss 4.5f $ 30 um

* STATE RING
* q0 takes nor(q1, q2), so the ring walks 000 100 110 011 001. The unused
* states 010, 101 and 111 reach 001 or 011 within two clocks.
Xnrp1 nra q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, each twice an inverter pfet
Xnrp2 d0 q2 nra vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, each twice an inverter pfet
Xnrn1 d0 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flop input (inverter_tt, wn 0.42)
Xnrn2 d0 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

Xq0 d0 q0 cki ckb vdd vss div5_ff
Xq1 q0 q1 cki ckb vdd vss div5_ff
Xq2 q1 q2 cki ckb vdd vss div5_ff

* LOAD ENABLES
* ld0 is state 100 and ld3 is state 110. ld1 and ld2 are ld0 moved to the
* falling edge of ck, because sck1 rises with p0 and would race a state edge.
Xnq1n nq1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate pair (inverter_tt, wn 0.42)
Xnq1p nq1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn

Xa0n1 a0 q0 a0s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, each twice an inverter nfet
Xa0n2 a0s nq1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, each twice an inverter nfet
Xa0p1 a0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as an inverter pfet of wn 0.42
Xa0p2 a0 nq1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as an inverter pfet of wn 0.42
Xl0n ld0 a0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 150 um of route, two deser5 inputs and a flop, 32 fF, near fanout 5, 65 ps (inverter_slow, wn 1.68)
Xl0p ld0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ Wp = 2 Wn

Xa3n1 a3 q0 a3s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, each twice an inverter nfet
Xa3n2 a3s q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, each twice an inverter nfet
Xa3p1 a3 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as an inverter pfet of wn 0.42
Xa3p2 a3 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as an inverter pfet of wn 0.42
Xl3n ld3 a3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 150 um of route and a deser5 input, 25 fF, near fanout 4 (inverter_slow, wn 1.68)
Xl3p ld3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ Wp = 2 Wn

Xr12 ld0 r12 ckb cki vdd vss div5_ff
Xr12bn r12b r12 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two ld drivers, 13 fF, fanout 4 (inverter_tt, wn 0.84)
Xr12bp r12b r12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Xl1n ld1 r12b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the ld3 driver
Xl1p ld1 r12b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ Wp = 2 Wn
Xl2n ld2 r12b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the ld3 driver
Xl2p ld2 r12b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ Wp = 2 Wn

* WORD CLOCK
* wclk is the inverse of q2 and rises on entry to state 000, half a word after
* the last load.
Xw1n w1 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, first of a taper of three (inverter_tt, wn 0.42)
Xw1p w1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wp = 2 Wn
Xw2n w2 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ taper step of two, fanout 2 (inverter_tt, wn 0.84)
Xw2p w2 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Wp = 2 Wn
Xw3n wclk w2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ five deser5 inputs, the logic clock root and 300 um of route, 66 fF, fanout 10, about 110 ps at slow (inverter_slow, wn 1.68, fanout 4 scaled)
Xw3p wclk w2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ Wp = 2 Wn
.ends div5
