.subckt ckbuf oi_p oi_n oq_p oq_n p0 p1 p2 p3 sck0 sck1 sck2 sck3 esck vdd vss

* INPUT BIAS
* The off clamps put drain junctions to both rails on vb. A divider of xhigh_po alone let
* source stepping settle vb at -185 V, which the resistor's voltage term allows.
XRb1 vdd vb vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ about 220 kohm, vb near vdd/2
XRb2 vb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ as XRb1
XMcn vb vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off, its drain junction holds vb above vss - 0.6 V
XMcp vb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off, its drain junction holds vb below vdd + 0.6 V
XCb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, holds vb against the gate kicks
Cw_vb vb vss 15f $ 100 um

* PHASES
* sck(k+1) and esck are split from the chain of p(k) right after its comparator.
Xpair_i oi_p oi_n p0 sck1 spare1 p2 sck3 spare3 vb vdd vss ckbuf_pair
Xpair_q oq_p oq_n p1 sck2 spare2 p3 sck0 esck vb vdd vss ckbuf_pair
.ends ckbuf

.subckt ckbuf_pair in_p in_n out_a sck_a esck_a out_b sck_b esck_b vb vdd vss
* The CML pair is AC coupled onto vb, so the comparators see only the differential
* clock and switch at its crossing at every corner. A code jump leaves a differential
* offset on g_p and g_n that skews p(k) against p(k+2) until the coupling recovers, so
* the coupling time constant is kept short (55 kohm left 10 ps after 20 ns).
XC_p in_p g_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF against about 8 fF of gates, 0.85 of the swing passes
XC_n in_n g_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as XC_p
XR_p vb g_p vss sky130_fd_pr__res_high_po_0p35 l=14 $ about 15 kohm, RC near 0.9 ns, 30 degrees of lead at 312.5 MHz
XR_n vb g_n vss sky130_fd_pr__res_high_po_0p35 l=14 $ as XR_p
Xcmp_a g_p g_n out_a sck_a esck_a a_a c_a vdd vss ckbuf_chain
Xcmp_b g_n g_p out_b sck_b esck_b a_b c_b vdd vss ckbuf_chain

* EDGE SHARING
* The two chains of a pair carry complementary phases. Weak cross-coupled inverters tie
* their inner nodes, so a rise in one chain and the fall in the other cross together and
* a load or delay difference between the chains is split between both edges.
Xx_a1 a_a a_b vdd vss ckbuf_weak
Xx_a2 a_b a_a vdd vss ckbuf_weak
Xx_c1 c_a c_b vdd vss ckbuf_weak
Xx_c2 c_b c_a vdd vss ckbuf_weak
.ends ckbuf_pair

.subckt ckbuf_weak a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about a quarter of the 0.84 um chain inverter it fights (inverter Wn 0.42, tt, at twice L)
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet
.ends ckbuf_weak

.subckt ckbuf_chain in_p in_n out sck esck a c vdd vss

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

* SLICER CLOCKS
* Two inverters from x against four for the phase, so the slicer fires well before the
* slice it reads from reopens. Every chain carries the second driver, so the four x nodes
* see equal loads, and one of them clocks the error slicer.
XMn5 s x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fanout near 6 into two drivers, 47 ps fall at fanout 4 (inverter Wn 0.84, tt)
XMp5 s x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet (inverter Wn 0.84, tt)
XMn6 sck s vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ one slicer (about 25 fF of clock gates) and the deserialiser clock, fanout near 3 (inverter, tt)
XMp6 sck s vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ twice the nfet (inverter, tt)
XMn7 esck s vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ as Mn6, for the error slicer
XMp7 esck s vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ as Mp6
.ends ckbuf_chain
