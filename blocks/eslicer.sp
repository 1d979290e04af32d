.subckt eslicer in_p in_n clk out_p out_n t0 t1 t2 t3 t4 t5 d0 d1 d2 d3 d4 d5 ds vdd vss

* TAIL AND INPUT PAIR
XMtail cs clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ clock switch, 432 uA/um at VGS 1.8 V, L 0.15 (nfet_01v8, tt), pulls cs down within 30 ps
XMin_p dp in_p cs vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ gm/ID 8 at VGS 0.8 V, L 0.25, 28 uA/um (nfet_01v8_lvt, tt), WL of 1.5 um2 for 4.5 mV sigma Vth
XMin_n dn in_n cs vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ copy of XMin_p

* KICKBACK NEUTRALISATION
* Half-width dummies of the input pair, gate on one input and channel on the other
* side's integration node. Their capacitance follows the input device's Cgd through
* saturation and triode, so the differential kick at the summer output cancels.
XMnt_p dn in_p dn vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ half of XMin_p, same L so Cgd tracks
XMnt_n dp in_n dp vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ copy of XMnt_p

* LATCH
XMln_p xp xn dp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gm/ID 3 at VGS 1.2 V, 152 uA/um (nfet_01v8, tt), regeneration near 25 ps
XMln_n xn xp dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of XMln_p
XMlp_p xp xn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gm/ID 3.4 at VGS 1.2 V, 44 uA/um (pfet_01v8, tt), restores the winning side
XMlp_n xn xp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of XMlp_p

* PRECHARGE
XMrx_p xp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 144 uA/um at VGS 1.8 V (pfet_01v8, tt), resets xp within the 1.6 ns low phase
XMrx_n xn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMrx_p
XMrd_p dp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 144 uA/um at VGS 1.8 V (pfet_01v8, tt), recharges dp and the whole capacitor array from vss within 1 ns
XMrd_n dn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ copy of XMrd_p

* TRIM CAPACITORS
* A unit is on (inverted, 2.16 fF) with its channel at vss and off with its channel
* at vdd. Code c leaves 65.6 - c units on at dp against 32 fixed units at dn, and a
* higher code moves the threshold negative. A ratio of capacitances reaches further
* below mid-code than above it, so 1.6 extra fixed units at dp centre the range.
XMcp0 sp0 dp sp0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ unit, Cgg 1.35 fF/um from gm/ID 1.15 and ft 59 GHz at VGS 1.8 V, L 0.15 (nfet_01v8, tt), about 2.0 mV a step and +-62 mV at ss, 1.71 V and -20 C, where the step is smallest
XMcp1 sp1 dp sp1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=2 mult=2 $ 2 units
XMcp2 sp2 dp sp2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=4 mult=4 $ 4 units
XMcp3 sp3 dp sp3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=8 mult=8 $ 8 units
XMcp4 sp4 dp sp4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=16 mult=16 $ 16 units
XMcp5 sp5 dp sp5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=32 mult=32 $ 32 units
XMcpx vss dp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=2 mult=2 $ 2 units, always on, with XMcpy centre the range
XMcpy vss dp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.96 nf=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ 0.6 of a unit, always on: both ends reach 62 mV at ss, 1.71 V and -20 C (a whole third unit leaves the negative end at 60.0 mV)
XMcn0 sn0 dn sn0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ dummy of XMcp0, off
XMcn1 sn1 dn sn1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=2 mult=2 $ dummy of XMcp1, off
XMcn2 sn2 dn sn2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=4 mult=4 $ dummy of XMcp2, off
XMcn3 sn3 dn sn3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=8 mult=8 $ dummy of XMcp3, off
XMcn4 sn4 dn sn4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=16 mult=16 $ dummy of XMcp4, off
XMcn5 sn5 dn sn5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=32 mult=32 $ dummy of XMcp5, on
XMcnx vdd dn vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ dummy of one XMcpx unit, off; the other fixed units on dp have none, their offset is part of what the trim centres

