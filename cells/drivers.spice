* narzoom switch drivers

* logic gates at minimum length, pfet twice the nfet
* The pfets are high-threshold devices. A standard pfet at l = 0.15 leaks 56 nA with its gate
* at vdd at fast_hot, and this block drew 2.3 uA there, nearly all of it leakage.
.subckt dr_inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dr_inv

* line driver, four times the gate, for the eight switch gates and the wire of a chopper line
.subckt dr_inv4 a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.0 ps=4.0
.ends dr_inv4

.subckt dr_nand2 a b y vdd vss
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends dr_nand2

.subckt dr_nand3 a b c y vdd vss
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3 y c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XN2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XN3 m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends dr_nand3

* AND with both polarities out: yb = not(a and b), y = a and b
.subckt dr_and2 a b y yb vdd vss
XG a b yb vdd vss dr_nand2
XI yb y vdd vss dr_inv
.ends dr_and2

.subckt dr_and3 a b c y yb vdd vss
XG a b c yb vdd vss dr_nand3
XI yb y vdd vss dr_inv
.ends dr_and3

* one group: the decision picks the high or the low level code, and the reference
* switches close only while ref is high
.subckt dr_group lo hi dec decb ref p pb n nb vdd vss
XMH hi bit dec decb vdd vss dr_tg
XML lo bit decb dec vdd vss dr_tg
XI0 bit bitb vdd vss dr_inv
XP ref bit p pb vdd vss dr_and2
XN ref bitb n nb vdd vss dr_and2
.ends dr_group

* pass gate of the level mux, closed while on is high
.subckt dr_tg a b on onb vdd vss
XN a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP a onb b vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends dr_tg

.subckt drivers vdd vss samp sar fine az dec chop
+ lo0 lo1 lo2 lo6 hi0 hi1 hi2 hi6 ul0 ul1 ul2 ul3 ul4 ul5 ul6 uh0 uh1 uh2 uh3 uh4 uh5 uh6
+ ph1 ph1b ph2 ph1e
+ vs vsb p0 pb0 n0 nb0 p1 pb1 n1 nb1 p2 pb2 n2 nb2
+ up0 upb0 un0 unb0 up1 upb1 un1 unb1 up2 upb2 un2 unb2 up3 upb3 un3 unb3
+ up4 upb4 un4 unb4 up5 upb5 un5 unb5 up6 upb6 un6 unb6
+ p6 pb6 n6 nb6 m mb t tb x xb s1 s1b s2 s2b fp fpb fn fnb aze azeb sel selb
+ ch chb

* decision in both polarities
XD0 dec decb vdd vss dr_inv
XD1 decb decr vdd vss dr_inv

* mode lines
XM0 samp sampb vdd vss dr_inv
XM1 sar sarb vdd vss dr_inv
XM2 ph2 ph2n vdd vss dr_inv

* reference enable: ph2, or the whole cycle outside the sampling cycles
XR0 ph2n samp refb vdd vss dr_nand2
XR1 refb refn vdd vss dr_inv
XR2 refn ref vdd vss dr_inv

* sampling switches, one line for every bottom plate
XS samp ph1 vs vsb vdd vss dr_and2

* binary groups
XG0 lo0 hi0 decr decb ref p0 pb0 n0 nb0 vdd vss dr_group
XG1 lo1 hi1 decr decb ref p1 pb1 n1 nb1 vdd vss dr_group
XG2 lo2 hi2 decr decb ref p2 pb2 n2 nb2 vdd vss dr_group

* upper elements
* The controller sets each element's bit of both levels on the falling edge, before phase 2,
* so the decision still picks the level directly, as for the binary groups.
XU0 ul0 uh0 decr decb ref up0 upb0 un0 unb0 vdd vss dr_group
XU1 ul1 uh1 decr decb ref up1 upb1 un1 unb1 vdd vss dr_group
XU2 ul2 uh2 decr decb ref up2 upb2 un2 unb2 vdd vss dr_group
XU3 ul3 uh3 decr decb ref up3 upb3 un3 unb3 vdd vss dr_group
XU4 ul4 uh4 decr decb ref up4 upb4 un4 unb4 vdd vss dr_group
XU5 ul5 uh5 decr decb ref up5 upb5 un5 unb5 vdd vss dr_group
XU6 ul6 uh6 decr decb ref up6 upb6 un6 unb6 vdd vss dr_group

* extra unit: a normal unit in the fine pass, parked at vcm in the SAR pass
XX0 ref sarb refx vdd vss dr_and2x
XG6 lo6 hi6 decr decb refx p6 pb6 n6 nb6 vdd vss dr_group
XX1 ref sar m mb vdd vss dr_and2

* top plates to vcm and to the first integrator
XT samp ph1e t tb vdd vss dr_and2
XX fine ph2 x xb vdd vss dr_and2

* second integrator: sample x1, transfer, and the feedback capacitor by the decision
XI1 fine ph1 s1 s1b vdd vss dr_and2
XI2 fine ph2 s2 s2b vdd vss dr_and2
XFP fine ph2 decr fp fpb vdd vss dr_and3
XFN fine ph2 decb fn fnb vdd vss dr_and3

* reset and auto-zero
XA0 az azi vdd vss dr_inv
XA1 azi aze vdd vss dr_inv
XA2 aze azeb vdd vss dr_inv

* comparator input: the integrator outside the SAR pass
XC0 sarb selb vdd vss dr_inv
XC1 selb sel vdd vss dr_inv

* chopper state, latched late in ph1
* chop changes on the rising clock edge, as ph2 ends. The latch holds it until ph1 has
* been high for a few microseconds, so the chopper never changes while x still joins the
* DAC to the summing nodes, nor while x1 settles from the kick that the start of ph1 gives
* it. A change inside that kick leaves charge in transit on the wrong side of the input
* chopper, a 210 uV step of x1 at fast_hot in both directions.
XKL ph1b late lateb vdd vss dr_late
XK0 chop hold late lateb vdd vss dr_tg
XK1 hold holdb vdd vss dr_inv
XK2 holdb holdf vdd vss dr_inv
XK3 holdf hold lateb late vdd vss dr_tg
XK4 holdb ch vdd vss dr_inv4
XK5 holdf chb vdd vss dr_inv4

* wire estimates inside the latch
* Without them the latch nodes held only their devices' capacitance, and whole-converter
* runs let the held state jump to the other rail within one 0.9 ns timestep.
CWK1 hold vss 2f
CWK2 holdb vss 2f
CWK3 holdf vss 2f
.ends drivers

* late enable, rising several microseconds after ab falls and falling as ab rises
* Eight w=0.42 l=15 pfets in series charge five MIM units, because a single long pfet fails
* the kit's model check. The enable rose 6.3 us after ab fell at fast_hot, 8.7 us at tt and
* 11.5 us at ss, 1.7 V and 0 C in a standalone transient, which leaves most of ph1 for x1 to
* settle. The first inverter has long devices to hold its current low on the slow ramp.
.subckt dr_late ab y yb vdd vss
XP1 s1 ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 s2 ab s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 s3 ab s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP4 s4 ab s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP5 s5 ab s4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP6 s6 ab s5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP7 s7 ab s6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP8 slow ab s7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN slow ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=5 mult=5
XPI yb slow vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNI yb slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2 yb y vdd vss dr_inv
.ends dr_late

* AND gate with one output, for an internal enable
.subckt dr_and2x a b y vdd vss
XG a b yb vdd vss dr_nand2
XI yb y vdd vss dr_inv
.ends dr_and2x
