.subckt ctle in_p in_n cal out_p out_n ib vdd vss

* CAL CONTROL
XMci_n cal_b cal vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, small inverter
XMci_p cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the nfet

* INPUT SWITCHES
* At a 0.5 V input common mode the NMOS half carries the signal. The PMOS half only
* conducts near the top of the swing at the fast corner.
XMsp_n in_p cal_b gate_p vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 75 ohm at VGS 1.29 V (tt op), input pole above 2.7 GHz at slow with the pair's 0.5 pF
XMsp_p in_p cal gate_p vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ half the nfet width, kept small for its junction load
XMsn_n in_n cal_b gate_n vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ copy of XMsp_n
XMsn_p in_n cal gate_n vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of XMsp_p

* CAL REFERENCE
* Same 2/7 ratio as the centre tap in rx_term, so the pair keeps its operating point during trim.
XRc0 vdd cref1 vss sky130_fd_pr__res_high_po_0p35 L=24 $ 25 kohm unit, 10 uA string
XRc1 cref1 cref2 vss sky130_fd_pr__res_high_po_0p35 L=24 $ unit
XRc2 cref2 cref3 vss sky130_fd_pr__res_high_po_0p35 L=24 $ unit
XRc3 cref3 cref4 vss sky130_fd_pr__res_high_po_0p35 L=24 $ unit
XRc4 cref4 cal_cm vss sky130_fd_pr__res_high_po_0p35 L=24 $ unit
XRc5 cal_cm cref5 vss sky130_fd_pr__res_high_po_0p35 L=24 $ unit
XRc6 cref5 vss vss sky130_fd_pr__res_high_po_0p35 L=24 $ unit
XMcp gate_p cal cal_cm vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current, small for its junction load on the gate
XMcn gate_n cal cal_cm vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMcp

* BIAS
XMb0 ib ib vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gm/ID 9.5 at L 2, 2.7 uA/um (own op, the nfet_01v8 table ends at L 1)
XMb1 pdiode ib vss vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 5 units of XMb0, 108 uA
XMb2 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ one ninth of a tail, same 2.7 uA/um

* TAIL SOURCES
XMt_p src_p pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=360 L=1 nf=18 ad=52.2 as=58 pd=365.2 ps=405.8 $ gm/ID 5.9 at L 1, 2.8 uA/um (pfet_01v8_lvt, tt), L 1 for a 1:9 copy that holds as VSD falls to 0.4 V
XMt_n src_n pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=360 L=1 nf=18 ad=52.2 as=58 pd=365.2 ps=405.8 $ copy of XMt_p

* INPUT PAIR
* Each device sits in its own n-well tied to its source, which removes the body effect
* that would otherwise cost 0.1 V of tail headroom.
XMp out_n gate_p src_p src_p sky130_fd_pr__pfet_01v8_lvt W=200 L=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ gm/ID 6.2 at L 0.5, 4.6 uA/um (pfet_01v8_lvt, tt), L 0.5 halves gds against L 0.35
XMn out_p gate_n src_n src_n sky130_fd_pr__pfet_01v8_lvt W=200 L=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ copy of XMp

* DEGENERATION
XRs src_p src_n vss sky130_fd_pr__res_high_po_5p73 L=14 $ 870 ohm, gm Rs/2 of 2.8 sets about 8.5 dB of peaking

* The degeneration capacitor is two NMOS gate capacitors in series between the sources,
* with their channels on vss. A MIM capacitor here adds its own 11 % corner spread to the
* resistor's and moves the peak out of 500 to 800 MHz at the slow and fast corners.
XCs_p vss src_p vss vss sky130_fd_pr__nfet_01v8 W=296 L=2 nf=10 ad=42.92 as=51.5 pd=298.9 ps=358.7 $ 4.5 pF at VGS 1.2 V (tt op, 7.6 fF/um2 against 6.2 from the L 1 table row), zero near 82 MHz, width set by ctle_ac at slow and fast with th_quad as load
XCs_n vss src_n vss vss sky130_fd_pr__nfet_01v8 W=296 L=2 nf=10 ad=42.92 as=51.5 pd=298.9 ps=358.7 $ copy of XCs_p

* LOADS
XRl_p out_p vss vss sky130_fd_pr__res_high_po_5p73 L=6.95 $ 467 ohm, 0.45 V output common mode at 0.95 mA
XRl_n out_n vss vss sky130_fd_pr__res_high_po_5p73 L=6.95 $ copy of XRl_p

* WIRE LOADS
Cw_gate_p gate_p vss 4.5f $ 30 um
Cw_gate_n gate_n vss 4.5f $ 30 um
Cw_src_p src_p vss 4.5f $ 30 um
Cw_src_n src_n vss 4.5f $ 30 um
Cw_out_p out_p vss 6f $ 40 um
Cw_out_n out_n vss 6f $ 40 um
Cw_pdiode pdiode vss 6f $ 40 um
Cw_cal_b cal_b vss 4.5f $ 30 um
.ends ctle