* TRIM DRIVERS
* Each driver scales with its bit. A small driver lets dp drag the channel node of
* a large bit along, which reversed the step at code 32.
XMti0_n tb0 t0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 1.6 fF on the code line (inverter table, tt)
XMti0_p tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMti1_n tb1 t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMti0_n
XMti1_p tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMti0_p
XMti2_n tb2 t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMti0_n
XMti2_p tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMti0_p
XMti3_n tb3 t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMti0_n
XMti3_p tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMti0_p
XMti4_n tb4 t4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMti0_n
XMti4_p tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMti0_p
XMti5_n tb5 t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMti0_n
XMti5_p tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMti0_p
XMtp0_n sp0 tb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum per unit, 27 ps into fanout 1 (inverter table, tt)
XMtp0_p sp0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMtp1_n sp1 tb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ 2 units, one per capacitor unit
XMtp1_p sp1 tb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 mult=2 $ 2 units
XMtp2_n sp2 tb2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ 4 units, one per capacitor unit
XMtp2_p sp2 tb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 $ 4 units
XMtp3_n sp3 tb3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ 8 units, one per capacitor unit
XMtp3_p sp3 tb3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8 mult=8 $ 8 units
XMtp4_n sp4 tb4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ 16 units, one per capacitor unit
XMtp4_p sp4 tb4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16 mult=16 $ 16 units
XMtp5_n sp5 tb5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ 32 units, one per capacitor unit
XMtp5_p sp5 tb5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32 mult=32 $ 32 units
XMtn0_n sn0 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy of XMtp0_n
XMtn0_p sn0 vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy of XMtp0_p
XMtn1_n sn1 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ dummy of XMtp1_n
XMtn1_p sn1 vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 mult=2 $ dummy of XMtp1_p
XMtn2_n sn2 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ dummy of XMtp2_n
XMtn2_p sn2 vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 $ dummy of XMtp2_p
XMtn3_n sn3 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ dummy of XMtp3_n
XMtn3_p sn3 vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8 mult=8 $ dummy of XMtp3_p
XMtn4_n sn4 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ dummy of XMtp4_n
XMtn4_p sn4 vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16 mult=16 $ dummy of XMtp4_p
XMtn5_n sn5 vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ dummy of XMtp5_n
XMtn5_p sn5 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32 mult=32 $ dummy of XMtp5_p

* INPUT COMMON MODE
* The switched units pull vcm_in down through their Cgs as cs falls. Without the
* capacitor the top code gave a smaller threshold than code 32.
XRcm_p in_p vcm_in vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ about 50 kohm, 1.4 % gain loss on the summer's 700 ohm
XRcm_n in_n vcm_in vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ copy of XRcm_p
XMcm vss vcm_in vss vss sky130_fd_pr__nfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3 mult=3 $ about 1.9 pF, Cgg 6.3 fF/um2 at VGS 1.25 V, L 1 (nfet_01v8, tt), holds vcm_in when the units switch on

* THRESHOLD DEVICES
* Code d switches d units beside the input pair, biased at the input common mode.
* They add current at dn for a positive threshold (ds low) and at dp for a
* negative one. They share the tail, so their current scales with the pair's.
XMan0 dn vcm_in yn0 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, 12 uA/um at VGS 0.8 V, L 1 (nfet_01v8_lvt, tt), 3 % of an input device
XMan1 dn vcm_in yn1 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ 2 units
XMan2 dn vcm_in yn2 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ 4 units
XMan3 dn vcm_in yn3 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ 8 units
XMan4 dn vcm_in yn4 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ 16 units
XMan5 dn vcm_in yn5 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ 32 units
XMap0 dp vcm_in yp0 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XMan0
XMap1 dp vcm_in yp1 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ copy of XMan1
XMap2 dp vcm_in yp2 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ copy of XMan2
XMap3 dp vcm_in yp3 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ copy of XMan3
XMap4 dp vcm_in yp4 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ copy of XMan4
XMap5 dp vcm_in yp5 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ copy of XMan5
XMwn0 yn0 en0 cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, 432 uA/um at VGS 1.8 V (nfet_01v8, tt), a tenth of the unit's resistance
XMwn1 yn1 en1 cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ 2 units
XMwn2 yn2 en2 cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ 4 units
XMwn3 yn3 en3 cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ 8 units
XMwn4 yn4 en4 cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ 16 units
XMwn5 yn5 en5 cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ 32 units
XMwp0 yp0 ep0 cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XMwn0
XMwp1 yp1 ep1 cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ copy of XMwn1
XMwp2 yp2 ep2 cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ copy of XMwn2
XMwp3 yp3 ep3 cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ copy of XMwn3
XMwp4 yp4 ep4 cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ copy of XMwn4
XMwp5 yp5 ep5 cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ copy of XMwn5

