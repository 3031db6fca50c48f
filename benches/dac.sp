DAC levels from the top-plate charge, comparator input as the load
.include $ROOT/cells/comparator.spice

* Each level has its own slot: sampling, then the top plates released, the bottom plates
* released 100 ns later, the level applied 100 ns after that and read 0.9 us later.
* Sampling lasts 30 us, close to the converter's half clock period, because the minimum
* top-plate switch at vcm has a time constant of about 2 us at slow_cold. A shorter
* sample leaves part of the previous level on the top plates.
.param sample=30u edge=2n
.param release={sample} open={sample+0.1u} apply={sample+0.2u} read={sample+1.1u} slot={sample+1.2u}
.csparam slot = {slot}
.csparam apply = {apply}
.csparam read = {read}
.param rclock=1k rref=10 rinput=1k
.csparam vdd_value = {vdd}

* Supply and references from the board
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Cboard vdd 0 100n
Vrefp_src vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp {rref}
Crefp vrefp 0 10n
Vrefn_src vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn {rref}
Crefn vrefn 0 10n
Vvcm_src vcm_src 0 {vcm}
Rvcm vcm_src vcm {rref}
Cvcm vcm 0 10n

* Zero differential input
Vinp vinp_src 0 {vcm}
Rinp vinp_src vinp {rinput}
Vinn vinn_src 0 {vcm}
Rinn vinn_src vinn {rinput}

* Sampling switches, top plates first
Vt t_src 0 pulse({vdd} 0 {release} {edge} {edge} {slot-release-edge} {slot})
Vtb tb_src 0 pulse(0 {vdd} {release} {edge} {edge} {slot-release-edge} {slot})
Vvs vs_src 0 pulse({vdd} 0 {open} {edge} {edge} {slot-open-edge} {slot})
Vvsb vsb_src 0 pulse(0 {vdd} {open} {edge} {edge} {slot-open-edge} {slot})
Rt t_src t {rclock}
Rtb tb_src tb {rclock}
Rvs vs_src vs {rclock}
Rvsb vsb_src vsb {rclock}

* Extra unit off vcm, top plates off the summing nodes
Vm m_src 0 0
Vmb mb_src 0 {vdd}
Vx x_src 0 0
Vxb xb_src 0 {vdd}
Rm m_src m {rclock}
Rmb mb_src mb {rclock}
Rx x_src x {rclock}
Rxb xb_src xb {rclock}

