* Second integrator

* The core brings the OTA input gates (ap, an) and the CMFB control (cmi) out
* apart from the nets that drive them (gp, gn, cmo), so that a testbench can
* break the differential and common-mode loops. The level above joins them.
.subckt integrator2_core vdd vss ib x1p x1n x2p x2n vrefp vrefn vcm az azb s1 s1b s2 s2b
+ fp fpb fn fnb ph1 ph1b ph2 ph2b gp gn ap an cmo cmi

* Bias from ib
* ib sinks 0.5 uA from this diode. Mirrors are built of one unit a type, as in
* the first integrator.
xmpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb1 vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cascode gate biases
* The same long diodes as in the first integrator at the same 0.125 uA, which
* leave 0.22 to 0.29 V across the current sources over the corners.
xmpb2 vbnc ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmncb1 vbnc vbnc vbncm vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmncb2 vbncm vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpcb1 vbpc vbpc vbpcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpcb2 vbpcm vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Input pair and tail
* The first integrator's current densities at 0.19 uA a side, 3.9 uS.
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1 foldp ap tail vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmi2 foldn an tail vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Folding sources, 0.375 uA each
xmp1 foldp ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 foldn ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output cascodes
xmpc1 x2p vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpc2 x2n vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnc1 x2p vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnc2 x2n vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Output sinks on the CMFB control
xmn1 sinkp cmi vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 sinkn cmi vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Switched-capacitor CMFB
* The sense capacitors hold vcm - vbn, refreshed in ph2 from capacitors
* charged in ph1. It runs in every cycle, whatever s1 and s2 do.
xccp x2p cmo sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=3 mult=3
xccn x2n cmo sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=3 mult=3
xcsp rap rbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2 mult=2
xcsn ran rbn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2 mult=2
xs1n rap ph1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p rap ph1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2n rap ph2 x2p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p rap ph2b x2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3n ran ph1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3p ran ph1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4n ran ph2 x2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4p ran ph2b x2n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5 rbp ph1 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6 rbp ph2 cmo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7 rbn ph1 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8 rbn ph2 cmo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Integrating, sampling and feedback capacitors
* Units of 5 x 5 um give Cint2 : C2s : Cfb = 20 : 8 : 3 exactly.
xcip gp x2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=20 mult=20
xcin gn x2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=20 mult=20
xcsap tp bsp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=8 mult=8
xcsan tn bsn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=8 mult=8
xcfp tp bfp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=3 mult=3
xcfn tn bfn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=3 mult=3

* Sample x1 in s1
xt1n bsp s1 x1p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1p bsp s1b x1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2n bsn s1 x1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2p bsn s1b x1n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3n tp s1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3p tp s1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt4n tn s1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt4p tn s1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt5n bfp s1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt5p bfp s1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt6n bfn s1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt6p bfn s1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Integrate in s2
xu1n bsp s2 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu1p bsp s2b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2n bsn s2 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2p bsn s2b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3n tp s2 gp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3p tp s2b gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4n tn s2 gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4p tn s2b gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5n bfp s2 selp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5p bfp s2b selp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu6n bfn s2 seln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu6p bfn s2b seln vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Select the feedback reference
* fp puts vrefp on the P side and vrefn on the N side, fn the other way round.
* The s2 switch in series lets fp and fn be held for the whole cycle.
xr1n selp fp vrefp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1p selp fpb vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2n selp fn vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2p selp fnb vrefn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3n seln fp vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3p seln fpb vrefn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4n seln fn vrefp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4p seln fnb vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Reset Cint2 in az
xa1n gp az x2p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1p gp azb x2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2n gn az x2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2p gn azb x2n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends integrator2_core
