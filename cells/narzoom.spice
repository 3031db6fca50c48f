* narzoom analog core

.subckt narzoom vdd vss vinp vinn vrefp vrefn vcm clk samp sar fine az
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 hi0 hi1 hi2 hi3 hi4 hi5 hi6 dec

* bias
XBIAS vdd vss ib1 ib2 bias

* clock phases and switch drivers
XPH vdd vss clk sar ph1 ph1b ph2 ph2b ph1e ph1eb stb phases
XDRV vdd vss samp sar fine az dec
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 hi0 hi1 hi2 hi3 hi4 hi5 hi6 ph1 ph2 ph1e
+ vs vsb p0 pb0 n0 nb0 p1 pb1 n1 nb1 p2 pb2 n2 nb2 p3 pb3 n3 nb3 p4 pb4 n4 nb4
+ p5 pb5 n5 nb5 p6 pb6 n6 nb6 m mb t tb x xb s1 s1b s2 s2b fp fpb fn fnb aze azeb sel selb
+ drivers

* capacitor DAC
XDAC vdd vss vinp vinn vrefp vrefn vcm tp tn sp sn vs vsb
+ p0 pb0 n0 nb0 p1 pb1 n1 nb1 p2 pb2 n2 nb2 p3 pb3 n3 nb3 p4 pb4 n4 nb4 p5 pb5 n5 nb5
+ p6 pb6 n6 nb6 m mb t tb x xb
+ dac

* loop filter
XINT1 vdd vss ib1 sp sn x1p x1n vcm aze azeb ph1 ph1b ph2 ph2b integrator1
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
.ends narzoom