* Level lines, written by the control block
* Each leg has its own four sources, named by the leg: 0, 1, 2 and 6 for the binary groups
* and the extra unit, u0 to u6 for the upper elements.
Vp_0 p0_src 0 pwl(0 0)
Vpb_0 pb0_src 0 pwl(0 {vdd})
Vn_0 n0_src 0 pwl(0 0)
Vnb_0 nb0_src 0 pwl(0 {vdd})
Vp_1 p1_src 0 pwl(0 0)
Vpb_1 pb1_src 0 pwl(0 {vdd})
Vn_1 n1_src 0 pwl(0 0)
Vnb_1 nb1_src 0 pwl(0 {vdd})
Vp_2 p2_src 0 pwl(0 0)
Vpb_2 pb2_src 0 pwl(0 {vdd})
Vn_2 n2_src 0 pwl(0 0)
Vnb_2 nb2_src 0 pwl(0 {vdd})
Vp_6 p6_src 0 pwl(0 0)
Vpb_6 pb6_src 0 pwl(0 {vdd})
Vn_6 n6_src 0 pwl(0 0)
Vnb_6 nb6_src 0 pwl(0 {vdd})
Vp_u0 up0_src 0 pwl(0 0)
Vpb_u0 upb0_src 0 pwl(0 {vdd})
Vn_u0 un0_src 0 pwl(0 0)
Vnb_u0 unb0_src 0 pwl(0 {vdd})
Vp_u1 up1_src 0 pwl(0 0)
Vpb_u1 upb1_src 0 pwl(0 {vdd})
Vn_u1 un1_src 0 pwl(0 0)
Vnb_u1 unb1_src 0 pwl(0 {vdd})
Vp_u2 up2_src 0 pwl(0 0)
Vpb_u2 upb2_src 0 pwl(0 {vdd})
Vn_u2 un2_src 0 pwl(0 0)
Vnb_u2 unb2_src 0 pwl(0 {vdd})
Vp_u3 up3_src 0 pwl(0 0)
Vpb_u3 upb3_src 0 pwl(0 {vdd})
Vn_u3 un3_src 0 pwl(0 0)
Vnb_u3 unb3_src 0 pwl(0 {vdd})
Vp_u4 up4_src 0 pwl(0 0)
Vpb_u4 upb4_src 0 pwl(0 {vdd})
Vn_u4 un4_src 0 pwl(0 0)
Vnb_u4 unb4_src 0 pwl(0 {vdd})
Vp_u5 up5_src 0 pwl(0 0)
Vpb_u5 upb5_src 0 pwl(0 {vdd})
Vn_u5 un5_src 0 pwl(0 0)
Vnb_u5 unb5_src 0 pwl(0 {vdd})
Vp_u6 up6_src 0 pwl(0 0)
Vpb_u6 upb6_src 0 pwl(0 {vdd})
Vn_u6 un6_src 0 pwl(0 0)
Vnb_u6 unb6_src 0 pwl(0 {vdd})
Rp_0 p0_src p0 {rclock}
Rpb_0 pb0_src pb0 {rclock}
Rn_0 n0_src n0 {rclock}
Rnb_0 nb0_src nb0 {rclock}
Rp_1 p1_src p1 {rclock}
Rpb_1 pb1_src pb1 {rclock}
Rn_1 n1_src n1 {rclock}
Rnb_1 nb1_src nb1 {rclock}
Rp_2 p2_src p2 {rclock}
Rpb_2 pb2_src pb2 {rclock}
Rn_2 n2_src n2 {rclock}
Rnb_2 nb2_src nb2 {rclock}
Rp_6 p6_src p6 {rclock}
Rpb_6 pb6_src pb6 {rclock}
Rn_6 n6_src n6 {rclock}
Rnb_6 nb6_src nb6 {rclock}
Rp_u0 up0_src up0 {rclock}
Rpb_u0 upb0_src upb0 {rclock}
Rn_u0 un0_src un0 {rclock}
Rnb_u0 unb0_src unb0 {rclock}
Rp_u1 up1_src up1 {rclock}
Rpb_u1 upb1_src upb1 {rclock}
Rn_u1 un1_src un1 {rclock}
Rnb_u1 unb1_src unb1 {rclock}
Rp_u2 up2_src up2 {rclock}
Rpb_u2 upb2_src upb2 {rclock}
Rn_u2 un2_src un2 {rclock}
Rnb_u2 unb2_src unb2 {rclock}
Rp_u3 up3_src up3 {rclock}
Rpb_u3 upb3_src upb3 {rclock}
Rn_u3 un3_src un3 {rclock}
Rnb_u3 unb3_src unb3 {rclock}
Rp_u4 up4_src up4 {rclock}
Rpb_u4 upb4_src upb4 {rclock}
Rn_u4 un4_src un4 {rclock}
Rnb_u4 unb4_src unb4 {rclock}
Rp_u5 up5_src up5 {rclock}
Rpb_u5 upb5_src upb5 {rclock}
Rn_u5 un5_src un5 {rclock}
Rnb_u5 unb5_src unb5 {rclock}
Rp_u6 up6_src up6 {rclock}
Rpb_u6 upb6_src upb6 {rclock}
Rn_u6 un6_src un6 {rclock}
Rnb_u6 unb6_src unb6 {rclock}

* Integrator 1 inputs, held at the common mode while x is open
Rsp sp vcm 100k
Rsn sn vcm 100k

Xdac vdd 0 vinp vinn vrefp vrefn vcm tp tn sp sn vs vsb
+ p0 pb0 n0 nb0 p1 pb1 n1 nb1 p2 pb2 n2 nb2
+ up0 upb0 un0 unb0 up1 upb1 un1 unb1 up2 upb2 un2 unb2 up3 upb3 un3 unb3
+ up4 upb4 un4 unb4 up5 upb5 un5 unb5 up6 upb6 un6 unb6
+ p6 pb6 n6 nb6 m mb t tb x xb
+ dac

