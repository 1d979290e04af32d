* Written by python -m model.channel ladder, edit the values there

* SKIN BRANCHES
.subckt channel_skin a b
Rdc a s0 0.05
R1 s0 s1 0.45499
L1 s0 s1 9.5475e-09
R2 s1 s2 0.75268
L2 s1 s2 1.9e-09
R3 s2 s3 1.9325
L3 s2 s3 7.6137e-10
R4 s3 b 5.9368
L4 s3 b 3.3898e-10
.ends

* SHUNT BRANCHES
.subckt channel_shunt a
C0 a 0 8.3333e-13
R1 a d1 30041
C1 d1 0 3.0498e-14
R2 a d2 2273
C2 d2 0 3.0512e-14
.ends

* HALF SHUNT AT THE ENDS
.subckt channel_half a
C0 a 0 4.1667e-13
R1 a d1 60081
C1 d1 0 1.5249e-14
R2 a d2 4546
C2 d2 0 1.5256e-14
.ends

* CONNECTOR
.subckt channel_connector ap an vp vn bp bn bvp bvn
Cap ap 0 1.5e-13
Lap ap bp 7e-10
Cbp bp 0 1.5e-13
Can an 0 1.5e-13
Lan an bn 7e-10
Cbn bn 0 1.5e-13
Cvp vp 0 1.5e-13
Lvp vp bvp 7e-10
Cbvp bvp 0 1.5e-13
Cvn vn 0 1.5e-13
Lvn vn bvn 7e-10
Cbvn bvn 0 1.5e-13
K1 Lan Lvp 0.08
.ends

