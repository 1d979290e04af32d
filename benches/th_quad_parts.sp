* CLOCK DRIVER
* Stands in for the last ckbuf inverter. The bench feeds it the inverted phase.
.subckt th_quad_clock_driver a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small ckbuf output, about FO6 into one p input (inverter table)
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the nfet
.ends th_quad_clock_driver

* BIAS SOURCE
* Stands in for one PMOS output of the bias block, fed from the bench reference at ref.
.subckt th_quad_bias_source ref ib vdd vss
xnd ref ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA, gm/ID 6.7 at L 1 (nfet_01v8, tt)
xnm mirror ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1
xpd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3.3 uA/um near VSG 1.28 V (pfet_01v8, tt)
xpm ib mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1:1
.ends th_quad_bias_source

* CTLE OUTPUT
* The CTLE output seen from the held side, about 400 ohm per side and its route.
.subckt th_quad_ctle_output src_p src_n out_p out_n vss
xr_p src_p out_p vss sky130_fd_pr__res_high_po_5p73 l=5.8 $ 400 ohm at tt, wide so the head adds only 60 ohm
xr_n src_n out_n vss sky130_fd_pr__res_high_po_5p73 l=5.8 $ as xr_p
Cw_out_p out_p vss 8f $ 50 um
Cw_out_n out_n vss 8f $ 50 um
.ends th_quad_ctle_output

* SUMMER INPUTS
* The three Gilbert input pairs that one held pair drives, one in each summer, with their tails
* and the route to the summers.
.subckt th_quad_summer_inputs h_p h_n vdd vss
xa_p vdd h_p tail_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ summer input device
xa_n vdd h_n tail_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ summer input device
xb_p vdd h_p tail_b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ summer input device
xb_n vdd h_n tail_b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ summer input device
xc_p vdd h_p tail_c vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ summer input device
xc_n vdd h_n tail_c vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ summer input device

* tails
xr_bias vdd nbias vss sky130_fd_pr__res_high_po_0p35 l=10 $ about 11 kohm, sets about 70 uA in the diode at tt
xnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 36 uA/um, stands in for a DAC tail near mid-scale
xta tail_a nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1
xtb tail_b nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1
xtc tail_c nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1

Cw_h_p h_p vss 15f $ 100 um
Cw_h_n h_n vss 15f $ 100 um
.ends th_quad_summer_inputs