* Unit capacitor on its own, read by the post script
* The bench runs without mismatch, so every unit of the array has this value at the corner.
Xunit 0 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Comparator on the top plates, its latch in precharge after one decision
* The decision in the first slot settles the output latch, which the operating point leaves
* halfway. Integrator 2 is stood in for by its output resistance to the common mode.
Vsel sel_src 0 0
Vselb selb_src 0 {vdd}
Vstrobe strobe_src 0 pwl(0 0 {sample/4} 0 {sample/4+edge} {vdd} {sample/2} {vdd} {sample/2+edge} 0)
Rsel sel_src sel {rclock}
Rselb selb_src selb {rclock}
Rstrobe strobe_src strobe {rclock}
Rx2p x2p vcm 100k
Rx2n x2n vcm 100k
Xcomparator vdd 0 tp tn x2p x2n sel selb strobe dec decb comparator

* Tighten reltol
* One LSB is 73 uV of top-plate difference, and the default tolerance moves levels by several.
.option reltol=1e-5

.control
set num_threads=1
save tp tn

* Write the unit capacitance
set numdgt=9
let unit_mim = @c.xunit.c1[capacitance]
print unit_mim > unit_mim.txt

let first = slot
let edge = 2n
let high = vdd_value
let levels = 65
let count = 2 + levels * 8
let values = vector(levels) * 0

* Write each leg's level lines
* Level L has slot L + 1, the first slot only settling the start. The references go off
* again 50 ns before the next sampling. Level L takes upper elements 0 to L/8 - 1 (the
* element pointer stays at 0) and the binary groups of L mod 8, and level 64 takes every
* element, every binary group and the extra unit.
let index = 0
foreach leg 0 1 2 6 u0 u1 u2 u3 u4 u5 u6
  let p = vector(count) * 0
  let pb = p + high
  let pb[0] = 0
  let n = p * 0
  let nb = pb
  let level = 0
  while level < levels
    if index < 3
      let bit = floor(level / 2^index) - 2 * floor(level / 2^(index + 1))
    else
      let bit = 0
    end
    if index > 3
      let bit = (index - 4) lt floor(level / 8)
    end
    if level = 64
      let bit = 1
    end
    let k = 2 + level * 8
    let start = first + level * slot
    let times = vector(4) * 0
    let times[0] = start + apply
    let times[1] = start + apply + edge
    let times[2] = start + slot - 50n
    let times[3] = start + slot - 50n + edge
    foreach j 0 1 2 3
      let p[k + 2 * $j] = times[$j]
      let pb[k + 2 * $j] = times[$j]
      let n[k + 2 * $j] = times[$j]
      let nb[k + 2 * $j] = times[$j]
    end
    let p[k + 3] = bit * high
    let p[k + 5] = bit * high
    let pb[k + 3] = (1 - bit) * high
    let pb[k + 5] = (1 - bit) * high
    let n[k + 3] = (1 - bit) * high
    let n[k + 5] = (1 - bit) * high
    let nb[k + 3] = bit * high
    let nb[k + 5] = bit * high
    let level = level + 1
  end
  alter @Vp_{$leg}[pwl] = p
  alter @Vpb_{$leg}[pwl] = pb
  alter @Vn_{$leg}[pwl] = n
  alter @Vnb_{$leg}[pwl] = nb
  let index = index + 1
end

let tstop = first + levels * slot
echo "dac: 65 levels in $&tstop s"
tran 1n $&tstop 0 200n
rusage trantime tranpoints > rusage.txt

* Read tp - tn 0.9 us after each level is applied
let difference = v(tp) - v(tn)
let index = vector(length(time))
let level = 0
while level < levels
  let at = first + level * slot + read
  let k = vecmax((time le at) * index)
  let values[level] = difference[k] + (difference[k+1] - difference[k]) * (at - time[k]) / (time[k+1] - time[k])
  let level = level + 1
end

* Write the levels for the post script
setplot new
let level = vector(levels)
let vdiff = values
setscale level
set wr_singlescale
set wr_vecnames
wrdata levels.txt vdiff
.endc

.end
