.subckt rx_term in_p in_n vcm vdd vss

* TERMINATION
* Each 50 ohm side is four 200 ohm legs in parallel, because the poly head
* (about 60 ohm at 5.73 um) would otherwise dominate the spread.
XRp0 in_p vcm vss sky130_fd_pr__res_high_po_5p73 L=2.25 $ 200 ohm leg, head 59 ohm plus 2.25 um body at 57 ohm/um
XRp1 in_p vcm vss sky130_fd_pr__res_high_po_5p73 L=2.25 $ copy of XRp0
XRp2 in_p vcm vss sky130_fd_pr__res_high_po_5p73 L=2.25 $ copy of XRp0
XRp3 in_p vcm vss sky130_fd_pr__res_high_po_5p73 L=2.25 $ copy of XRp0
XRn0 in_n vcm vss sky130_fd_pr__res_high_po_5p73 L=2.25 $ copy of XRp0
XRn1 in_n vcm vss sky130_fd_pr__res_high_po_5p73 L=2.25 $ copy of XRp0
XRn2 in_n vcm vss sky130_fd_pr__res_high_po_5p73 L=2.25 $ copy of XRp0
XRn3 in_n vcm vss sky130_fd_pr__res_high_po_5p73 L=2.25 $ copy of XRp0

* CENTRE TAP BIAS
* Seven equal units set vcm to 2/7 of vdd (0.51 V at tt) with about 50 uA.
XRd0 vdd top1 vss sky130_fd_pr__res_high_po_0p35 L=4.4 $ 5.3 kohm unit
XRd1 top1 top2 vss sky130_fd_pr__res_high_po_0p35 L=4.4 $ unit
XRd2 top2 top3 vss sky130_fd_pr__res_high_po_0p35 L=4.4 $ unit
XRd3 top3 top4 vss sky130_fd_pr__res_high_po_0p35 L=4.4 $ unit
XRd4 top4 vcm vss sky130_fd_pr__res_high_po_0p35 L=4.4 $ unit
XRd5 vcm bot1 vss sky130_fd_pr__res_high_po_0p35 L=4.4 $ unit
XRd6 bot1 vss vss sky130_fd_pr__res_high_po_0p35 L=4.4 $ unit

XCcm vcm vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pF, holds vcm against common-mode steps on the pads

* WIRE LOADS
Cw_vcm vcm vss 6f $ 40 um
.ends rx_term
