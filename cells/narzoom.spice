* narzoom analog core

.subckt narzoom vdd vss vinp vinn vrefp vrefn vcm clk samp sar fine az
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 hi0 hi1 hi2 hi3 hi4 hi5 hi6 dec chop

* bias
XBIAS vdd vss ib1 ib2 bias

* clock phases and switch drivers
XPH vdd vss clk sar ph1 ph1b ph2 ph2b ph1e ph1eb stb phases
XDRV vdd vss samp sar fine az dec chop
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 hi0 hi1 hi2 hi3 hi4 hi5 hi6 ph1 ph1b ph2 ph1e
+ vs vsb p0 pb0 n0 nb0 p1 pb1 n1 nb1 p2 pb2 n2 nb2 p3 pb3 n3 nb3 p4 pb4 n4 nb4
+ p5 pb5 n5 nb5 p6 pb6 n6 nb6 m mb t tb x xb s1 s1b s2 s2b fp fpb fn fnb aze azeb sel selb
+ ch chb drivers

* capacitor DAC
XDAC vdd vss vinp vinn vrefp vrefn vcm tp tn sp sn vs vsb
+ p0 pb0 n0 nb0 p1 pb1 n1 nb1 p2 pb2 n2 nb2 p3 pb3 n3 nb3 p4 pb4 n4 nb4 p5 pb5 n5 nb5
+ p6 pb6 n6 nb6 m mb t tb x xb
+ dac

* loop filter
XINT1 vdd vss ib1 sp sn x1p x1n vcm aze azeb ph1 ph1b ph2 ph2b ch chb integrator1
XINT2 vdd vss ib2 x1p x1n x2p x2n vrefp vrefn vcm aze azeb s1 s1b s2 s2b fp fpb fn fnb
+ ph1 ph1b ph2 ph2b integrator2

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
* strip's lower edge to its group's leg, 35 to 120 um either side of the centre, plus
* 10 um down to the drivers, at 0.16 fF/um (0.3 um met2 at Magic's 0.08 fF/um to the
* substrate, doubled for the neighbouring lines). The rails along the strip are in the
* extracted DAC, so their lines get only the drop into the strip, 15 um to the rails
* below the nfets and 40 um across both device rows to those above the pfets.
CWP0 p0 vss 9f
CWPB0 pb0 vss 9f
CWN0 n0 vss 9f
CWNB0 nb0 vss 9f
CWP1 p1 vss 12f
CWPB1 pb1 vss 12f
CWN1 n1 vss 12f
CWNB1 nb1 vss 12f
CWP2 p2 vss 14f
CWPB2 pb2 vss 14f
CWN2 n2 vss 14f
CWNB2 nb2 vss 14f
CWP3 p3 vss 16f
CWPB3 pb3 vss 16f
CWN3 n3 vss 16f
CWNB3 nb3 vss 16f
CWP4 p4 vss 18f
CWPB4 pb4 vss 18f
CWN4 n4 vss 18f
CWNB4 nb4 vss 18f
CWP5 p5 vss 21f
CWPB5 pb5 vss 21f
CWN5 n5 vss 21f
CWNB5 nb5 vss 21f
CWP6 p6 vss 7f
CWPB6 pb6 vss 7f
CWN6 n6 vss 7f
CWNB6 nb6 vss 7f
CWVS vs vss 2.4f
CWVSB vsb vss 6.4f
CWM m vss 2.4f
CWMB mb vss 6.4f
CWT t vss 2.4f
CWTB tb vss 6.4f
CWX x vss 2.4f
CWXB xb vss 6.4f
.ends narzoom
