* narzoom capacitor DAC

* unit capacitor, top plate (capm) first
.subckt dac_unit top bot
XC top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends dac_unit

* groups of 2, 4 and 8 units, one instance a unit so that each unit draws its own mismatch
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
+ p0 pb0 n0 nb0 p1 pb1 n1 nb1 p2 pb2 n2 nb2
+ up0 upb0 un0 unb0 up1 upb1 un1 unb1 up2 upb2 un2 unb2 up3 upb3 un3 unb3
+ up4 upb4 un4 unb4 up5 upb5 un5 unb5 up6 upb6 un6 unb6
+ p6 pb6 n6 nb6 m mb t tb x xb

* capacitor array, P side
* Binary groups 0 to 2 have 1, 2 and 4 units, group 6 is the extra unit, and the upper
* elements u0 to u6 have 8 units each, which the fine pass shuffles.
XCP0 tp bp0 dac_unit
XCP1 tp bp1 dac_g2
XCP2 tp bp2 dac_g4
XCPU0 tp bpu0 dac_g8
XCPU1 tp bpu1 dac_g8
XCPU2 tp bpu2 dac_g8
XCPU3 tp bpu3 dac_g8
XCPU4 tp bpu4 dac_g8
XCPU5 tp bpu5 dac_g8
XCPU6 tp bpu6 dac_g8
XCP6 tp bp6 dac_unit

* capacitor array, N side
XCN0 tn bn0 dac_unit
XCN1 tn bn1 dac_g2
XCN2 tn bn2 dac_g4
XCNU0 tn bnu0 dac_g8
XCNU1 tn bnu1 dac_g8
XCNU2 tn bnu2 dac_g8
XCNU3 tn bnu3 dac_g8
XCNU4 tn bnu4 dac_g8
XCNU5 tn bnu5 dac_g8
XCNU6 tn bnu6 dac_g8
XCN6 tn bn6 dac_unit

* bottom-plate switches, where p selects vrefp on the P side and vrefn on the N side
* Each upper element keeps the switch width of the old group of 8 units, which settled
* its 8 units as fast as the smaller groups settle theirs.
XLP0 bp0 vinp vrefp vrefn vs vsb pb0 n0 vdd vss dac_leg
XLP1 bp1 vinp vrefp vrefn vs vsb pb1 n1 vdd vss dac_leg
XLP2 bp2 vinp vrefp vrefn vs vsb pb2 n2 vdd vss dac_leg
XLPU0 bpu0 vinp vrefp vrefn vs vsb upb0 un0 vdd vss dac_leg wn=0.84 wp=1.68
XLPU1 bpu1 vinp vrefp vrefn vs vsb upb1 un1 vdd vss dac_leg wn=0.84 wp=1.68
XLPU2 bpu2 vinp vrefp vrefn vs vsb upb2 un2 vdd vss dac_leg wn=0.84 wp=1.68
XLPU3 bpu3 vinp vrefp vrefn vs vsb upb3 un3 vdd vss dac_leg wn=0.84 wp=1.68
XLPU4 bpu4 vinp vrefp vrefn vs vsb upb4 un4 vdd vss dac_leg wn=0.84 wp=1.68
XLPU5 bpu5 vinp vrefp vrefn vs vsb upb5 un5 vdd vss dac_leg wn=0.84 wp=1.68
XLPU6 bpu6 vinp vrefp vrefn vs vsb upb6 un6 vdd vss dac_leg wn=0.84 wp=1.68
XLP6 bp6 vinp vrefp vrefn vs vsb pb6 n6 vdd vss dac_leg
XLN0 bn0 vinn vrefp vrefn vs vsb nb0 p0 vdd vss dac_leg
XLN1 bn1 vinn vrefp vrefn vs vsb nb1 p1 vdd vss dac_leg
XLN2 bn2 vinn vrefp vrefn vs vsb nb2 p2 vdd vss dac_leg
XLNU0 bnu0 vinn vrefp vrefn vs vsb unb0 up0 vdd vss dac_leg wn=0.84 wp=1.68
XLNU1 bnu1 vinn vrefp vrefn vs vsb unb1 up1 vdd vss dac_leg wn=0.84 wp=1.68
XLNU2 bnu2 vinn vrefp vrefn vs vsb unb2 up2 vdd vss dac_leg wn=0.84 wp=1.68
XLNU3 bnu3 vinn vrefp vrefn vs vsb unb3 up3 vdd vss dac_leg wn=0.84 wp=1.68
XLNU4 bnu4 vinn vrefp vrefn vs vsb unb4 up4 vdd vss dac_leg wn=0.84 wp=1.68
XLNU5 bnu5 vinn vrefp vrefn vs vsb unb5 up5 vdd vss dac_leg wn=0.84 wp=1.68
XLNU6 bnu6 vinn vrefp vrefn vs vsb unb6 up6 vdd vss dac_leg wn=0.84 wp=1.68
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
