.subckt tapdac b0 b1 b2 b3 b4 b5 b6 ib io0 io1 io2 io3 ic0 ic1 ic2 ic3 vdd vss

* REFERENCE
* The gate line carries about 30 pF of unit gates. A step on a summer tail (clock start,
* a code change, a large input swing) moves the units' channel charge onto it, and a
* 19-unit diode at 20 uA gave it a 150 ns time constant. The 20 uA is therefore folded
* and multiplied by 16, and the gate line is held by a 300-unit diode at 320 uA.
Xrin ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=19 mult=19 $ takes the bias 20 uA, same unit and density as the sources, gm/ID 8 at L 4, 1.05 uA a unit (own sweep past the table's 1 um)
Xfold pr ib vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=19 mult=19 $ copy of Xrin, 20 uA into the PMOS diode
Xpd pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=2 mult=2 $ gm/ID 8.3 at L 1, 1.79 uA/um (pfet_01v8, tt), 11 um for 20 uA
Xpm g pr vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=32 mult=32 $ 16 copies of Xpd, 320 uA, its VSD within 0.25 V of the diode's at every corner
Xref g g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=300 mult=300 $ 16 x 19 units less 4, which puts back the 1.4 % that the fold and PMOS mirror lose to their drain voltages, so VGS and the LSB stay; gm 2.7 mS on 30 pF settles in 11 ns
Cw_g g vss 45f $ 300 um

* CODE BUFFERS
Xin0 bn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static code
Xip0 bn0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
Xjn0 bp0 bn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch gates of four outputs
Xjp0 bp0 bn0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
Xin1 bn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static code
Xip1 bn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
Xjn1 bp1 bn1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch gates of four outputs
Xjp1 bp1 bn1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
Xin2 bn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static code
Xip2 bn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
Xjn2 bp2 bn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch gates of four outputs
Xjp2 bp2 bn2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
Xin3 bn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static code
Xip3 bn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
Xjn3 bp3 bn3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch gates of four outputs
Xjp3 bp3 bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
Xin4 bn4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static code
Xip4 bn4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
Xjn4 bp4 bn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch gates of four outputs
Xjp4 bp4 bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
Xin5 bn5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static code
Xip5 bn5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
Xjn5 bp5 bn5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch gates of four outputs
Xjp5 bp5 bn5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
Xin6 bn6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static code
Xip6 bn6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
Xjn6 bp6 bn6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch gates of four outputs
Xjp6 bp6 bn6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
Cw_bn0 bn0 vss 22.5f $ 150 um
Cw_bp0 bp0 vss 22.5f $ 150 um
Cw_bn1 bn1 vss 22.5f $ 150 um
Cw_bp1 bp1 vss 22.5f $ 150 um
Cw_bn2 bn2 vss 22.5f $ 150 um
Cw_bp2 bp2 vss 22.5f $ 150 um
Cw_bn3 bn3 vss 22.5f $ 150 um
Cw_bp3 bp3 vss 22.5f $ 150 um
Cw_bn4 bn4 vss 22.5f $ 150 um
Cw_bp4 bp4 vss 22.5f $ 150 um
Cw_bn5 bn5 vss 22.5f $ 150 um
Cw_bp5 bp5 vss 22.5f $ 150 um
Cw_bn6 bn6 vss 22.5f $ 150 um
Cw_bp6 bp6 vss 22.5f $ 150 um

* OUTPUT 0
* Wider units would ease compliance, but the source drains load the summer tail, and at
* twice this width the tail recovers too slowly after a full-scale input swing.
Xs0_0 n0_0 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=3 mult=3 $ 3 units per LSB, sigma(I)/I 0.9 % at WL 8.4 um2, gm/ID 8 at L 4, 1.5 uA/um (nfet_01v8, tt, own sweep past the table's 1 um)
Xs1_0 n1_0 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6 $ 2 LSB
Xs2_0 n2_0 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=12 mult=12 $ 4 LSB
Xs3_0 n3_0 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=24 mult=24 $ 8 LSB
Xs4_0 n4_0 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=48 mult=48 $ 16 LSB
Xs5_0 n5_0 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=96 mult=96 $ 32 LSB
Xs6_0 n6_0 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=192 mult=192 $ 64 LSB
Xo0_0 io0 bp0 n0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one 0.42 um finger per LSB, about 4 mV drop at 3.2 uA
Xc0_0 ic0 bn0 n0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the io switch
Xo1_0 io0 bp1 n1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ one finger per LSB, equal drop in every bit
Xc1_0 ic0 bn1 n1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ as the io switch
Xo2_0 io0 bp2 n2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ one finger per LSB, equal drop in every bit
Xc2_0 ic0 bn2 n2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ as the io switch
Xo3_0 io0 bp3 n3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ one finger per LSB, equal drop in every bit
Xc3_0 ic0 bn3 n3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ as the io switch
Xo4_0 io0 bp4 n4_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ one finger per LSB, equal drop in every bit
Xc4_0 ic0 bn4 n4_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ as the io switch
Xo5_0 io0 bp5 n5_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ one finger per LSB, equal drop in every bit
Xc5_0 ic0 bn5 n5_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ as the io switch
Xo6_0 io0 bp6 n6_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ one finger per LSB, equal drop in every bit
Xc6_0 ic0 bn6 n6_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ as the io switch
Cw_io0 io0 vss 7.5f $ 50 um
Cw_ic0 ic0 vss 7.5f $ 50 um

* OUTPUT 1
Xs0_1 n0_1 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=3 mult=3 $ 3 units per LSB, sigma(I)/I 0.9 % at WL 8.4 um2, gm/ID 8 at L 4, 1.5 uA/um (nfet_01v8, tt, own sweep past the table's 1 um)
Xs1_1 n1_1 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6 $ 2 LSB
Xs2_1 n2_1 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=12 mult=12 $ 4 LSB
Xs3_1 n3_1 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=24 mult=24 $ 8 LSB
Xs4_1 n4_1 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=48 mult=48 $ 16 LSB
Xs5_1 n5_1 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=96 mult=96 $ 32 LSB
Xs6_1 n6_1 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=192 mult=192 $ 64 LSB
Xo0_1 io1 bp0 n0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one 0.42 um finger per LSB, about 4 mV drop at 3.2 uA
Xc0_1 ic1 bn0 n0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the io switch
Xo1_1 io1 bp1 n1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ one finger per LSB, equal drop in every bit
Xc1_1 ic1 bn1 n1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ as the io switch
Xo2_1 io1 bp2 n2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ one finger per LSB, equal drop in every bit
Xc2_1 ic1 bn2 n2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ as the io switch
Xo3_1 io1 bp3 n3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ one finger per LSB, equal drop in every bit
Xc3_1 ic1 bn3 n3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ as the io switch
Xo4_1 io1 bp4 n4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ one finger per LSB, equal drop in every bit
Xc4_1 ic1 bn4 n4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ as the io switch
Xo5_1 io1 bp5 n5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ one finger per LSB, equal drop in every bit
Xc5_1 ic1 bn5 n5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ as the io switch
Xo6_1 io1 bp6 n6_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ one finger per LSB, equal drop in every bit
Xc6_1 ic1 bn6 n6_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ as the io switch
Cw_io1 io1 vss 7.5f $ 50 um
Cw_ic1 ic1 vss 7.5f $ 50 um

* OUTPUT 2
Xs0_2 n0_2 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=3 mult=3 $ 3 units per LSB, sigma(I)/I 0.9 % at WL 8.4 um2, gm/ID 8 at L 4, 1.5 uA/um (nfet_01v8, tt, own sweep past the table's 1 um)
Xs1_2 n1_2 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6 $ 2 LSB
Xs2_2 n2_2 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=12 mult=12 $ 4 LSB
Xs3_2 n3_2 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=24 mult=24 $ 8 LSB
Xs4_2 n4_2 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=48 mult=48 $ 16 LSB
Xs5_2 n5_2 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=96 mult=96 $ 32 LSB
Xs6_2 n6_2 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=192 mult=192 $ 64 LSB
Xo0_2 io2 bp0 n0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one 0.42 um finger per LSB, about 4 mV drop at 3.2 uA
Xc0_2 ic2 bn0 n0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the io switch
Xo1_2 io2 bp1 n1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ one finger per LSB, equal drop in every bit
Xc1_2 ic2 bn1 n1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ as the io switch
Xo2_2 io2 bp2 n2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ one finger per LSB, equal drop in every bit
Xc2_2 ic2 bn2 n2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ as the io switch
Xo3_2 io2 bp3 n3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ one finger per LSB, equal drop in every bit
Xc3_2 ic2 bn3 n3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ as the io switch
Xo4_2 io2 bp4 n4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ one finger per LSB, equal drop in every bit
Xc4_2 ic2 bn4 n4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ as the io switch
Xo5_2 io2 bp5 n5_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ one finger per LSB, equal drop in every bit
Xc5_2 ic2 bn5 n5_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ as the io switch
Xo6_2 io2 bp6 n6_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ one finger per LSB, equal drop in every bit
Xc6_2 ic2 bn6 n6_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ as the io switch
Cw_io2 io2 vss 7.5f $ 50 um
Cw_ic2 ic2 vss 7.5f $ 50 um

* OUTPUT 3
Xs0_3 n0_3 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=3 mult=3 $ 3 units per LSB, sigma(I)/I 0.9 % at WL 8.4 um2, gm/ID 8 at L 4, 1.5 uA/um (nfet_01v8, tt, own sweep past the table's 1 um)
Xs1_3 n1_3 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6 mult=6 $ 2 LSB
Xs2_3 n2_3 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=12 mult=12 $ 4 LSB
Xs3_3 n3_3 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=24 mult=24 $ 8 LSB
Xs4_3 n4_3 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=48 mult=48 $ 16 LSB
Xs5_3 n5_3 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=96 mult=96 $ 32 LSB
Xs6_3 n6_3 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=192 mult=192 $ 64 LSB
Xo0_3 io3 bp0 n0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one 0.42 um finger per LSB, about 4 mV drop at 3.2 uA
Xc0_3 ic3 bn0 n0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the io switch
Xo1_3 io3 bp1 n1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ one finger per LSB, equal drop in every bit
Xc1_3 ic3 bn1 n1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ as the io switch
Xo2_3 io3 bp2 n2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ one finger per LSB, equal drop in every bit
Xc2_3 ic3 bn2 n2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ as the io switch
Xo3_3 io3 bp3 n3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ one finger per LSB, equal drop in every bit
Xc3_3 ic3 bn3 n3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ as the io switch
Xo4_3 io3 bp4 n4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ one finger per LSB, equal drop in every bit
Xc4_3 ic3 bn4 n4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ as the io switch
Xo5_3 io3 bp5 n5_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ one finger per LSB, equal drop in every bit
Xc5_3 ic3 bn5 n5_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ as the io switch
Xo6_3 io3 bp6 n6_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ one finger per LSB, equal drop in every bit
Xc6_3 ic3 bn6 n6_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ as the io switch
Cw_io3 io3 vss 7.5f $ 50 um
Cw_ic3 ic3 vss 7.5f $ 50 um
.ends tapdac
