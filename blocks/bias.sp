.subckt bias iref ib_ctle ib_th ib_pre ib_main ib_post ib_pi vdd vss

* REFERENCE DIODE AND FOLD
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gm/ID 9.5 at L 2, 2.6 uA/um (own op, the nfet_01v8 table ends at L 1), long L for matching
XMN1 pgate iref vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of XMN0
XMP0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 7 at L 2, 1.1 uA/um (own op, the table ends at L 1 with gm/ID 8.7 at 1 uA/um), VSD(sat) 0.3 V leaves room for 1.2 V outputs at 1.71 V

* OUTPUT MIRRORS
XMP1 ib_ctle pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of XMP0, L 2 for output resistance
XMP2 ib_th pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of XMP0
XMP3 ib_pre pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of XMP0
XMP4 ib_main pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=30 L=2 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 1.5 times XMP0 in the same fingers, 30 uA for the main tap DAC
XMP5 ib_post pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of XMP0
XMP6 ib_pi pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of XMP0

* The gate rail is decoupled to vdd so that supply steps move every mirror together.
XC0 pgate vdd sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ 0.5 pF, rail pole near 50 MHz with 1/gm of XMP0

* WIRE LOADS
Cw_pgate pgate vss 9f $ 60 um
.ends bias
