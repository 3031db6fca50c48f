* Constant-gm bias reference

.subckt bias vdd vss ib1 ib2

* pfet mirror, 0.25 uA a branch
* L = 2 keeps gm/gds near 1000, W = 4 puts vsg near 1.0 V (gm/ID 16), 1.1 V at slow_cold.
XMP1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 casc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cascode bias
* A long narrow diode puts casc about 0.15 V above the cascodes' own gate voltage, which holds
* every sink's drain near 0.2 V, so the outputs stay flat down to a pin voltage of 0.3 V.
XMB casc casc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Beta multiplier, K = 4 by width
* M1 runs at gm/ID 14 and M2 at gm/ID 19, with cascodes at gm/ID 20. M2 is one wide device on
* purpose. Narrow M1 sits higher in threshold than M2, and that step adds a temperature-flat part
* to the resistor voltage, which keeps fast_hot within 20% of typical. Four M1 units in M2's place
* give +32% there.
XMC1 ngate casc n1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1 n1 ngate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC2 pgate casc n2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 n2 ngate degen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 290 kOhm, sets 0.25 uA
XR1 degen vss vss sky130_fd_pr__res_high_po w=0.35 l=292

* Start-up
* In the zero-current state pgate sits near vdd and ngate near 0 V, so MSP charges kick and MSK
* pulls pgate down. Once the core runs, pgate lies within 0.4 V of ngate and MSP is off, so the
* start-up draws only leakage.
XMSP kick ngate pgate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN kick ngate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSK pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Output sinks, two cascoded M1 units each for 0.5 uA
XCO1A ib1 casc o1a vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO1A o1a ngate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCO1B ib1 casc o1b vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO1B o1b ngate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCO2A ib2 casc o2a vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2A o2a ngate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCO2B ib2 casc o2b vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2B o2b ngate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bias
