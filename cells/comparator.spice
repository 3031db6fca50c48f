* Shared decision comparator

.subckt comparator vdd vss tp tn x2p x2n sel selb clk dec decb

* Input mux
* The top plates and x2 swap sides here, so dec = 1 for tn > tp and for x2p > x2n.
* Low-threshold switches keep a few kilohms at 0.9 V on the slow_cold corner, where standard ones
* are nearly off and their mismatch turns the input pair's channel charge into offset. L = 0.5
* and the inputs' 0.3 V distance from the rails hold the off switches' leakage to about 0.1 mV of
* top-plate difference over six cycles at fast_hot.
XTXPN x2p sel inp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTXPP x2p selb inp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTXNN x2n sel inn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTXNP x2n selb inn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTTNN tn selb inp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTTNP tn sel inp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTTPN tp selb inn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTTPP tp sel inn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* StrongARM tail
* The tail is kept weak so the tail node falls over nanoseconds. A fast tail kicks the inputs by
* 0.2 V through the input pair's gate capacitance, and the mux switches' mismatch then turns that
* kick into millivolts of offset. Decisions still take 25 ns at slow_cold.
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Input pair, 4 um2 each for 2.4 mV of offset sigma
XMIP drainp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN drainn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cross-coupled latch
* Its mismatch reaches the input divided by ten or more, so these stay small.
XMLNP latchp latchn drainp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLNN latchn latchp drainn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLPP latchp latchn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLPN latchn latchp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Precharge while clk is low
* The latchn device is drawn wider, 0.5 against 0.42 um. After reset, integrator 2 presents
* exactly zero, and with no noise in the simulation a symmetric latch hangs undecided through
* the phase and falls either way at precharge. The extra junction on latchn resolves a zero
* input to dec = 1, as the loop's model does, for 0.2 mV of systematic offset.
XMRP latchp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRN latchn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRDP drainp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRDN drainn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Low-threshold inverters
* Both latch outputs dip together before the latch regenerates, to about 0.7 V when it is nearly
* metastable on slow_cold. The inverters switch at 0.43 to 0.55 V over the corners, so the dip
* does not reach the SR latch as a set.
XISPN setp latchp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XISPP setp latchp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XISNN setn latchn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XISNP setn latchn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SR latch of two NOR gates, holding through precharge
XNDA dec setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNDB dec decb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPDA decp1 setn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPDB dec decb decp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNBA decb setp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNBB decb dec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPBA decp2 setp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPBB decb dec decp2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends comparator