* THRESHOLD DECODE
XMs_n dsb ds vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static, six NOR inputs (inverter table, tt)
XMs_p dsb ds vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMd0_n db0 d0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMd0_p db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMd1_n db1 d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMd0_n
XMd1_p db1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMd0_p
XMd2_n db2 d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMd0_n
XMd2_p db2 d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMd0_p
XMd3_n db3 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMd0_n
XMd3_p db3 d3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMd0_p
XMd4_n db4 d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMd0_n
XMd4_p db4 d4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMd0_p
XMd5_n db5 d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMd0_n
XMd5_p db5 d5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMd0_p
XMen0_pa fn0 db0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR, static, drives one switch gate
XMen0_pb en0 ds fn0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked with XMen0_pa
XMen0_na en0 db0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMen0_nb en0 ds vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMen1_pa fn1 db1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pa
XMen1_pb en1 ds fn1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pb
XMen1_na en1 db1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_na
XMen1_nb en1 ds vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_nb
XMen2_pa fn2 db2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pa
XMen2_pb en2 ds fn2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pb
XMen2_na en2 db2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_na
XMen2_nb en2 ds vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_nb
XMen3_pa fn3 db3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pa
XMen3_pb en3 ds fn3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pb
XMen3_na en3 db3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_na
XMen3_nb en3 ds vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_nb
XMen4_pa fn4 db4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pa
XMen4_pb en4 ds fn4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pb
XMen4_na en4 db4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_na
XMen4_nb en4 ds vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_nb
XMen5_pa fn5 db5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pa
XMen5_pb en5 ds fn5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pb
XMen5_na en5 db5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_na
XMen5_nb en5 ds vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_nb
XMep0_pa fp0 db0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pa
XMep0_pb ep0 dsb fp0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pb
XMep0_na ep0 db0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_na
XMep0_nb ep0 dsb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_nb
XMep1_pa fp1 db1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pa
XMep1_pb ep1 dsb fp1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pb
XMep1_na ep1 db1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_na
XMep1_nb ep1 dsb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_nb
XMep2_pa fp2 db2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pa
XMep2_pb ep2 dsb fp2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pb
XMep2_na ep2 db2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_na
XMep2_nb ep2 dsb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_nb
XMep3_pa fp3 db3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pa
XMep3_pb ep3 dsb fp3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pb
XMep3_na ep3 db3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_na
XMep3_nb ep3 dsb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_nb
XMep4_pa fp4 db4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pa
XMep4_pb ep4 dsb fp4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pb
XMep4_na ep4 db4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_na
XMep4_nb ep4 dsb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_nb
XMep5_pa fp5 db5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pa
XMep5_pb ep5 dsb fp5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMen0_pb
XMep5_na ep5 db5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_na
XMep5_nb ep5 dsb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMen0_nb

* OUTPUT BUFFERS
* The NAND inputs load xp and xn by a state that depends on the last decision, which
* gave 21 mV of hysteresis. Two inverters keep it off the latch.
XMb1_pn yp xp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 1.6 fF on xp (inverter table, tt)
XMb1_pp yp xp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMb1_nn yn xn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XMb1_pn
XMb1_np yn xn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XMb1_pp
XMb2_pn zp yp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fanout 2, 25 ps (inverter table, tt)
XMb2_pp zp yp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
XMb2_nn zn yn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XMb2_pn
XMb2_np zn yn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of XMb2_pp

* SR LATCH
XMsa_p1 out_p zp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the deserialiser input and 50 um of route, about 10 fF
XMsa_p2 out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMsa_p1
XMsa_n1 out_p zp sa vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, same width as the pfets for a mid-rail trip
XMsa_n2 sa out_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMsa_n1
XMsb_p1 out_n zn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMsa_p1
XMsb_p2 out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMsa_p2
XMsb_n1 out_n zn sb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMsa_n1
XMsb_n2 sb out_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMsa_n2

.ends eslicer
