* Stand-in for the th_quad input with one slice tracking and three holding. Sizes follow
* th_quad (6 um lvt switches), and each hold capacitor is enlarged from 102 fF to 111 fF to
* stand for the dummy switch and the follower gate. With the wires it presents 166 fF per side
* at 625 MHz, which is the quad's own 151 fF plus the 100 um route from the ctle.
.subckt ctle_load in_p in_n vdd vss
XSp0 in_p vdd hold_p0 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSp1 in_p vss hold_p1 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSp2 in_p vss hold_p2 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSp3 in_p vss hold_p3 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSn0 in_n vdd hold_n0 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSn1 in_n vss hold_n1 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSn2 in_n vss hold_n2 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSn3 in_n vss hold_n3 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCp0 hold_p0 vss sky130_fd_pr__cap_mim_m3_1 W=7.3 L=7.3
XCp1 hold_p1 vss sky130_fd_pr__cap_mim_m3_1 W=7.3 L=7.3
XCp2 hold_p2 vss sky130_fd_pr__cap_mim_m3_1 W=7.3 L=7.3
XCp3 hold_p3 vss sky130_fd_pr__cap_mim_m3_1 W=7.3 L=7.3
XCn0 hold_n0 vss sky130_fd_pr__cap_mim_m3_1 W=7.3 L=7.3
XCn1 hold_n1 vss sky130_fd_pr__cap_mim_m3_1 W=7.3 L=7.3
XCn2 hold_n2 vss sky130_fd_pr__cap_mim_m3_1 W=7.3 L=7.3
XCn3 hold_n3 vss sky130_fd_pr__cap_mim_m3_1 W=7.3 L=7.3
Cw_in_p in_p vss 27f $ 180 um, ctle to quad and along the quad
Cw_in_n in_n vss 27f $ 180 um
.ends ctle_load
