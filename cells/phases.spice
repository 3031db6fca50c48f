* narzoom phase generator

* logic gates at minimum length, pfet twice the nfet
* The pfets are high-threshold devices. A standard pfet at l = 0.15 leaks 56 nA with its gate
* at vdd at fast_hot, and this block drew 1.3 uA there, nearly all of it leakage.
.subckt ph_inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ph_inv

* output buffer stage, four times the gate
.subckt ph_buf4 a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.0 ps=4.0
.ends ph_buf4

.subckt ph_nor2 a b y vdd vss
XP1 mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.0 ps=4.0
XP2 y b mid vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.0 ps=4.0
XN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ph_nor2

.subckt ph_nand2 a b y vdd vss
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ph_nand2

* delay stage: a poly resistor into a MIM capacitor between two inverters
* About 110 kohm and 0.2 pF give 16 ns at typical, so the non-overlap gap stays above
* 10 ns at the fast corner, where gate delays alone would give well under 1 ns.
.subckt ph_delay a y vdd vss
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR m r vss sky130_fd_pr__res_high_po_0p35 l=120
XC r vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XP2 y r vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 y r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ph_delay

.subckt phases vdd vss clk sar ph1 ph1b ph2 ph2b ph1e ph1eb stb

* input conditioning
XI0 clk clkb vdd vss ph_inv
XI1 clkb clki vdd vss ph_inv

* non-overlapping pair, ph1 falling one delay after ph1e and ph2 rising one delay after ph1
XNE clkb p2d e1 vdd vss ph_nor2
XDE e1 e1d vdd vss ph_delay
XNL e1 e1d l1b vdd vss ph_nor2
XIL l1b l1 vdd vss ph_inv
XD1 l1 l1d vdd vss ph_delay
XN2 clki l1d p2 vdd vss ph_nor2
XD2 p2 p2d vdd vss ph_delay

* output buffers with complements
XBE0 e1 e1x vdd vss ph_inv
XBE1 e1x ph1e vdd vss ph_buf4
XBE2 e1 ph1eb vdd vss ph_buf4
XB10 l1 ph1b vdd vss ph_buf4
XB11 l1b ph1 vdd vss ph_buf4
XB20 p2 p2x vdd vss ph_inv
XB21 p2x ph2 vdd vss ph_buf4
XB22 p2x p2y vdd vss ph_inv
XB23 p2y ph2b vdd vss ph_buf4

* comparator strobe: ph2 in the SAR pass, ph1 in the fine pass
XS0 sar sarb vdd vss ph_inv
XS1 sar p2 sa vdd vss ph_nand2
XS2 sarb l1 sb vdd vss ph_nand2
XS3 sa sb stbi vdd vss ph_nand2
XS4 stbi stbx vdd vss ph_inv
XS5 stbx stb vdd vss ph_buf4

* wire estimates on the phase lines, which run to every block
CW1 ph1 vss 40f
CW2 ph1b vss 40f
CW3 ph2 vss 40f
CW4 ph2b vss 40f
CW5 ph1e vss 30f
CW6 ph1eb vss 30f
CW7 stb vss 20f
.ends phases
