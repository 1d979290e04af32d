.subckt summer pre_p pre_n main_p main_n post_p post_n it_pre it_main it_post ic_pre ic_main ic_post
+ sp sm so out_p out_n vdd vss

* LOAD
XRl_p vdd out_p vss sky130_fd_pr__res_high_po_2p85 l=5.84 $ 795 ohm, 630 uA a side puts the output near 1.28 V, narrow for less poly on the output
XRl_n vdd out_n vss sky130_fd_pr__res_high_po_2p85 l=5.84 $ as XRl_p

* DUMMY GATE BIAS
* The dummy gates sit at 0.92 vdd, not at vdd, so the dummies stay saturated with the
* output near 1.1 V at slow. Near triode they shunt the load and cost 4 % of the gain there.
XRg_t vdd dg vss sky130_fd_pr__res_high_po_0p35 l=15 $ 15 kohm
XRg_b dg vss vss sky130_fd_pr__res_high_po_0p35 l=174.5 $ 165 kohm, dg at 0.92 vdd with 10 uA

* SIGN BUFFERS
Xsp_in sp_b sp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static sign
Xsp_ip sp_b sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
Xsp_jn sp_t sp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two quad gates
Xsp_jp sp_t sp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
Xsm_in sm_b sm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static sign
Xsm_ip sm_b sm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
Xsm_jn sm_t sm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two quad gates
Xsm_jp sm_t sm_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
Xso_in so_b so vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static sign
Xso_ip so_b so vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
Xso_jn so_t so_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two quad gates
Xso_jp so_t so_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* PRE TAP
* A sign bit at 0 turns on q1 and q2, which steer the in_p side to out_n, so the tap adds.
* A tap at code 0 would leave its quad sources floating, and after an output swing they
* drift back over nanoseconds and pull the output with them. The 100 kohm keep-alives hold
* about 10 uA in every quad device to avoid this.
Xpre_a pre_a pre_p pre_sa vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ gm/ID 16.0 at L 0.15, 9.6 uA/um (nfet_01v8_lvt, tt), 200 uA each at full scale
Xpre_b pre_b pre_n pre_sb vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ as pre_a
XRpre_a pre_sa it_pre vss sky130_fd_pr__res_high_po_5p73 l=1.0 $ 117 ohm, gm Rs about 0.42
XRpre_b pre_sb it_pre vss sky130_fd_pr__res_high_po_5p73 l=1.0 $ as XRpre_a
XRk_pre_a pre_a vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6 $ 100 kohm, about 10 uA, small to keep the node light
XRk_pre_b pre_b vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6 $ as XRk_pre_a
Xpre_q1 out_n sp_b pre_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ gm/ID 9.7 at L 0.15, 33 uA/um (nfet_01v8_lvt, tt), cascode at 200 uA, narrow for a light output
Xpre_q2 out_p sp_b pre_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as pre_q1
Xpre_q3 out_p sp_t pre_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as pre_q1
Xpre_q4 out_n sp_t pre_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as pre_q1
* Each dummy pair has its own tail, so its device noise reaches the output differentially.
* Long devices in strong inversion keep that noise small.
Xpre_d1 out_p dg ic_pre vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 2.7 at L 1, 48 uA/um (nfet_01v8_lvt, tt), 200 uA
Xpre_d2 out_n dg ic_pre vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as pre_d1

* MAIN TAP
Xmain_a main_a main_p main_sa vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ as the pre pair
Xmain_b main_b main_n main_sb vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ as main_a
XRmain_a main_sa it_main vss sky130_fd_pr__res_high_po_5p73 l=1.0 $ as the pre degeneration
XRmain_b main_sb it_main vss sky130_fd_pr__res_high_po_5p73 l=1.0 $ as XRmain_a
XRk_main_a main_a vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6 $ as the pre keep-alive
XRk_main_b main_b vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6 $ as XRk_main_a
Xmain_q1 out_n sm_b main_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as the pre quad
Xmain_q2 out_p sm_b main_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as main_q1
Xmain_q3 out_p sm_t main_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as main_q1
Xmain_q4 out_n sm_t main_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as main_q1
Xmain_d1 out_p dg ic_main vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the pre dummy
Xmain_d2 out_n dg ic_main vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as main_d1

* POST TAP
Xpost_a post_a post_p post_sa vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ as the pre pair
Xpost_b post_b post_n post_sb vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ as post_a
XRpost_a post_sa it_post vss sky130_fd_pr__res_high_po_5p73 l=1.0 $ as the pre degeneration
XRpost_b post_sb it_post vss sky130_fd_pr__res_high_po_5p73 l=1.0 $ as XRpost_a
XRk_post_a post_a vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6 $ as the pre keep-alive
XRk_post_b post_b vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6 $ as XRk_post_a
Xpost_q1 out_n so_b post_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as the pre quad
Xpost_q2 out_p so_b post_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as post_q1
Xpost_q3 out_p so_t post_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as post_q1
Xpost_q4 out_n so_t post_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as post_q1
Xpost_d1 out_p dg ic_post vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the pre dummy
Xpost_d2 out_n dg ic_post vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as post_d1

* WIRES
Cw_out_p out_p vss 6f $ 40 um
Cw_out_n out_n vss 6f $ 40 um
Cw_dg dg vss 9f $ 60 um
.ends summer
