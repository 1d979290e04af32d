* TRACK PULSE
* trk is open AND NOT close, made by one NOR so that the sampling edge from close passes a
* single pull-down. The opening edge alone goes through the three inverters, which keeps the
* next slice shut until this one has sampled.
.subckt th_quad_track open close trk trkb vdd vss
* opening delay
xn1 open_b open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 27 ps at FO1 (inverter, tt)
xp1 open_b open vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet (inverter, tt)
xn2 late open_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, FO2
xp2 late open_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet
xn3 late_b late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the 14 um pull-up, 57 ps at FO4 (inverter, tt)
xp3 late_b late vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the nfet

* nor
xpl stack late_b vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ series pair, trk rises 0.2 to 1.5 V in 42 ps at fast and 84 ps at slow (own sim)
xpc trk close stack vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ as xpl, at the output so that close sees no stack charge
xnc trk close vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sampling edge, trk falls 30 ps after close at fast and 51 ps at slow (own sim)
xnl trk late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds trk low once close falls, minimum

* dummy drive
xn4 trkb trk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two 4 um dummies, about FO4 (inverter, tt)
xp4 trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the nfet

Cw_trk trk vss 4f $ 25 um
.ends th_quad_track

* SLICE
.subckt th_quad_slice in_p in_n trk trkb h_p h_n pbias vdd vss
* track switches and half-size dummies
xsw_p in_p trk hold_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 200 ohm at 0.45 V and 340 ohm at 0.7 V, slow (own sim), small beside the 400 ohm source
xsw_n in_n trk hold_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xsw_p
xdm_p hold_p trkb hold_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of xsw_p, takes back its channel charge
xdm_n hold_n trkb hold_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of xsw_n

* hold capacitors
xch_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 $ 71 fF at tt, kT/C 0.35 mV rms differential at slow, 6.5 um leaves 0.99 % settling at slow
xch_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 $ as xch_p

* followers, each in its own n-well
xsf_p vss hold_p h_p h_p sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 3.7 at L 0.35, 20 uA/um, VSG 0.82 V, fT 5.4 GHz against 3.8 at 10 uA/um (pfet_01v8_lvt, tt)
xsf_n vss hold_n h_n h_n sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as xsf_p
xcs_p h_p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ 400 uA, gm/ID 5.8 at L 0.5, 5.3 uA/um (pfet_01v8_lvt, tt), 5x the bias diode
xcs_n h_n pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ as xcs_p

* follower wells
* The combined library has no n-well to substrate junction and a block's own models are dropped,
* so each well is a fixed capacitor. The kit's ngspice ps2nw diode gives 14 to 16 fF over the
* corners for the 2.95 x 12.19 um well that its magic generator draws around xsf_p, and the ss end
* is used because slow sets the held error.
Cnw_p h_p vss 16f $ 36.0 um2 and 30.3 um of perimeter
Cnw_n h_n vss 16f
.ends th_quad_slice

.subckt th_quad in_p in_n p0 p1 p2 p3 h0_p h0_n h1_p h1_n h2_p h2_n h3_p h3_n ib vdd vss
* BIAS
xnd ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA, gm/ID 6.7 at L 1, 9.7 uA/um (nfet_01v8, tt)
xnm pbias ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 80 uA, 4x xnd
xpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 80 uA, same 5 uA/um as the follower loads
xcb pbias vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, holds pbias against the eight load drains

* TRACK PULSES
* Every p input drives one opening and one closing input, so the four sampling edges see
* equal loads. p0 must reach slice 3 over a route as long as the other close lines.
xt0 p0 p1 trk0 trkb0 vdd vss th_quad_track
xt1 p1 p2 trk1 trkb1 vdd vss th_quad_track
xt2 p2 p3 trk2 trkb2 vdd vss th_quad_track
xt3 p3 p0 trk3 trkb3 vdd vss th_quad_track

* SLICES
xs0 in_p in_n trk0 trkb0 h0_p h0_n pbias vdd vss th_quad_slice
xs1 in_p in_n trk1 trkb1 h1_p h1_n pbias vdd vss th_quad_slice
xs2 in_p in_n trk2 trkb2 h2_p h2_n pbias vdd vss th_quad_slice
xs3 in_p in_n trk3 trkb3 h3_p h3_n pbias vdd vss th_quad_slice

* WIRE LOADS
Cw_in_p in_p vss 12f $ 80 um
Cw_in_n in_n vss 12f $ 80 um
Cw_p0 p0 vss 9f $ 60 um
Cw_p1 p1 vss 9f $ 60 um
Cw_p2 p2 vss 9f $ 60 um
Cw_p3 p3 vss 9f $ 60 um
Cw_pbias pbias vss 15f $ 100 um
.ends th_quad
