.subckt ckbuf oi_p oi_n oq_p oq_n p0 p1 p2 p3 sck0 sck1 sck2 sck3 vdd vss

* INPUT BIAS
XRb1 vdd vb vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ about 220 kohm, vb near vdd/2
XRb2 vb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ as XRb1
XCb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, holds vb against the gate kicks
Cw_vb vb vss 15f $ 100 um

* PHASES
* sck(k+1) is split from the chain of p(k) after its second inverter.
Xpair_i oi_p oi_n p0 sck1 p2 sck3 vb vdd vss ckbuf_pair
Xpair_q oq_p oq_n p1 sck2 p3 sck0 vb vdd vss ckbuf_pair
.ends ckbuf

.subckt ckbuf_pair in_p in_n out_a sck_a out_b sck_b vb vdd vss
* The CML pair is AC coupled onto vb, so the comparators see only the differential
* clock and switch at its crossing at every corner.
XC_p in_p g_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF against about 8 fF of gates, 0.85 of the swing passes
XC_n in_n g_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as XC_p
XR_p vb g_p vss sky130_fd_pr__res_xhigh_po_0p35 l=7.5 $ about 55 kohm, RC near 3 ns so that start-up settles within 15 ns
XR_n vb g_n vss sky130_fd_pr__res_xhigh_po_0p35 l=7.5 $ as XR_p
Xcmp_a g_p g_n out_a sck_a vdd vss ckbuf_chain
Xcmp_b g_n g_p out_b sck_b vdd vss ckbuf_chain
.ends ckbuf_pair

.subckt ckbuf_chain in_p in_n out sck vdd vss

* COMPARATOR
XM1 d1 in_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID near 10 at 25 uA/um (nfet_01v8, tt), full switch on 0.4 V
XM2 x in_n tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as M1
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, 1.5 V of output swing
XM4 x d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as M3
XRt tail vss vss sky130_fd_pr__res_high_po_0p69 l=4 $ 2.5 kohm, about 120 uA with the gates at vb

* PHASE OUTPUT
XMn1 a x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 25 ps at fanout 1, 47 ps fall at fanout 4 (inverter Wn 0.84, tt)
XMp1 a x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet (inverter Wn 0.84, tt)
XMn2 b a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 25 ps at fanout 1, 47 ps fall at fanout 4 (inverter Wn 0.84, tt)
XMp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet (inverter Wn 0.84, tt)
XMn3 c b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 25 ps at fanout 1, 47 ps fall at fanout 4 (inverter Wn 0.84, tt)
XMp3 c b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet (inverter Wn 0.84, tt)
XMn4 out c vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ fanout near 4 into 35 fF of load and route (inverter, tt)
XMp4 out c vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ twice the nfet (inverter, tt)

* SLICER CLOCK
XMn5 e b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 25 ps at fanout 1, 47 ps fall at fanout 4 (inverter Wn 0.84, tt)
XMp5 e b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet (inverter Wn 0.84, tt)
XMn6 sck e vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ 43 ps fall at fanout 4 (inverter Wn 3.36, tt), sized for the 55 fF of sck0 and kept on all four
XMp6 sck e vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ twice the nfet, 55 ps rise at fanout 4 (inverter Wn 3.36, tt)
.ends ckbuf_chain