* TRACE AND CONNECTOR
.subckt channel vtx_p vtx_n vrx_p vrx_n atx_p atx_n arx_p arx_n
Xhap0 atx_p channel_half
Xhan0 atx_n channel_half
Xhvp0 vtx_p channel_half
Xhvn0 vtx_n channel_half
Cm0 atx_n vtx_p 2.0833e-14
Xsap0 atx_p sap0 channel_skin
Lap0 sap0 ap1 1.7361e-09
Xsan0 atx_n san0 channel_skin
Lan0 san0 an1 1.7361e-09
Xsvp0 vtx_p svp0 channel_skin
Lvp0 svp0 vp1 1.7361e-09
Xsvn0 vtx_n svn0 channel_skin
Lvn0 svn0 vn1 1.7361e-09
Km0 Lan0 Lvp0 0.1692
Xhap1 ap1 channel_shunt
Xhan1 an1 channel_shunt
Xhvp1 vp1 channel_shunt
Xhvn1 vn1 channel_shunt
Cm1 an1 vp1 4.1667e-14
Xsap1 ap1 sap1 channel_skin
Lap1 sap1 ap2 1.7361e-09
Knap1 Lap0 Lap1 0.1
Xsan1 an1 san1 channel_skin
Lan1 san1 an2 1.7361e-09
Knan1 Lan0 Lan1 0.1
Xsvp1 vp1 svp1 channel_skin
Lvp1 svp1 vp2 1.7361e-09
Knvp1 Lvp0 Lvp1 0.1
Xsvn1 vn1 svn1 channel_skin
Lvn1 svn1 vn2 1.7361e-09
Knvn1 Lvn0 Lvn1 0.1
Km1 Lan1 Lvp1 0.1692
Xhap2 ap2 channel_shunt
Xhan2 an2 channel_shunt
Xhvp2 vp2 channel_shunt
Xhvn2 vn2 channel_shunt
Cm2 an2 vp2 4.1667e-14
Xsap2 ap2 sap2 channel_skin
Lap2 sap2 ap3 1.7361e-09
Knap2 Lap1 Lap2 0.1
Xsan2 an2 san2 channel_skin
Lan2 san2 an3 1.7361e-09
Knan2 Lan1 Lan2 0.1
Xsvp2 vp2 svp2 channel_skin
Lvp2 svp2 vp3 1.7361e-09
Knvp2 Lvp1 Lvp2 0.1
Xsvn2 vn2 svn2 channel_skin
Lvn2 svn2 vn3 1.7361e-09
Knvn2 Lvn1 Lvn2 0.1
Km2 Lan2 Lvp2 0.1692
Xhap3 ap3 channel_shunt
Xhan3 an3 channel_shunt
Xhvp3 vp3 channel_shunt
Xhvn3 vn3 channel_shunt
Cm3 an3 vp3 4.1667e-14
Xsap3 ap3 sap3 channel_skin
Lap3 sap3 ap4 1.7361e-09
Knap3 Lap2 Lap3 0.1
Xsan3 an3 san3 channel_skin
Lan3 san3 an4 1.7361e-09
Knan3 Lan2 Lan3 0.1
Xsvp3 vp3 svp3 channel_skin
Lvp3 svp3 vp4 1.7361e-09
Knvp3 Lvp2 Lvp3 0.1
Xsvn3 vn3 svn3 channel_skin
Lvn3 svn3 vn4 1.7361e-09
Knvn3 Lvn2 Lvn3 0.1
Km3 Lan3 Lvp3 0.1692
Xhap4 ap4 channel_shunt
Xhan4 an4 channel_shunt
Xhvp4 vp4 channel_shunt
Xhvn4 vn4 channel_shunt
Cm4 an4 vp4 4.1667e-14
Xsap4 ap4 sap4 channel_skin
Lap4 sap4 ap5 1.7361e-09
Knap4 Lap3 Lap4 0.1
Xsan4 an4 san4 channel_skin
Lan4 san4 an5 1.7361e-09
Knan4 Lan3 Lan4 0.1
Xsvp4 vp4 svp4 channel_skin
Lvp4 svp4 vp5 1.7361e-09
Knvp4 Lvp3 Lvp4 0.1
Xsvn4 vn4 svn4 channel_skin
Lvn4 svn4 vn5 1.7361e-09
Knvn4 Lvn3 Lvn4 0.1
Km4 Lan4 Lvp4 0.1692
Xhap5 ap5 channel_shunt
Xhan5 an5 channel_shunt
Xhvp5 vp5 channel_shunt
Xhvn5 vn5 channel_shunt
Cm5 an5 vp5 4.1667e-14
Xsap5 ap5 sap5 channel_skin
Lap5 sap5 ap6 1.7361e-09
Knap5 Lap4 Lap5 0.1
Xsan5 an5 san5 channel_skin
Lan5 san5 an6 1.7361e-09
Knan5 Lan4 Lan5 0.1
Xsvp5 vp5 svp5 channel_skin
Lvp5 svp5 vp6 1.7361e-09
Knvp5 Lvp4 Lvp5 0.1
Xsvn5 vn5 svn5 channel_skin
Lvn5 svn5 vn6 1.7361e-09
Knvn5 Lvn4 Lvn5 0.1
Km5 Lan5 Lvp5 0.1692
Xhap6 ap6 channel_shunt
Xhan6 an6 channel_shunt
Xhvp6 vp6 channel_shunt
Xhvn6 vn6 channel_shunt
Cm6 an6 vp6 4.1667e-14
Xsap6 ap6 sap6 channel_skin
Lap6 sap6 ap7 1.7361e-09
Knap6 Lap5 Lap6 0.1
Xsan6 an6 san6 channel_skin
Lan6 san6 an7 1.7361e-09
Knan6 Lan5 Lan6 0.1
Xsvp6 vp6 svp6 channel_skin
Lvp6 svp6 vp7 1.7361e-09
Knvp6 Lvp5 Lvp6 0.1
Xsvn6 vn6 svn6 channel_skin
Lvn6 svn6 vn7 1.7361e-09
Knvn6 Lvn5 Lvn6 0.1
Km6 Lan6 Lvp6 0.1692
Xhap7 ap7 channel_shunt
Xhan7 an7 channel_shunt
Xhvp7 vp7 channel_shunt
Xhvn7 vn7 channel_shunt
Cm7 an7 vp7 4.1667e-14
Xsap7 ap7 sap7 channel_skin
Lap7 sap7 ap8 1.7361e-09
Knap7 Lap6 Lap7 0.1
Xsan7 an7 san7 channel_skin
Lan7 san7 an8 1.7361e-09
Knan7 Lan6 Lan7 0.1
Xsvp7 vp7 svp7 channel_skin
Lvp7 svp7 vp8 1.7361e-09
Knvp7 Lvp6 Lvp7 0.1
Xsvn7 vn7 svn7 channel_skin
Lvn7 svn7 vn8 1.7361e-09
Knvn7 Lvn6 Lvn7 0.1
Km7 Lan7 Lvp7 0.1692
Xhap8 ap8 channel_shunt
Xhan8 an8 channel_shunt
Xhvp8 vp8 channel_shunt
Xhvn8 vn8 channel_shunt
Cm8 an8 vp8 4.1667e-14
Xsap8 ap8 sap8 channel_skin
Lap8 sap8 ap9 1.7361e-09
Knap8 Lap7 Lap8 0.1
Xsan8 an8 san8 channel_skin
Lan8 san8 an9 1.7361e-09
Knan8 Lan7 Lan8 0.1
Xsvp8 vp8 svp8 channel_skin
Lvp8 svp8 vp9 1.7361e-09
Knvp8 Lvp7 Lvp8 0.1
Xsvn8 vn8 svn8 channel_skin
Lvn8 svn8 vn9 1.7361e-09
Knvn8 Lvn7 Lvn8 0.1
Km8 Lan8 Lvp8 0.1692
Xhap9 ap9 channel_shunt
Xhan9 an9 channel_shunt
Xhvp9 vp9 channel_shunt
Xhvn9 vn9 channel_shunt
Cm9 an9 vp9 4.1667e-14
Xsap9 ap9 sap9 channel_skin
Lap9 sap9 ap10 1.7361e-09
Knap9 Lap8 Lap9 0.1
Xsan9 an9 san9 channel_skin
Lan9 san9 an10 1.7361e-09
Knan9 Lan8 Lan9 0.1
Xsvp9 vp9 svp9 channel_skin
Lvp9 svp9 vp10 1.7361e-09
Knvp9 Lvp8 Lvp9 0.1
Xsvn9 vn9 svn9 channel_skin
Lvn9 svn9 vn10 1.7361e-09
Knvn9 Lvn8 Lvn9 0.1
Km9 Lan9 Lvp9 0.1692
Xhap10 ap10 channel_shunt
Xhan10 an10 channel_shunt
Xhvp10 vp10 channel_shunt
Xhvn10 vn10 channel_shunt
Cm10 an10 vp10 4.1667e-14
Xsap10 ap10 sap10 channel_skin
Lap10 sap10 ap11 1.7361e-09
Knap10 Lap9 Lap10 0.1
Xsan10 an10 san10 channel_skin
Lan10 san10 an11 1.7361e-09
Knan10 Lan9 Lan10 0.1
Xsvp10 vp10 svp10 channel_skin
Lvp10 svp10 vp11 1.7361e-09
Knvp10 Lvp9 Lvp10 0.1
Xsvn10 vn10 svn10 channel_skin
Lvn10 svn10 vn11 1.7361e-09
Knvn10 Lvn9 Lvn10 0.1
Km10 Lan10 Lvp10 0.1692
Xhap11 ap11 channel_shunt
Xhan11 an11 channel_shunt
Xhvp11 vp11 channel_shunt
Xhvn11 vn11 channel_shunt
Cm11 an11 vp11 4.1667e-14
Xsap11 ap11 sap11 channel_skin
Lap11 sap11 ap12 1.7361e-09
Knap11 Lap10 Lap11 0.1
Xsan11 an11 san11 channel_skin
Lan11 san11 an12 1.7361e-09
Knan11 Lan10 Lan11 0.1
Xsvp11 vp11 svp11 channel_skin
Lvp11 svp11 vp12 1.7361e-09
Knvp11 Lvp10 Lvp11 0.1
Xsvn11 vn11 svn11 channel_skin
Lvn11 svn11 vn12 1.7361e-09
Knvn11 Lvn10 Lvn11 0.1
Km11 Lan11 Lvp11 0.1692
Xhap12 ap12 channel_shunt
Xhan12 an12 channel_shunt
Xhvp12 vp12 channel_shunt
Xhvn12 vn12 channel_shunt
Cm12 an12 vp12 4.1667e-14
Xsap12 ap12 sap12 channel_skin
Lap12 sap12 ap13 1.7361e-09
Knap12 Lap11 Lap12 0.1
Xsan12 an12 san12 channel_skin
Lan12 san12 an13 1.7361e-09
Knan12 Lan11 Lan12 0.1
Xsvp12 vp12 svp12 channel_skin
Lvp12 svp12 vp13 1.7361e-09
Knvp12 Lvp11 Lvp12 0.1
Xsvn12 vn12 svn12 channel_skin
Lvn12 svn12 vn13 1.7361e-09
Knvn12 Lvn11 Lvn12 0.1
Km12 Lan12 Lvp12 0.1692
Xhap13 ap13 channel_shunt
Xhan13 an13 channel_shunt
Xhvp13 vp13 channel_shunt
Xhvn13 vn13 channel_shunt
Cm13 an13 vp13 4.1667e-14
Xsap13 ap13 sap13 channel_skin
Lap13 sap13 ap14 1.7361e-09
Knap13 Lap12 Lap13 0.1
Xsan13 an13 san13 channel_skin
Lan13 san13 an14 1.7361e-09
Knan13 Lan12 Lan13 0.1
Xsvp13 vp13 svp13 channel_skin
Lvp13 svp13 vp14 1.7361e-09
Knvp13 Lvp12 Lvp13 0.1
Xsvn13 vn13 svn13 channel_skin
Lvn13 svn13 vn14 1.7361e-09
Knvn13 Lvn12 Lvn13 0.1
Km13 Lan13 Lvp13 0.1692
Xhap14 ap14 channel_shunt
Xhan14 an14 channel_shunt
Xhvp14 vp14 channel_shunt
Xhvn14 vn14 channel_shunt
Cm14 an14 vp14 4.1667e-14
Xsap14 ap14 sap14 channel_skin
Lap14 sap14 ap15 1.7361e-09
Knap14 Lap13 Lap14 0.1
Xsan14 an14 san14 channel_skin
Lan14 san14 an15 1.7361e-09
Knan14 Lan13 Lan14 0.1
Xsvp14 vp14 svp14 channel_skin
Lvp14 svp14 vp15 1.7361e-09
Knvp14 Lvp13 Lvp14 0.1
Xsvn14 vn14 svn14 channel_skin
Lvn14 svn14 vn15 1.7361e-09
Knvn14 Lvn13 Lvn14 0.1
Km14 Lan14 Lvp14 0.1692
Xhap15 ap15 channel_shunt
Xhan15 an15 channel_shunt
Xhvp15 vp15 channel_shunt
Xhvn15 vn15 channel_shunt
Cm15 an15 vp15 4.1667e-14
Xsap15 ap15 sap15 channel_skin
Lap15 sap15 ap16 1.7361e-09
Knap15 Lap14 Lap15 0.1
Xsan15 an15 san15 channel_skin
Lan15 san15 an16 1.7361e-09
Knan15 Lan14 Lan15 0.1
Xsvp15 vp15 svp15 channel_skin
Lvp15 svp15 vp16 1.7361e-09
Knvp15 Lvp14 Lvp15 0.1
Xsvn15 vn15 svn15 channel_skin
Lvn15 svn15 vn16 1.7361e-09
Knvn15 Lvn14 Lvn15 0.1
Km15 Lan15 Lvp15 0.1692
Xhap16 ap16 channel_shunt
Xhan16 an16 channel_shunt
Xhvp16 vp16 channel_shunt
Xhvn16 vn16 channel_shunt
Cm16 an16 vp16 4.1667e-14
Xsap16 ap16 sap16 channel_skin
Lap16 sap16 ap17 1.7361e-09
Knap16 Lap15 Lap16 0.1
Xsan16 an16 san16 channel_skin
Lan16 san16 an17 1.7361e-09
Knan16 Lan15 Lan16 0.1
Xsvp16 vp16 svp16 channel_skin
Lvp16 svp16 vp17 1.7361e-09
Knvp16 Lvp15 Lvp16 0.1
Xsvn16 vn16 svn16 channel_skin
Lvn16 svn16 vn17 1.7361e-09
Knvn16 Lvn15 Lvn16 0.1
Km16 Lan16 Lvp16 0.1692
Xhap17 ap17 channel_shunt
Xhan17 an17 channel_shunt
Xhvp17 vp17 channel_shunt
Xhvn17 vn17 channel_shunt
Cm17 an17 vp17 4.1667e-14
Xsap17 ap17 sap17 channel_skin
Lap17 sap17 ap18 1.7361e-09
Knap17 Lap16 Lap17 0.1
Xsan17 an17 san17 channel_skin
Lan17 san17 an18 1.7361e-09
Knan17 Lan16 Lan17 0.1
Xsvp17 vp17 svp17 channel_skin
Lvp17 svp17 vp18 1.7361e-09
Knvp17 Lvp16 Lvp17 0.1
Xsvn17 vn17 svn17 channel_skin
Lvn17 svn17 vn18 1.7361e-09
Knvn17 Lvn16 Lvn17 0.1
Km17 Lan17 Lvp17 0.1692
Xhap18 ap18 channel_shunt
Xhan18 an18 channel_shunt
Xhvp18 vp18 channel_shunt
Xhvn18 vn18 channel_shunt
Cm18 an18 vp18 4.1667e-14
Xsap18 ap18 sap18 channel_skin
Lap18 sap18 ap19 1.7361e-09
Knap18 Lap17 Lap18 0.1
Xsan18 an18 san18 channel_skin
Lan18 san18 an19 1.7361e-09
Knan18 Lan17 Lan18 0.1
Xsvp18 vp18 svp18 channel_skin
Lvp18 svp18 vp19 1.7361e-09
Knvp18 Lvp17 Lvp18 0.1
Xsvn18 vn18 svn18 channel_skin
Lvn18 svn18 vn19 1.7361e-09
Knvn18 Lvn17 Lvn18 0.1
Km18 Lan18 Lvp18 0.1692
Xhap19 ap19 channel_shunt
Xhan19 an19 channel_shunt
Xhvp19 vp19 channel_shunt
Xhvn19 vn19 channel_shunt
Cm19 an19 vp19 4.1667e-14
Xsap19 ap19 sap19 channel_skin
Lap19 sap19 ap20 1.7361e-09
Knap19 Lap18 Lap19 0.1
Xsan19 an19 san19 channel_skin
Lan19 san19 an20 1.7361e-09
Knan19 Lan18 Lan19 0.1
Xsvp19 vp19 svp19 channel_skin
Lvp19 svp19 vp20 1.7361e-09
Knvp19 Lvp18 Lvp19 0.1
Xsvn19 vn19 svn19 channel_skin
Lvn19 svn19 vn20 1.7361e-09
Knvn19 Lvn18 Lvn19 0.1
Km19 Lan19 Lvp19 0.1692
Xhap20 ap20 channel_shunt
Xhan20 an20 channel_shunt
Xhvp20 vp20 channel_shunt
Xhvn20 vn20 channel_shunt
Cm20 an20 vp20 4.1667e-14
Xsap20 ap20 sap20 channel_skin
Lap20 sap20 ap21 1.7361e-09
Knap20 Lap19 Lap20 0.1
Xsan20 an20 san20 channel_skin
Lan20 san20 an21 1.7361e-09
Knan20 Lan19 Lan20 0.1
Xsvp20 vp20 svp20 channel_skin
Lvp20 svp20 vp21 1.7361e-09
Knvp20 Lvp19 Lvp20 0.1
Xsvn20 vn20 svn20 channel_skin
Lvn20 svn20 vn21 1.7361e-09
Knvn20 Lvn19 Lvn20 0.1
Km20 Lan20 Lvp20 0.1692
Xhap21 ap21 channel_shunt
Xhan21 an21 channel_shunt
Xhvp21 vp21 channel_shunt
Xhvn21 vn21 channel_shunt
Cm21 an21 vp21 4.1667e-14
Xsap21 ap21 sap21 channel_skin
Lap21 sap21 ap22 1.7361e-09
Knap21 Lap20 Lap21 0.1
Xsan21 an21 san21 channel_skin
Lan21 san21 an22 1.7361e-09
Knan21 Lan20 Lan21 0.1
Xsvp21 vp21 svp21 channel_skin
Lvp21 svp21 vp22 1.7361e-09
Knvp21 Lvp20 Lvp21 0.1
Xsvn21 vn21 svn21 channel_skin
Lvn21 svn21 vn22 1.7361e-09
Knvn21 Lvn20 Lvn21 0.1
Km21 Lan21 Lvp21 0.1692
Xhap22 ap22 channel_shunt
Xhan22 an22 channel_shunt
Xhvp22 vp22 channel_shunt
Xhvn22 vn22 channel_shunt
Cm22 an22 vp22 4.1667e-14
Xsap22 ap22 sap22 channel_skin
Lap22 sap22 ap23 1.7361e-09
Knap22 Lap21 Lap22 0.1
Xsan22 an22 san22 channel_skin
Lan22 san22 an23 1.7361e-09
Knan22 Lan21 Lan22 0.1
Xsvp22 vp22 svp22 channel_skin
Lvp22 svp22 vp23 1.7361e-09
Knvp22 Lvp21 Lvp22 0.1
Xsvn22 vn22 svn22 channel_skin
Lvn22 svn22 vn23 1.7361e-09
Knvn22 Lvn21 Lvn22 0.1
Km22 Lan22 Lvp22 0.1692
Xhap23 ap23 channel_shunt
Xhan23 an23 channel_shunt
Xhvp23 vp23 channel_shunt
Xhvn23 vn23 channel_shunt
Cm23 an23 vp23 4.1667e-14
Xsap23 ap23 sap23 channel_skin
Lap23 sap23 ap24 1.7361e-09
Knap23 Lap22 Lap23 0.1
Xsan23 an23 san23 channel_skin
Lan23 san23 an24 1.7361e-09
Knan23 Lan22 Lan23 0.1
Xsvp23 vp23 svp23 channel_skin
Lvp23 svp23 vp24 1.7361e-09
Knvp23 Lvp22 Lvp23 0.1
Xsvn23 vn23 svn23 channel_skin
Lvn23 svn23 vn24 1.7361e-09
Knvn23 Lvn22 Lvn23 0.1
Km23 Lan23 Lvp23 0.1692
Xhap24 ap24 channel_shunt
Xhan24 an24 channel_shunt
Xhvp24 vp24 channel_shunt
Xhvn24 vn24 channel_shunt
Cm24 an24 vp24 4.1667e-14
Xsap24 ap24 sap24 channel_skin
Lap24 sap24 ap25 1.7361e-09
Knap24 Lap23 Lap24 0.1
Xsan24 an24 san24 channel_skin
Lan24 san24 an25 1.7361e-09
Knan24 Lan23 Lan24 0.1
Xsvp24 vp24 svp24 channel_skin
Lvp24 svp24 vp25 1.7361e-09
Knvp24 Lvp23 Lvp24 0.1
Xsvn24 vn24 svn24 channel_skin
Lvn24 svn24 vn25 1.7361e-09
Knvn24 Lvn23 Lvn24 0.1
Km24 Lan24 Lvp24 0.1692
Xhap25 ap25 channel_shunt
Xhan25 an25 channel_shunt
Xhvp25 vp25 channel_shunt
Xhvn25 vn25 channel_shunt
Cm25 an25 vp25 4.1667e-14
Xsap25 ap25 sap25 channel_skin
Lap25 sap25 ap26 1.7361e-09
Knap25 Lap24 Lap25 0.1
Xsan25 an25 san25 channel_skin
Lan25 san25 an26 1.7361e-09
Knan25 Lan24 Lan25 0.1
Xsvp25 vp25 svp25 channel_skin
Lvp25 svp25 vp26 1.7361e-09
Knvp25 Lvp24 Lvp25 0.1
Xsvn25 vn25 svn25 channel_skin
Lvn25 svn25 vn26 1.7361e-09
Knvn25 Lvn24 Lvn25 0.1
Km25 Lan25 Lvp25 0.1692
Xhap26 ap26 channel_shunt
Xhan26 an26 channel_shunt
Xhvp26 vp26 channel_shunt
Xhvn26 vn26 channel_shunt
Cm26 an26 vp26 4.1667e-14
Xsap26 ap26 sap26 channel_skin
Lap26 sap26 ap27 1.7361e-09
Knap26 Lap25 Lap26 0.1
Xsan26 an26 san26 channel_skin
Lan26 san26 an27 1.7361e-09
Knan26 Lan25 Lan26 0.1
Xsvp26 vp26 svp26 channel_skin
Lvp26 svp26 vp27 1.7361e-09
Knvp26 Lvp25 Lvp26 0.1
Xsvn26 vn26 svn26 channel_skin
Lvn26 svn26 vn27 1.7361e-09
Knvn26 Lvn25 Lvn26 0.1
Km26 Lan26 Lvp26 0.1692
Xhap27 ap27 channel_shunt
Xhan27 an27 channel_shunt
Xhvp27 vp27 channel_shunt
Xhvn27 vn27 channel_shunt
Cm27 an27 vp27 4.1667e-14
Xsap27 ap27 sap27 channel_skin
Lap27 sap27 ap28 1.7361e-09
Knap27 Lap26 Lap27 0.1
Xsan27 an27 san27 channel_skin
Lan27 san27 an28 1.7361e-09
Knan27 Lan26 Lan27 0.1
Xsvp27 vp27 svp27 channel_skin
Lvp27 svp27 vp28 1.7361e-09
Knvp27 Lvp26 Lvp27 0.1
Xsvn27 vn27 svn27 channel_skin
Lvn27 svn27 vn28 1.7361e-09
Knvn27 Lvn26 Lvn27 0.1
Km27 Lan27 Lvp27 0.1692
Xhap28 ap28 channel_shunt
Xhan28 an28 channel_shunt
Xhvp28 vp28 channel_shunt
Xhvn28 vn28 channel_shunt
Cm28 an28 vp28 4.1667e-14
Xsap28 ap28 sap28 channel_skin
Lap28 sap28 ap29 1.7361e-09
Knap28 Lap27 Lap28 0.1
Xsan28 an28 san28 channel_skin
Lan28 san28 an29 1.7361e-09
Knan28 Lan27 Lan28 0.1
Xsvp28 vp28 svp28 channel_skin
Lvp28 svp28 vp29 1.7361e-09
Knvp28 Lvp27 Lvp28 0.1
Xsvn28 vn28 svn28 channel_skin
Lvn28 svn28 vn29 1.7361e-09
Knvn28 Lvn27 Lvn28 0.1
Km28 Lan28 Lvp28 0.1692
Xhap29 ap29 channel_shunt
Xhan29 an29 channel_shunt
Xhvp29 vp29 channel_shunt
Xhvn29 vn29 channel_shunt
Cm29 an29 vp29 4.1667e-14
Xsap29 ap29 sap29 channel_skin
Lap29 sap29 ap30 1.7361e-09
Knap29 Lap28 Lap29 0.1
Xsan29 an29 san29 channel_skin
Lan29 san29 an30 1.7361e-09
Knan29 Lan28 Lan29 0.1
Xsvp29 vp29 svp29 channel_skin
Lvp29 svp29 vp30 1.7361e-09
Knvp29 Lvp28 Lvp29 0.1
Xsvn29 vn29 svn29 channel_skin
Lvn29 svn29 vn30 1.7361e-09
Knvn29 Lvn28 Lvn29 0.1
Km29 Lan29 Lvp29 0.1692
Xhap30 ap30 channel_shunt
Xhan30 an30 channel_shunt
Xhvp30 vp30 channel_shunt
Xhvn30 vn30 channel_shunt
Cm30 an30 vp30 4.1667e-14
Xsap30 ap30 sap30 channel_skin
Lap30 sap30 ap31 1.7361e-09
Knap30 Lap29 Lap30 0.1
Xsan30 an30 san30 channel_skin
Lan30 san30 an31 1.7361e-09
Knan30 Lan29 Lan30 0.1
Xsvp30 vp30 svp30 channel_skin
Lvp30 svp30 vp31 1.7361e-09
Knvp30 Lvp29 Lvp30 0.1
Xsvn30 vn30 svn30 channel_skin
Lvn30 svn30 vn31 1.7361e-09
Knvn30 Lvn29 Lvn30 0.1
Km30 Lan30 Lvp30 0.1692
Xhap31 ap31 channel_shunt
Xhan31 an31 channel_shunt
Xhvp31 vp31 channel_shunt
Xhvn31 vn31 channel_shunt
Cm31 an31 vp31 4.1667e-14
Xsap31 ap31 sap31 channel_skin
Lap31 sap31 ap32 1.7361e-09
Knap31 Lap30 Lap31 0.1
Xsan31 an31 san31 channel_skin
Lan31 san31 an32 1.7361e-09
Knan31 Lan30 Lan31 0.1
Xsvp31 vp31 svp31 channel_skin
Lvp31 svp31 vp32 1.7361e-09
Knvp31 Lvp30 Lvp31 0.1
Xsvn31 vn31 svn31 channel_skin
Lvn31 svn31 vn32 1.7361e-09
Knvn31 Lvn30 Lvn31 0.1
Km31 Lan31 Lvp31 0.1692
Xhap32 ap32 channel_shunt
Xhan32 an32 channel_shunt
Xhvp32 vp32 channel_shunt
Xhvn32 vn32 channel_shunt
Cm32 an32 vp32 4.1667e-14
Xsap32 ap32 sap32 channel_skin
Lap32 sap32 ap33 1.7361e-09
Knap32 Lap31 Lap32 0.1
Xsan32 an32 san32 channel_skin
Lan32 san32 an33 1.7361e-09
Knan32 Lan31 Lan32 0.1
Xsvp32 vp32 svp32 channel_skin
Lvp32 svp32 vp33 1.7361e-09
Knvp32 Lvp31 Lvp32 0.1
Xsvn32 vn32 svn32 channel_skin
Lvn32 svn32 vn33 1.7361e-09
Knvn32 Lvn31 Lvn32 0.1
Km32 Lan32 Lvp32 0.1692
Xhap33 ap33 channel_shunt
Xhan33 an33 channel_shunt
Xhvp33 vp33 channel_shunt
Xhvn33 vn33 channel_shunt
Cm33 an33 vp33 4.1667e-14
Xsap33 ap33 sap33 channel_skin
Lap33 sap33 ap34 1.7361e-09
Knap33 Lap32 Lap33 0.1
Xsan33 an33 san33 channel_skin
Lan33 san33 an34 1.7361e-09
Knan33 Lan32 Lan33 0.1
Xsvp33 vp33 svp33 channel_skin
Lvp33 svp33 vp34 1.7361e-09
Knvp33 Lvp32 Lvp33 0.1
Xsvn33 vn33 svn33 channel_skin
Lvn33 svn33 vn34 1.7361e-09
Knvn33 Lvn32 Lvn33 0.1
Km33 Lan33 Lvp33 0.1692
Xhap34 ap34 channel_shunt
Xhan34 an34 channel_shunt
Xhvp34 vp34 channel_shunt
Xhvn34 vn34 channel_shunt
Cm34 an34 vp34 4.1667e-14
Xsap34 ap34 sap34 channel_skin
Lap34 sap34 ap35 1.7361e-09
Knap34 Lap33 Lap34 0.1
Xsan34 an34 san34 channel_skin
Lan34 san34 an35 1.7361e-09
Knan34 Lan33 Lan34 0.1
Xsvp34 vp34 svp34 channel_skin
Lvp34 svp34 vp35 1.7361e-09
Knvp34 Lvp33 Lvp34 0.1
Xsvn34 vn34 svn34 channel_skin
Lvn34 svn34 vn35 1.7361e-09
Knvn34 Lvn33 Lvn34 0.1
Km34 Lan34 Lvp34 0.1692
Xhap35 ap35 channel_shunt
Xhan35 an35 channel_shunt
Xhvp35 vp35 channel_shunt
Xhvn35 vn35 channel_shunt
Cm35 an35 vp35 4.1667e-14
Xsap35 ap35 sap35 channel_skin
Lap35 sap35 ap36 1.7361e-09
Knap35 Lap34 Lap35 0.1
Xsan35 an35 san35 channel_skin
Lan35 san35 an36 1.7361e-09
Knan35 Lan34 Lan35 0.1
Xsvp35 vp35 svp35 channel_skin
Lvp35 svp35 vp36 1.7361e-09
Knvp35 Lvp34 Lvp35 0.1
Xsvn35 vn35 svn35 channel_skin
Lvn35 svn35 vn36 1.7361e-09
Knvn35 Lvn34 Lvn35 0.1
Km35 Lan35 Lvp35 0.1692
Xhap36 ap36 channel_shunt
Xhan36 an36 channel_shunt
Xhvp36 vp36 channel_shunt
Xhvn36 vn36 channel_shunt
Cm36 an36 vp36 4.1667e-14
Xsap36 ap36 sap36 channel_skin
Lap36 sap36 ap37 1.7361e-09
Knap36 Lap35 Lap36 0.1
Xsan36 an36 san36 channel_skin
Lan36 san36 an37 1.7361e-09
Knan36 Lan35 Lan36 0.1
Xsvp36 vp36 svp36 channel_skin
Lvp36 svp36 vp37 1.7361e-09
Knvp36 Lvp35 Lvp36 0.1
Xsvn36 vn36 svn36 channel_skin
Lvn36 svn36 vn37 1.7361e-09
Knvn36 Lvn35 Lvn36 0.1
Km36 Lan36 Lvp36 0.1692
Xhap37 ap37 channel_shunt
Xhan37 an37 channel_shunt
Xhvp37 vp37 channel_shunt
Xhvn37 vn37 channel_shunt
Cm37 an37 vp37 4.1667e-14
Xsap37 ap37 sap37 channel_skin
Lap37 sap37 ap38 1.7361e-09
Knap37 Lap36 Lap37 0.1
Xsan37 an37 san37 channel_skin
Lan37 san37 an38 1.7361e-09
Knan37 Lan36 Lan37 0.1
Xsvp37 vp37 svp37 channel_skin
Lvp37 svp37 vp38 1.7361e-09
Knvp37 Lvp36 Lvp37 0.1
Xsvn37 vn37 svn37 channel_skin
Lvn37 svn37 vn38 1.7361e-09
Knvn37 Lvn36 Lvn37 0.1
Km37 Lan37 Lvp37 0.1692
Xhap38 ap38 channel_shunt
Xhan38 an38 channel_shunt
Xhvp38 vp38 channel_shunt
Xhvn38 vn38 channel_shunt
Cm38 an38 vp38 4.1667e-14
Xsap38 ap38 sap38 channel_skin
Lap38 sap38 ap39 1.7361e-09
Knap38 Lap37 Lap38 0.1
Xsan38 an38 san38 channel_skin
Lan38 san38 an39 1.7361e-09
Knan38 Lan37 Lan38 0.1
Xsvp38 vp38 svp38 channel_skin
Lvp38 svp38 vp39 1.7361e-09
Knvp38 Lvp37 Lvp38 0.1
Xsvn38 vn38 svn38 channel_skin
Lvn38 svn38 vn39 1.7361e-09
Knvn38 Lvn37 Lvn38 0.1
Km38 Lan38 Lvp38 0.1692
Xhap39 ap39 channel_shunt
Xhan39 an39 channel_shunt
Xhvp39 vp39 channel_shunt
Xhvn39 vn39 channel_shunt
Cm39 an39 vp39 4.1667e-14
Xsap39 ap39 sap39 channel_skin
Lap39 sap39 ap40 1.7361e-09
Knap39 Lap38 Lap39 0.1
Xsan39 an39 san39 channel_skin
Lan39 san39 an40 1.7361e-09
Knan39 Lan38 Lan39 0.1
Xsvp39 vp39 svp39 channel_skin
Lvp39 svp39 vp40 1.7361e-09
Knvp39 Lvp38 Lvp39 0.1
Xsvn39 vn39 svn39 channel_skin
Lvn39 svn39 vn40 1.7361e-09
Knvn39 Lvn38 Lvn39 0.1
Km39 Lan39 Lvp39 0.1692
Xhap40 ap40 channel_shunt
Xhan40 an40 channel_shunt
Xhvp40 vp40 channel_shunt
Xhvn40 vn40 channel_shunt
Cm40 an40 vp40 4.1667e-14
Xsap40 ap40 sap40 channel_skin
Lap40 sap40 ap41 1.7361e-09
Knap40 Lap39 Lap40 0.1
Xsan40 an40 san40 channel_skin
Lan40 san40 an41 1.7361e-09
Knan40 Lan39 Lan40 0.1
Xsvp40 vp40 svp40 channel_skin
Lvp40 svp40 vp41 1.7361e-09
Knvp40 Lvp39 Lvp40 0.1
Xsvn40 vn40 svn40 channel_skin
Lvn40 svn40 vn41 1.7361e-09
Knvn40 Lvn39 Lvn40 0.1
Km40 Lan40 Lvp40 0.1692
Xhap41 ap41 channel_shunt
Xhan41 an41 channel_shunt
Xhvp41 vp41 channel_shunt
Xhvn41 vn41 channel_shunt
Cm41 an41 vp41 4.1667e-14
Xsap41 ap41 sap41 channel_skin
Lap41 sap41 ap42 1.7361e-09
Knap41 Lap40 Lap41 0.1
Xsan41 an41 san41 channel_skin
Lan41 san41 an42 1.7361e-09
Knan41 Lan40 Lan41 0.1
Xsvp41 vp41 svp41 channel_skin
Lvp41 svp41 vp42 1.7361e-09
Knvp41 Lvp40 Lvp41 0.1
Xsvn41 vn41 svn41 channel_skin
Lvn41 svn41 vn42 1.7361e-09
Knvn41 Lvn40 Lvn41 0.1
Km41 Lan41 Lvp41 0.1692
Xhap42 ap42 channel_shunt
Xhan42 an42 channel_shunt
Xhvp42 vp42 channel_shunt
Xhvn42 vn42 channel_shunt
Cm42 an42 vp42 4.1667e-14
Xsap42 ap42 sap42 channel_skin
Lap42 sap42 ap43 1.7361e-09
Knap42 Lap41 Lap42 0.1
Xsan42 an42 san42 channel_skin
Lan42 san42 an43 1.7361e-09
Knan42 Lan41 Lan42 0.1
Xsvp42 vp42 svp42 channel_skin
Lvp42 svp42 vp43 1.7361e-09
Knvp42 Lvp41 Lvp42 0.1
Xsvn42 vn42 svn42 channel_skin
Lvn42 svn42 vn43 1.7361e-09
Knvn42 Lvn41 Lvn42 0.1
Km42 Lan42 Lvp42 0.1692
Xhap43 ap43 channel_shunt
Xhan43 an43 channel_shunt
Xhvp43 vp43 channel_shunt
Xhvn43 vn43 channel_shunt
Cm43 an43 vp43 4.1667e-14
Xsap43 ap43 sap43 channel_skin
Lap43 sap43 ap44 1.7361e-09
Knap43 Lap42 Lap43 0.1
Xsan43 an43 san43 channel_skin
Lan43 san43 an44 1.7361e-09
Knan43 Lan42 Lan43 0.1
Xsvp43 vp43 svp43 channel_skin
Lvp43 svp43 vp44 1.7361e-09
Knvp43 Lvp42 Lvp43 0.1
Xsvn43 vn43 svn43 channel_skin
Lvn43 svn43 vn44 1.7361e-09
Knvn43 Lvn42 Lvn43 0.1
Km43 Lan43 Lvp43 0.1692
Xhap44 ap44 channel_shunt
Xhan44 an44 channel_shunt
Xhvp44 vp44 channel_shunt
Xhvn44 vn44 channel_shunt
Cm44 an44 vp44 4.1667e-14
Xsap44 ap44 sap44 channel_skin
Lap44 sap44 ap45 1.7361e-09
Knap44 Lap43 Lap44 0.1
Xsan44 an44 san44 channel_skin
Lan44 san44 an45 1.7361e-09
Knan44 Lan43 Lan44 0.1
Xsvp44 vp44 svp44 channel_skin
Lvp44 svp44 vp45 1.7361e-09
Knvp44 Lvp43 Lvp44 0.1
Xsvn44 vn44 svn44 channel_skin
Lvn44 svn44 vn45 1.7361e-09
Knvn44 Lvn43 Lvn44 0.1
Km44 Lan44 Lvp44 0.1692
Xhap45 ap45 channel_shunt
Xhan45 an45 channel_shunt
Xhvp45 vp45 channel_shunt
Xhvn45 vn45 channel_shunt
Cm45 an45 vp45 4.1667e-14
Xsap45 ap45 sap45 channel_skin
Lap45 sap45 ap46 1.7361e-09
Knap45 Lap44 Lap45 0.1
Xsan45 an45 san45 channel_skin
Lan45 san45 an46 1.7361e-09
Knan45 Lan44 Lan45 0.1
Xsvp45 vp45 svp45 channel_skin
Lvp45 svp45 vp46 1.7361e-09
Knvp45 Lvp44 Lvp45 0.1
Xsvn45 vn45 svn45 channel_skin
Lvn45 svn45 vn46 1.7361e-09
Knvn45 Lvn44 Lvn45 0.1
Km45 Lan45 Lvp45 0.1692
Xhap46 ap46 channel_shunt
Xhan46 an46 channel_shunt
Xhvp46 vp46 channel_shunt
Xhvn46 vn46 channel_shunt
Cm46 an46 vp46 4.1667e-14
Xsap46 ap46 sap46 channel_skin
Lap46 sap46 ap47 1.7361e-09
Knap46 Lap45 Lap46 0.1
Xsan46 an46 san46 channel_skin
Lan46 san46 an47 1.7361e-09
Knan46 Lan45 Lan46 0.1
Xsvp46 vp46 svp46 channel_skin
Lvp46 svp46 vp47 1.7361e-09
Knvp46 Lvp45 Lvp46 0.1
Xsvn46 vn46 svn46 channel_skin
Lvn46 svn46 vn47 1.7361e-09
Knvn46 Lvn45 Lvn46 0.1
Km46 Lan46 Lvp46 0.1692
Xhap47 ap47 channel_shunt
Xhan47 an47 channel_shunt
Xhvp47 vp47 channel_shunt
Xhvn47 vn47 channel_shunt
Cm47 an47 vp47 4.1667e-14
Xsap47 ap47 sap47 channel_skin
Lap47 sap47 ap48 1.7361e-09
Knap47 Lap46 Lap47 0.1
Xsan47 an47 san47 channel_skin
Lan47 san47 an48 1.7361e-09
Knan47 Lan46 Lan47 0.1
Xsvp47 vp47 svp47 channel_skin
Lvp47 svp47 vp48 1.7361e-09
Knvp47 Lvp46 Lvp47 0.1
Xsvn47 vn47 svn47 channel_skin
Lvn47 svn47 vn48 1.7361e-09
Knvn47 Lvn46 Lvn47 0.1
Km47 Lan47 Lvp47 0.1692
Xhap48 ap48 channel_shunt
Xhan48 an48 channel_shunt
Xhvp48 vp48 channel_shunt
Xhvn48 vn48 channel_shunt
Cm48 an48 vp48 4.1667e-14
Xsap48 ap48 sap48 channel_skin
Lap48 sap48 ap49 1.7361e-09
Knap48 Lap47 Lap48 0.1
Xsan48 an48 san48 channel_skin
Lan48 san48 an49 1.7361e-09
Knan48 Lan47 Lan48 0.1
Xsvp48 vp48 svp48 channel_skin
Lvp48 svp48 vp49 1.7361e-09
Knvp48 Lvp47 Lvp48 0.1
Xsvn48 vn48 svn48 channel_skin
Lvn48 svn48 vn49 1.7361e-09
Knvn48 Lvn47 Lvn48 0.1
Km48 Lan48 Lvp48 0.1692
Xhap49 ap49 channel_shunt
Xhan49 an49 channel_shunt
Xhvp49 vp49 channel_shunt
Xhvn49 vn49 channel_shunt
Cm49 an49 vp49 4.1667e-14
Xsap49 ap49 sap49 channel_skin
Lap49 sap49 ap50 1.7361e-09
Knap49 Lap48 Lap49 0.1
Xsan49 an49 san49 channel_skin
Lan49 san49 an50 1.7361e-09
Knan49 Lan48 Lan49 0.1
Xsvp49 vp49 svp49 channel_skin
Lvp49 svp49 vp50 1.7361e-09
Knvp49 Lvp48 Lvp49 0.1
Xsvn49 vn49 svn49 channel_skin
Lvn49 svn49 vn50 1.7361e-09
Knvn49 Lvn48 Lvn49 0.1
Km49 Lan49 Lvp49 0.1692
Xhap50 ap50 channel_shunt
Xhan50 an50 channel_shunt
Xhvp50 vp50 channel_shunt
Xhvn50 vn50 channel_shunt
Cm50 an50 vp50 4.1667e-14
Xsap50 ap50 sap50 channel_skin
Lap50 sap50 ap51 1.7361e-09
Knap50 Lap49 Lap50 0.1
Xsan50 an50 san50 channel_skin
Lan50 san50 an51 1.7361e-09
Knan50 Lan49 Lan50 0.1
Xsvp50 vp50 svp50 channel_skin
Lvp50 svp50 vp51 1.7361e-09
Knvp50 Lvp49 Lvp50 0.1
Xsvn50 vn50 svn50 channel_skin
Lvn50 svn50 vn51 1.7361e-09
Knvn50 Lvn49 Lvn50 0.1
Km50 Lan50 Lvp50 0.1692
Xhap51 ap51 channel_shunt
Xhan51 an51 channel_shunt
Xhvp51 vp51 channel_shunt
Xhvn51 vn51 channel_shunt
Cm51 an51 vp51 4.1667e-14
Xsap51 ap51 sap51 channel_skin
Lap51 sap51 ap52 1.7361e-09
Knap51 Lap50 Lap51 0.1
Xsan51 an51 san51 channel_skin
Lan51 san51 an52 1.7361e-09
Knan51 Lan50 Lan51 0.1
Xsvp51 vp51 svp51 channel_skin
Lvp51 svp51 vp52 1.7361e-09
Knvp51 Lvp50 Lvp51 0.1
Xsvn51 vn51 svn51 channel_skin
Lvn51 svn51 vn52 1.7361e-09
Knvn51 Lvn50 Lvn51 0.1
Km51 Lan51 Lvp51 0.1692
Xhap52 ap52 channel_shunt
Xhan52 an52 channel_shunt
Xhvp52 vp52 channel_shunt
Xhvn52 vn52 channel_shunt
Cm52 an52 vp52 4.1667e-14
Xsap52 ap52 sap52 channel_skin
Lap52 sap52 ap53 1.7361e-09
Knap52 Lap51 Lap52 0.1
Xsan52 an52 san52 channel_skin
Lan52 san52 an53 1.7361e-09
Knan52 Lan51 Lan52 0.1
Xsvp52 vp52 svp52 channel_skin
Lvp52 svp52 vp53 1.7361e-09
Knvp52 Lvp51 Lvp52 0.1
Xsvn52 vn52 svn52 channel_skin
Lvn52 svn52 vn53 1.7361e-09
Knvn52 Lvn51 Lvn52 0.1
Km52 Lan52 Lvp52 0.1692
Xhap53 ap53 channel_shunt
Xhan53 an53 channel_shunt
Xhvp53 vp53 channel_shunt
Xhvn53 vn53 channel_shunt
Cm53 an53 vp53 4.1667e-14
Xsap53 ap53 sap53 channel_skin
Lap53 sap53 ap54 1.7361e-09
Knap53 Lap52 Lap53 0.1
Xsan53 an53 san53 channel_skin
Lan53 san53 an54 1.7361e-09
Knan53 Lan52 Lan53 0.1
Xsvp53 vp53 svp53 channel_skin
Lvp53 svp53 vp54 1.7361e-09
Knvp53 Lvp52 Lvp53 0.1
Xsvn53 vn53 svn53 channel_skin
Lvn53 svn53 vn54 1.7361e-09
Knvn53 Lvn52 Lvn53 0.1
Km53 Lan53 Lvp53 0.1692
Xhap54 ap54 channel_shunt
Xhan54 an54 channel_shunt
Xhvp54 vp54 channel_shunt
Xhvn54 vn54 channel_shunt
Cm54 an54 vp54 4.1667e-14
Xsap54 ap54 sap54 channel_skin
Lap54 sap54 ap55 1.7361e-09
Knap54 Lap53 Lap54 0.1
Xsan54 an54 san54 channel_skin
Lan54 san54 an55 1.7361e-09
Knan54 Lan53 Lan54 0.1
Xsvp54 vp54 svp54 channel_skin
Lvp54 svp54 vp55 1.7361e-09
Knvp54 Lvp53 Lvp54 0.1
Xsvn54 vn54 svn54 channel_skin
Lvn54 svn54 vn55 1.7361e-09
Knvn54 Lvn53 Lvn54 0.1
Km54 Lan54 Lvp54 0.1692
Xhap55 ap55 channel_shunt
Xhan55 an55 channel_shunt
Xhvp55 vp55 channel_shunt
Xhvn55 vn55 channel_shunt
Cm55 an55 vp55 4.1667e-14
Xsap55 ap55 sap55 channel_skin
Lap55 sap55 ap56 1.7361e-09
Knap55 Lap54 Lap55 0.1
Xsan55 an55 san55 channel_skin
Lan55 san55 an56 1.7361e-09
Knan55 Lan54 Lan55 0.1
Xsvp55 vp55 svp55 channel_skin
Lvp55 svp55 vp56 1.7361e-09
Knvp55 Lvp54 Lvp55 0.1
Xsvn55 vn55 svn55 channel_skin
Lvn55 svn55 vn56 1.7361e-09
Knvn55 Lvn54 Lvn55 0.1
Km55 Lan55 Lvp55 0.1692
Xhap56 ap56 channel_shunt
Xhan56 an56 channel_shunt
Xhvp56 vp56 channel_shunt
Xhvn56 vn56 channel_shunt
Cm56 an56 vp56 4.1667e-14
Xsap56 ap56 sap56 channel_skin
Lap56 sap56 ap57 1.7361e-09
Knap56 Lap55 Lap56 0.1
Xsan56 an56 san56 channel_skin
Lan56 san56 an57 1.7361e-09
Knan56 Lan55 Lan56 0.1
Xsvp56 vp56 svp56 channel_skin
Lvp56 svp56 vp57 1.7361e-09
Knvp56 Lvp55 Lvp56 0.1
Xsvn56 vn56 svn56 channel_skin
Lvn56 svn56 vn57 1.7361e-09
Knvn56 Lvn55 Lvn56 0.1
Km56 Lan56 Lvp56 0.1692
Xhap57 ap57 channel_shunt
Xhan57 an57 channel_shunt
Xhvp57 vp57 channel_shunt
Xhvn57 vn57 channel_shunt
Cm57 an57 vp57 4.1667e-14
Xsap57 ap57 sap57 channel_skin
Lap57 sap57 ap58 1.7361e-09
Knap57 Lap56 Lap57 0.1
Xsan57 an57 san57 channel_skin
Lan57 san57 an58 1.7361e-09
Knan57 Lan56 Lan57 0.1
Xsvp57 vp57 svp57 channel_skin
Lvp57 svp57 vp58 1.7361e-09
Knvp57 Lvp56 Lvp57 0.1
Xsvn57 vn57 svn57 channel_skin
Lvn57 svn57 vn58 1.7361e-09
Knvn57 Lvn56 Lvn57 0.1
Km57 Lan57 Lvp57 0.1692
Xhap58 ap58 channel_shunt
Xhan58 an58 channel_shunt
Xhvp58 vp58 channel_shunt
Xhvn58 vn58 channel_shunt
Cm58 an58 vp58 4.1667e-14
Xsap58 ap58 sap58 channel_skin
Lap58 sap58 ap59 1.7361e-09
Knap58 Lap57 Lap58 0.1
Xsan58 an58 san58 channel_skin
Lan58 san58 an59 1.7361e-09
Knan58 Lan57 Lan58 0.1
Xsvp58 vp58 svp58 channel_skin
Lvp58 svp58 vp59 1.7361e-09
Knvp58 Lvp57 Lvp58 0.1
Xsvn58 vn58 svn58 channel_skin
Lvn58 svn58 vn59 1.7361e-09
Knvn58 Lvn57 Lvn58 0.1
Km58 Lan58 Lvp58 0.1692
Xhap59 ap59 channel_shunt
Xhan59 an59 channel_shunt
Xhvp59 vp59 channel_shunt
Xhvn59 vn59 channel_shunt
Cm59 an59 vp59 4.1667e-14
Xsap59 ap59 sap59 channel_skin
Lap59 sap59 ap60 1.7361e-09
Knap59 Lap58 Lap59 0.1
Xsan59 an59 san59 channel_skin
Lan59 san59 an60 1.7361e-09
Knan59 Lan58 Lan59 0.1
Xsvp59 vp59 svp59 channel_skin
Lvp59 svp59 vp60 1.7361e-09
Knvp59 Lvp58 Lvp59 0.1
Xsvn59 vn59 svn59 channel_skin
Lvn59 svn59 vn60 1.7361e-09
Knvn59 Lvn58 Lvn59 0.1
Km59 Lan59 Lvp59 0.1692
Xhap60 ap60 channel_shunt
Xhan60 an60 channel_shunt
Xhvp60 vp60 channel_shunt
Xhvn60 vn60 channel_shunt
Cm60 an60 vp60 4.1667e-14
Xsap60 ap60 sap60 channel_skin
Lap60 sap60 ap61 1.7361e-09
Knap60 Lap59 Lap60 0.1
Xsan60 an60 san60 channel_skin
Lan60 san60 an61 1.7361e-09
Knan60 Lan59 Lan60 0.1
Xsvp60 vp60 svp60 channel_skin
Lvp60 svp60 vp61 1.7361e-09
Knvp60 Lvp59 Lvp60 0.1
Xsvn60 vn60 svn60 channel_skin
Lvn60 svn60 vn61 1.7361e-09
Knvn60 Lvn59 Lvn60 0.1
Km60 Lan60 Lvp60 0.1692
Xhap61 ap61 channel_shunt
Xhan61 an61 channel_shunt
Xhvp61 vp61 channel_shunt
Xhvn61 vn61 channel_shunt
Cm61 an61 vp61 4.1667e-14
Xsap61 ap61 sap61 channel_skin
Lap61 sap61 ap62 1.7361e-09
Knap61 Lap60 Lap61 0.1
Xsan61 an61 san61 channel_skin
Lan61 san61 an62 1.7361e-09
Knan61 Lan60 Lan61 0.1
Xsvp61 vp61 svp61 channel_skin
Lvp61 svp61 vp62 1.7361e-09
Knvp61 Lvp60 Lvp61 0.1
Xsvn61 vn61 svn61 channel_skin
Lvn61 svn61 vn62 1.7361e-09
Knvn61 Lvn60 Lvn61 0.1
Km61 Lan61 Lvp61 0.1692
Xhap62 ap62 channel_shunt
Xhan62 an62 channel_shunt
Xhvp62 vp62 channel_shunt
Xhvn62 vn62 channel_shunt
Cm62 an62 vp62 4.1667e-14
Xsap62 ap62 sap62 channel_skin
Lap62 sap62 ap63 1.7361e-09
Knap62 Lap61 Lap62 0.1
Xsan62 an62 san62 channel_skin
Lan62 san62 an63 1.7361e-09
Knan62 Lan61 Lan62 0.1
Xsvp62 vp62 svp62 channel_skin
Lvp62 svp62 vp63 1.7361e-09
Knvp62 Lvp61 Lvp62 0.1
Xsvn62 vn62 svn62 channel_skin
Lvn62 svn62 vn63 1.7361e-09
Knvn62 Lvn61 Lvn62 0.1
Km62 Lan62 Lvp62 0.1692
Xhap63 ap63 channel_shunt
Xhan63 an63 channel_shunt
Xhvp63 vp63 channel_shunt
Xhvn63 vn63 channel_shunt
Cm63 an63 vp63 4.1667e-14
Xsap63 ap63 sap63 channel_skin
Lap63 sap63 c_ap 1.7361e-09
Knap63 Lap62 Lap63 0.1
Xsan63 an63 san63 channel_skin
Lan63 san63 c_an 1.7361e-09
Knan63 Lan62 Lan63 0.1
Xsvp63 vp63 svp63 channel_skin
Lvp63 svp63 c_vp 1.7361e-09
Knvp63 Lvp62 Lvp63 0.1
Xsvn63 vn63 svn63 channel_skin
Lvn63 svn63 c_vn 1.7361e-09
Knvn63 Lvn62 Lvn63 0.1
Km63 Lan63 Lvp63 0.1692
Xhap64 c_ap channel_half
Xhan64 c_an channel_half
Xhvp64 c_vp channel_half
Xhvn64 c_vn channel_half
Cm64 c_an c_vp 2.0833e-14
Xcon c_ap c_an c_vp c_vn arx_p arx_n vrx_p vrx_n channel_connector
.ends

* MODULE SIDE
.subckt channel_module vtx_p vtx_n pad_p pad_n atx_p atx_n vdd vss
Xch vtx_p vtx_n rx_p rx_n atx_p atx_n arx_p arx_n channel
Cac_p rx_p pad_p 1e-07
Cac_n rx_n pad_n 1e-07
* pad and ESD load, half to each rail
Cpu_p pad_p vdd 1e-13
Cpd_p pad_p vss 1e-13
Cpu_n pad_n vdd 1e-13
Cpd_n pad_n vss 1e-13
* aggressor receiver
Cac_ap arx_p apad_p 1e-07
Cac_an arx_n apad_n 1e-07
Rt_ap apad_p vss 50
Rt_an apad_n vss 50
Cpu_ap apad_p vdd 1e-13
Cpd_ap apad_p vss 1e-13
Cpu_an apad_n vdd 1e-13
Cpd_an apad_n vss 1e-13
.ends
