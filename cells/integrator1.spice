* First integrator

* The core brings the OTA input gates (ap, an) and the CMFB control (cmi) out
* apart from the nets that drive them (gp, gn, cmo), so that a testbench can
* break the differential and common-mode loops. The level above joins them.
.subckt integrator1_core vdd vss ib sp sn x1p x1n vcm az azb ph1 ph1b ph2 ph2b
+ gp gn ap an cmo cmi ch chb

* Bias from ib
* ib sinks 0.5 uA from this diode. Every mirror is built of one w=2 l=4 unit,
* because mirrors of unequal width miss their ratio by up to 25% here.
xmpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb1 vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascode gate biases
* Long narrow diodes in strong inversion leave 0.21 to 0.27 V across the current
* sources over the corners. Each is a series pair because w=0.42 l=20 fails the
* kit's model check at ss.
xmpb2 vbnc ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmncb1 vbnc vbnc vbncm vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmncb2 vbncm vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpcb1 vbpc vbpc vbpcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpcb2 vbpcm vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Input pair and tail
* gm/ID of 21 at 0.6 uA a side gives 13 uS. l=2 keeps the drain resistance
* close to that of the folding source.
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1 foldp ap tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi2 foldn an tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Folding sources, 1.25 uA each at the diode's density
xmp1 foldp ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 foldn ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output cascodes
xmpc1 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc2 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnc1 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnc2 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Output sinks on the CMFB control, 0.62 uA each at vbn density
xmn1 sinkp cmi vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 sinkn cmi vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Switched-capacitor CMFB
* The sense capacitors hold vcm - vbn, so cmo settles where the output common
* mode is vcm. The refresh capacitors are charged in ph1 and shared in ph2.
xccp x1p cmo sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2 mult=2
xccn x1n cmo sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2 mult=2
xcsp rap rbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2 mult=2
xcsn ran rbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2 mult=2
xs1n rap ph1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p rap ph1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2n rap ph2 x1p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p rap ph2b x1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3n ran ph1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3p ran ph1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4n ran ph2 x1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4p ran ph2b x1n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5 rbp ph1 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6 rbp ph2 cmo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7 rbn ph1 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8 rbn ph2 cmo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Offset storage, 4.1 pF a side
* Sized for the noise it holds through a conversion, about 80 uV rms
* differential at tt, rather than for the stored offset.
xcozp storep gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=20 mult=20
xcozn storen gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=20 mult=20

* Integrating capacitors
* 42 units and one of 2/3 area, so that 64 DAC units over Cint1 is 1.5.
* mult scales each draw of the kit's mismatch model to the whole capacitor.
xcip sp x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=42 mult=42
xcipf sp x1p sky130_fd_pr__cap_mim_m3_1 w=8.14 l=8.14
xcin sn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=42 mult=42
xcinf sn x1n sky130_fd_pr__cap_mim_m3_1 w=8.14 l=8.14

* Auto-zero switches
* In az the OTA closes on itself through gp and gn while the summing nodes sit
* at vcm, so Cint1 is reset and the offset is stored on the offset capacitors.
* The gp and gn switches close on the OTA's own outputs, inside the chopper.
xa1n gp az outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1p gp azb outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2n gn az outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2p gn azb outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3n sp az vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3p sp azb vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4n sn az vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4p sn azb vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Input chopper, straight while ch is low
* Minimum switches, because they only join the summing nodes to the storage plates,
* which sit within the residual offset of them.
xh1n sp chb storep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1p sp ch storep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2n sn chb storen vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2p sn ch storen vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh3n sp ch storen vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh3p sp chb storen vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh4n sn ch storep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh4p sn chb storep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output chopper, straight while ch is low
* The OTA drives x1 as a current source, so the switch resistance forms a pole only with
* the few tens of fF at the OTA's own outputs, above 500 MHz, and not with the 6.5 pF on
* x1. The switches' capacitance is what slows the loop. At 1/2 um they add 0.2 % to its
* time constant (unity gain 125.5 to 125.3 kHz at tt), where 5/10 um for 1.4 kohm added
* 1.0 %. Low-threshold devices keep them below 9 kohm at mid-rail at slow_cold.
xk1n outp chb x1p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1p outp ch x1p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk2n outn chb x1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2p outn ch x1n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk3n outp ch x1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk3p outp chb x1n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk4n outn ch x1p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk4p outn chb x1p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends integrator1_core
