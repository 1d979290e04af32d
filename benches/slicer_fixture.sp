* CLOCK DRIVER
* Stands in for the short sck buffer in ckbuf and its 100 um route.
.subckt slicer_clock_driver ck clk vdd vss
XMa_n ckb ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 ps into fanout 1 (inverter table, tt)
XMa_p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
XMb_n clk ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail gate and route, about 35 fF
XMb_p clk ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ twice the nfet
Cw_clk clk vss 15f $ 100 um
.ends slicer_clock_driver

* DESERIALISER INPUT
* The first inverter of deser5 on the decision and its 50 um route.
.subckt slicer_load d vdd vss
XMn db d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as deser5 input buffer
XMp db d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as deser5 input buffer
Cw_d d vss 7.5f $ 50 um
.ends slicer_load
