* narzoom capacitor DAC

* unit capacitor, top plate (capm) first
.subckt dac_unit top bot
XC top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends dac_unit

* binary groups, one instance a unit so that each unit draws its own mismatch
.subckt dac_g2 top bot
X0 top bot dac_unit
X1 top bot dac_unit
.ends dac_g2

.subckt dac_g4 top bot
X0 top bot dac_g2
X1 top bot dac_g2
.ends dac_g4

.subckt dac_g8 top bot
X0 top bot dac_g4
X1 top bot dac_g4
.ends dac_g8

.subckt dac_g16 top bot
X0 top bot dac_g8
X1 top bot dac_g8
.ends dac_g16

.subckt dac_g32 top bot
X0 top bot dac_g16
X1 top bot dac_g16
.ends dac_g32

* transmission gate
* widths wn and wp in um at L = 0.15 um, the pfet twice the nfet for a flat on-resistance at mid-rail
.subckt dac_tg a b on onb vdd vss wn=0.42 wp=0.84
XN a on b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XP a onb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends dac_tg

* one side of one group: the input through a transmission gate, vrefp through a pfet
* and vrefn through an nfet
* Single devices serve the references because each sees more than 1.3 V of gate drive.
* Switch width grows with the group only from 8 units up. The smaller groups settle in a
* few ns anyway, and the minimum switch keeps their junction load on the bottom plate low.
.subckt dac_leg bot vin vrefp vrefn s sb upb down vdd vss wn=0.42 wp=0.84
XS vin bot s sb vdd vss dac_tg wn={wn} wp={wp}
XU vrefp upb bot vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XD vrefn down bot vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends dac_leg

.subckt dac vdd vss vinp vinn vrefp vrefn vcm tp tn sp sn vs vsb
+ p0 pb0 n0 nb0 p1 pb1 n1 nb1 p2 pb2 n2 nb2 p3 pb3 n3 nb3 p4 pb4 n4 nb4 p5 pb5 n5 nb5
+ p6 pb6 n6 nb6 m mb t tb x xb

* capacitor array, P side (group i has 2^i units, group 6 is the extra unit)
XCP0 tp bp0 dac_unit
XCP1 tp bp1 dac_g2
XCP2 tp bp2 dac_g4
XCP3 tp bp3 dac_g8
XCP4 tp bp4 dac_g16
XCP5 tp bp5 dac_g32
XCP6 tp bp6 dac_unit

* capacitor array, N side
XCN0 tn bn0 dac_unit
XCN1 tn bn1 dac_g2
XCN2 tn bn2 dac_g4
XCN3 tn bn3 dac_g8
XCN4 tn bn4 dac_g16
XCN5 tn bn5 dac_g32
XCN6 tn bn6 dac_unit

* bottom-plate switches, where p selects vrefp on the P side and vrefn on the N side
XLP0 bp0 vinp vrefp vrefn vs vsb pb0 n0 vdd vss dac_leg
XLP1 bp1 vinp vrefp vrefn vs vsb pb1 n1 vdd vss dac_leg
XLP2 bp2 vinp vrefp vrefn vs vsb pb2 n2 vdd vss dac_leg
XLP3 bp3 vinp vrefp vrefn vs vsb pb3 n3 vdd vss dac_leg wn=0.84 wp=1.68
XLP4 bp4 vinp vrefp vrefn vs vsb pb4 n4 vdd vss dac_leg wn=1.68 wp=3.36
XLP5 bp5 vinp vrefp vrefn vs vsb pb5 n5 vdd vss dac_leg wn=3.36 wp=6.72
XLP6 bp6 vinp vrefp vrefn vs vsb pb6 n6 vdd vss dac_leg
XLN0 bn0 vinn vrefp vrefn vs vsb nb0 p0 vdd vss dac_leg
XLN1 bn1 vinn vrefp vrefn vs vsb nb1 p1 vdd vss dac_leg
XLN2 bn2 vinn vrefp vrefn vs vsb nb2 p2 vdd vss dac_leg
XLN3 bn3 vinn vrefp vrefn vs vsb nb3 p3 vdd vss dac_leg wn=0.84 wp=1.68
XLN4 bn4 vinn vrefp vrefn vs vsb nb4 p4 vdd vss dac_leg wn=1.68 wp=3.36
XLN5 bn5 vinn vrefp vrefn vs vsb nb5 p5 vdd vss dac_leg wn=3.36 wp=6.72
XLN6 bn6 vinn vrefp vrefn vs vsb nb6 p6 vdd vss dac_leg

* extra unit parked at vcm during the SAR pass
XMP vcm bp6 m mb vdd vss dac_tg
XMN vcm bn6 m mb vdd vss dac_tg

* top plates to vcm in the early phase
* Kept at the minimum size: its charge injection lands on the top plate in every fine cycle,
* and only the mismatch between the two sides reaches the code.
XTP vcm tp t tb vdd vss dac_tg
XTN vcm tn t tb vdd vss dac_tg

* top plates to the summing nodes in phi2 of the fine pass
XXP tp sp x xb vdd vss dac_tg wn=0.84 wp=1.68
XXN tn sn x xb vdd vss dac_tg wn=0.84 wp=1.68

.ends dac
