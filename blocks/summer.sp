.subckt summer pre_p pre_n main_p main_n post_p post_n it_pre it_main it_post ic_pre ic_main ic_post
+ sp sm so out_p out_n vdd vss

* LOAD
* Pre and post put only a quarter of their current into the load, so the tail current no
* longer sets the output level by itself. A divider to vss holds the output near 1.29 V
* with a Thevenin load of 720 ohm at 0.89 vdd.
XRl_p vdd out_p vss sky130_fd_pr__res_high_po_2p85 l=5.87 $ 812 ohm, narrow for less poly on the output
XRl_n vdd out_n vss sky130_fd_pr__res_high_po_2p85 l=5.87 $ as XRl_p
XRd_p out_p vss vss sky130_fd_pr__res_high_po_0p35 l=5.42 $ 6.36 kohm, same poly as the load so the ratio holds over the corners
XRd_n out_n vss vss sky130_fd_pr__res_high_po_0p35 l=5.42 $ as XRd_p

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
* Pre and post need far less weight than main. Each pair and dummy side is split 1:3 by
* fingers and only the smaller part reaches the outputs, so the tap DAC and its reference
* stay as they are. The larger part adds no differential noise, as it shares a source node.
* The pair's spill part drains through its own cascode. Straight into vdd, its 0.8 V higher
* drain lowered its threshold, and the output part carried a ninth of the current, not a quarter.
* A tap at code 0 would leave its quad sources floating, and after an output swing they
* drift back over nanoseconds and pull the output with them. The 100 kohm keep-alives hold
* about 10 uA in every quad device to avoid this.
Xpre_a pre_a pre_p pre_sa vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ gm/ID 16.0 at L 0.15, 9.6 uA/um (nfet_01v8_lvt, tt), 50 of 200 uA at full scale
Xpre_b pre_b pre_n pre_sb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as pre_a
Xpre_a_spill pre_spill_a pre_p pre_sa vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ same fingers as pre_a, 150 uA
Xpre_b_spill pre_spill_b pre_n pre_sb vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ as pre_a_spill
Xpre_qa_spill vdd vdd pre_spill_a vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15 nf=3 ad=0.725 as=0.725 pd=6.16 ps=6.16 $ 150 uA at the 40 uA/um of the quad with its keep-alive, so the spill drain sits at the level of pre_a
Xpre_qb_spill vdd vdd pre_spill_b vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15 nf=3 ad=0.725 as=0.725 pd=6.16 ps=6.16 $ as pre_qa_spill
XRpre_a pre_sa it_pre vss sky130_fd_pr__res_high_po_5p73 l=1.1 $ 135 ohm, gm Rs about 0.43
XRpre_b pre_sb it_pre vss sky130_fd_pr__res_high_po_5p73 l=1.1 $ as XRpre_a
XRk_pre_a pre_a vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6 $ 100 kohm, about 10 uA, small to keep the node light
XRk_pre_b pre_b vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6 $ as XRk_pre_a
Xpre_q1 out_n sp_b pre_a vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gm/ID 9.7 at L 0.15, 33 uA/um (nfet_01v8_lvt, tt), cascode at 50 uA
Xpre_q2 out_p sp_b pre_b vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as pre_q1
Xpre_q3 out_p sp_t pre_a vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as pre_q1
Xpre_q4 out_n sp_t pre_b vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as pre_q1
* Each dummy pair has its own tail, so its device noise reaches the output differentially.
* Long devices in strong inversion keep that noise small.
Xpre_d1 out_p dg ic_pre vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 2.7 at L 1, 48 uA/um (nfet_01v8_lvt, tt), 50 uA
Xpre_d2 out_n dg ic_pre vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pre_d1
Xpre_d1_spill vdd dg ic_pre vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ same fingers as pre_d1, 150 uA
Xpre_d2_spill vdd dg ic_pre vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ as pre_d1_spill

* MAIN TAP
Xmain_a main_a main_p main_sa vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ gm/ID 14.8 at L 0.15, 12.5 uA/um (nfet_01v8_lvt, tt), 300 uA each at full scale
Xmain_b main_b main_n main_sb vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ as main_a
XRmain_a main_sa it_main vss sky130_fd_pr__res_high_po_5p73 l=1.38 $ 151 ohm, gm Rs about 0.67
XRmain_b main_sb it_main vss sky130_fd_pr__res_high_po_5p73 l=1.38 $ as XRmain_a
XRk_main_a main_a vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6 $ as the pre keep-alive
XRk_main_b main_b vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6 $ as XRk_main_a
Xmain_q1 out_n sm_b main_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ gm/ID 7.5 at L 0.15, 50 uA/um (nfet_01v8_lvt, tt), cascode at 300 uA, narrow for a light output
Xmain_q2 out_p sm_b main_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as main_q1
Xmain_q3 out_p sm_t main_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as main_q1
Xmain_q4 out_n sm_t main_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as main_q1
Xmain_d1 out_p dg ic_main vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 2.6 at L 1, 50 uA/um (nfet_01v8_lvt, tt), 300 uA
Xmain_d2 out_n dg ic_main vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as main_d1

* POST TAP
Xpost_a post_a post_p post_sa vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as the pre pair
Xpost_b post_b post_n post_sb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ as post_a
Xpost_a_spill post_spill_a post_p post_sa vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ as the pre spill
Xpost_b_spill post_spill_b post_n post_sb vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ as post_a_spill
Xpost_qa_spill vdd vdd post_spill_a vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15 nf=3 ad=0.725 as=0.725 pd=6.16 ps=6.16 $ as the pre spill cascode
Xpost_qb_spill vdd vdd post_spill_b vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15 nf=3 ad=0.725 as=0.725 pd=6.16 ps=6.16 $ as post_qa_spill
XRpost_a post_sa it_post vss sky130_fd_pr__res_high_po_5p73 l=1.1 $ as the pre degeneration
XRpost_b post_sb it_post vss sky130_fd_pr__res_high_po_5p73 l=1.1 $ as XRpost_a
XRk_post_a post_a vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6 $ as the pre keep-alive
XRk_post_b post_b vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6 $ as XRk_post_a
Xpost_q1 out_n so_b post_a vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the pre quad
Xpost_q2 out_p so_b post_b vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as post_q1
Xpost_q3 out_p so_t post_a vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as post_q1
Xpost_q4 out_n so_t post_b vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as post_q1
Xpost_d1 out_p dg ic_post vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pre dummy
Xpost_d2 out_n dg ic_post vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as post_d1
Xpost_d1_spill vdd dg ic_post vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ as the pre dummy spill
Xpost_d2_spill vdd dg ic_post vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ as post_d1_spill

* WIRES
Cw_out_p out_p vss 6f $ 40 um
Cw_out_n out_n vss 6f $ 40 um
Cw_dg dg vss 9f $ 60 um
.ends summer
