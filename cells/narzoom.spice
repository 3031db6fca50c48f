* narzoom analog core

.subckt narzoom vdd vss vinp vinn vrefp vrefn vcm clk samp sar fine az
+ lo0 lo1 lo2 lo6 hi0 hi1 hi2 hi6 ul0 ul1 ul2 ul3 ul4 ul5 ul6 uh0 uh1 uh2 uh3 uh4 uh5 uh6 dec chop

* bias
XBIAS vdd vss ib1 ib2 bias

* clock phases and switch drivers
XPH vdd vss clk sar ph1 ph1b ph2 ph2b ph1e ph1eb stb phases
XDRV vdd vss samp sar fine az dec chop
+ lo0 lo1 lo2 lo6 hi0 hi1 hi2 hi6 ul0 ul1 ul2 ul3 ul4 ul5 ul6 uh0 uh1 uh2 uh3 uh4 uh5 uh6
+ ph1 ph1b ph2 ph1e
+ vs vsb p0 pb0 n0 nb0 p1 pb1 n1 nb1 p2 pb2 n2 nb2
+ up0 upb0 un0 unb0 up1 upb1 un1 unb1 up2 upb2 un2 unb2 up3 upb3 un3 unb3
+ up4 upb4 un4 unb4 up5 upb5 un5 unb5 up6 upb6 un6 unb6
+ p6 pb6 n6 nb6 m mb t tb x xb s1 s1b s2 s2b fp fpb fn fnb aze azeb sel selb
+ ch chb drivers

* capacitor DAC
XDAC vdd vss vinp vinn vrefp vrefn vcm tp tn sp sn vs vsb
+ p0 pb0 n0 nb0 p1 pb1 n1 nb1 p2 pb2 n2 nb2
+ up0 upb0 un0 unb0 up1 upb1 un1 unb1 up2 upb2 un2 unb2 up3 upb3 un3 unb3
+ up4 upb4 un4 unb4 up5 upb5 un5 unb5 up6 upb6 un6 unb6
+ p6 pb6 n6 nb6 m mb t tb x xb
+ dac

* loop filter
* Each core's OTA inputs and CMFB control are joined here to the nets that drive them.
XINT1 vdd vss ib1 sp sn x1p x1n vcm aze azeb ph1 ph1b ph2 ph2b g1p g1n g1p g1n cm1 cm1 ch chb
+ integrator1_core
XINT2 vdd vss ib2 x1p x1n x2p x2n vrefp vrefn vcm aze azeb s1 s1b s2 s2b fp fpb fn fnb
+ ph1 ph1b ph2 ph2b g2p g2n g2p g2n cm2 cm2 integrator2_core

* shared comparator
XCMP vdd vss tp tn x2p x2n sel selb stb dec decb comparator

* wire estimates between blocks
CWSP sp vss 30f
CWSN sn vss 30f
CWX1P x1p vss 25f
CWX1N x1n vss 25f
CWX2P x2p vss 25f
CWX2N x2n vss 25f
CWCM vcm vss 200f
CWIB1 ib1 vss 20f
CWIB2 ib2 vss 20f

* chopper lines, from the drivers to the first integrator as far as the x1 lines run
CWCH ch vss 25f
CWCHB chb vss 25f

* wire estimates from the drivers to the DAC's switch strip
* The drivers are placed below the middle of the strip. Each gate line runs along the
* strip's lower edge to its leg, 39 to 111 um either side of the centre, plus
* 10 um down to the drivers, at 0.16 fF/um (0.3 um met2 at Magic's 0.08 fF/um to the
* substrate, doubled for the neighbouring lines). The rails along the strip are in the
* extracted DAC, so their lines get only the drop into the strip, 15 um to the rails
* below the nfets and 40 um across both device rows to those above the pfets.
CWP0 p0 vss 9f
CWPB0 pb0 vss 9f
CWN0 n0 vss 9f
CWNB0 nb0 vss 9f
CWP1 p1 vss 10f
CWPB1 pb1 vss 10f
CWN1 n1 vss 10f
CWNB1 nb1 vss 10f
CWP2 p2 vss 12f
CWPB2 pb2 vss 12f
CWN2 n2 vss 12f
CWNB2 nb2 vss 12f
CWUP0 up0 vss 19f
CWUPB0 upb0 vss 19f
CWUN0 un0 vss 19f
CWUNB0 unb0 vss 19f
CWUP1 up1 vss 19f
CWUPB1 upb1 vss 19f
CWUN1 un1 vss 19f
CWUNB1 unb1 vss 19f
CWUP2 up2 vss 17f
CWUPB2 upb2 vss 17f
CWUN2 un2 vss 17f
CWUNB2 unb2 vss 17f
CWUP3 up3 vss 17f
CWUPB3 upb3 vss 17f
CWUN3 un3 vss 17f
CWUNB3 unb3 vss 17f
CWUP4 up4 vss 15f
CWUPB4 upb4 vss 15f
CWUN4 un4 vss 15f
CWUNB4 unb4 vss 15f
CWUP5 up5 vss 14f
CWUPB5 upb5 vss 14f
CWUN5 un5 vss 14f
CWUNB5 unb5 vss 14f
CWUP6 up6 vss 13f
CWUPB6 upb6 vss 13f
CWUN6 un6 vss 13f
CWUNB6 unb6 vss 13f
CWP6 p6 vss 8f
CWPB6 pb6 vss 8f
CWN6 n6 vss 8f
CWNB6 nb6 vss 8f
CWVS vs vss 2.4f
CWVSB vsb vss 6.4f
CWM m vss 2.4f
CWMB mb vss 6.4f
CWT t vss 2.4f
CWTB tb vss 6.4f
CWX x vss 2.4f
CWXB xb vss 6.4f
.ends narzoom
