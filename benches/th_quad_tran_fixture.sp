* TIMING AND LEVELS
* The deck sets t0, where slice 0 first opens. The input is low until just before slice 0 opens in
* period 2, high until shortly after it samples in period 4, then low with a 625 MHz tone from
* period 5 on.
.param tper=3.2n tui=0.8n tclk=50p
.param in_cm=0.45 vside=0.1 fsine=625meg
.param tstep={t0+2*tper-0.15n} tdroop={t0+4*tper+1.2n} tsine={t0+5*tper+0.9n}

* SUPPLIES
* The block has its own supply source so that its current is read alone.
vdd_dut vdd 0 {vdd}
vdd_bench vddb 0 {vdd}

* FRONT END AND BIAS
* in_cm is replaced by the ctle output common mode of the corner before the transient.
xfront vcm ctle_p ctle_n ib ib_pre ib_main ib_post vddb 0 frontend_rest

* CLOCKS
* The drivers invert, so each source falls where its phase rises.
vc0 c0 0 pulse({vdd} 0 {t0-tclk/2} {tclk} {tclk} {tper/2-tclk} {tper})
vc1 c1 0 pulse({vdd} 0 {t0+tui-tclk/2} {tclk} {tclk} {tper/2-tclk} {tper})
vc2 c2 0 pulse({vdd} 0 {t0+2*tui-tclk/2} {tclk} {tclk} {tper/2-tclk} {tper})
vc3 c3 0 pulse({vdd} 0 {t0+3*tui-tclk/2} {tclk} {tclk} {tper/2-tclk} {tper})
xd0 c0 p0 vddb 0 th_quad_clock_driver
xd1 c1 p1 vddb 0 th_quad_clock_driver
xd2 c2 p2 vddb 0 th_quad_clock_driver
xd3 c3 p3 vddb 0 th_quad_clock_driver

* INPUT
vdata_p dp 0 pwl(0 {in_cm-vside} {tstep} {in_cm-vside} {tstep+100p} {in_cm+vside} {tdroop} {in_cm+vside} {tdroop+100p} {in_cm-vside})
vdata_n dn 0 pwl(0 {in_cm+vside} {tstep} {in_cm+vside} {tstep+100p} {in_cm-vside} {tdroop} {in_cm-vside} {tdroop+100p} {in_cm+vside})
vtone_p src_p dp sin(0 {vside} {fsine} {tsine})
vtone_n src_n dn sin(0 {-vside} {fsine} {tsine})
xctle src_p src_n in_p in_n 0 th_quad_ctle_output

* DUT AND LOAD
xdut in_p in_n p0 p1 p2 p3 h0_p h0_n h1_p h1_n h2_p h2_n h3_p h3_n ib vdd 0 th_quad
xload h0_p h0_n h1_p h1_n h2_p h2_n h3_p h3_n ib_main ib_pre sum0_p sum0_n vddb 0 th_quad_summers
