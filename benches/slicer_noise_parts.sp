* Summer output common mode at each corner (summer_tap, schematic)
.param vcm={vdd < 1.75 ? 1.122 : (vdd < 1.85 ? 1.275 : 1.435)}
.param period=3.2n

Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUT STAGE REPLICA
* The input pair and tail of the slicer with the tail switch on and the integration
* nodes held near 1.2 V by kit resistors, for the noise analysis only.
Vrcm rin_n vss {vcm}
Vrin rin_p rin_n dc 0 ac 1
XMrt rcs vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ as the slicer tail
XMrp rdp rin_p rcs vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as the slicer input pair
XMrn rdn rin_n rcs vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as XMrp
XRrp vdd rdp vss sky130_fd_pr__res_high_po_0p69 l=0.55 $ about 760 ohm
XRrn vdd rdn vss sky130_fd_pr__res_high_po_0p69 l=0.55 $ as XRrp

* CLOCK
Vck ck_src vss pulse(0 {vdd} 0.5n 50p 50p {period/2-50p} {period})
Rck ck_src ck 100
Xck ck clk vdd vss slicer_clock_driver

* INPUT LEVELS
* Four levels near the expected sigma, written from the control section.
Vin_p src_p vss pwl(0 {vcm} 1n {vcm})
Vin_n src_n vss pwl(0 {vcm} 1n {vcm})
Rin_p src_p drv_p 50
Rin_n src_n in_n 50

* NOISE SOURCE
* Seeded Gaussian values 10 ps apart stand in for the input pair's noise, which ngspice
* does not simulate in transient. The waveform is written from the control section
* once the noise analysis below has given its sigma.
Vnoise in_p drv_p pwl(0 0 1n 0)

* DEVICE UNDER TEST
* Trim code 34 (t5 and t1 high), the code nearest the data slicer's nominal zero:
* its threshold at code 34 is 0.3 to 0.5 mV at tt, slow and fast (slicer_dc,
* schematic), inside the noise levels below, where code 32 lies near +5 mV.
Vtrim_hi trim_hi_src vss {vdd}
Rtrim_hi trim_hi_src trim_hi 1k
Vtrim_lo trim_lo_src vss 0
Rtrim_lo trim_lo_src trim_lo 1k
Xdut in_p in_n clk out_p out_n trim_lo trim_hi trim_lo trim_lo trim_lo trim_hi vdd vss slicer
Xload out_p vdd vss slicer_load

* LATCH SPLIT
Bsplit split vss v = abs(v(xdut.xn)-v(xdut.xp))
