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
Vp0 p0_src 0 pwl(0 0)
Vp1 p1_src 0 pwl(0 0)
Vp2 p2_src 0 pwl(0 0)
Vp3 p3_src 0 pwl(0 0)
Vp4 p4_src 0 pwl(0 0)
Vp5 p5_src 0 pwl(0 0)
Vp6 p6_src 0 pwl(0 0)
Vpb0 pb0_src 0 pwl(0 {vdd})
Vpb1 pb1_src 0 pwl(0 {vdd})
Vpb2 pb2_src 0 pwl(0 {vdd})
Vpb3 pb3_src 0 pwl(0 {vdd})
Vpb4 pb4_src 0 pwl(0 {vdd})
Vpb5 pb5_src 0 pwl(0 {vdd})
Vpb6 pb6_src 0 pwl(0 {vdd})
Vn0 n0_src 0 pwl(0 0)
Vn1 n1_src 0 pwl(0 0)
Vn2 n2_src 0 pwl(0 0)
Vn3 n3_src 0 pwl(0 0)
Vn4 n4_src 0 pwl(0 0)
Vn5 n5_src 0 pwl(0 0)
Vn6 n6_src 0 pwl(0 0)
Vnb0 nb0_src 0 pwl(0 {vdd})
Vnb1 nb1_src 0 pwl(0 {vdd})
Vnb2 nb2_src 0 pwl(0 {vdd})
Vnb3 nb3_src 0 pwl(0 {vdd})
Vnb4 nb4_src 0 pwl(0 {vdd})
Vnb5 nb5_src 0 pwl(0 {vdd})
Vnb6 nb6_src 0 pwl(0 {vdd})
Rp0 p0_src p0 {rclock}
Rp1 p1_src p1 {rclock}
Rp2 p2_src p2 {rclock}
Rp3 p3_src p3 {rclock}
Rp4 p4_src p4 {rclock}
Rp5 p5_src p5 {rclock}
Rp6 p6_src p6 {rclock}
Rpb0 pb0_src pb0 {rclock}
Rpb1 pb1_src pb1 {rclock}
Rpb2 pb2_src pb2 {rclock}
Rpb3 pb3_src pb3 {rclock}
Rpb4 pb4_src pb4 {rclock}
Rpb5 pb5_src pb5 {rclock}
Rpb6 pb6_src pb6 {rclock}
Rn0 n0_src n0 {rclock}
Rn1 n1_src n1 {rclock}
Rn2 n2_src n2 {rclock}
Rn3 n3_src n3 {rclock}
Rn4 n4_src n4 {rclock}
Rn5 n5_src n5 {rclock}
Rn6 n6_src n6 {rclock}
Rnb0 nb0_src nb0 {rclock}
Rnb1 nb1_src nb1 {rclock}
Rnb2 nb2_src nb2 {rclock}
Rnb3 nb3_src nb3 {rclock}
Rnb4 nb4_src nb4 {rclock}
Rnb5 nb5_src nb5 {rclock}
Rnb6 nb6_src nb6 {rclock}

* Integrator 1 inputs, held at the common mode while x is open
Rsp sp vcm 100k
Rsn sn vcm 100k

Xdac vdd 0 vinp vinn vrefp vrefn vcm tp tn sp sn vs vsb
+ p0 pb0 n0 nb0 p1 pb1 n1 nb1 p2 pb2 n2 nb2 p3 pb3 n3 nb3 p4 pb4 n4 nb4 p5 pb5 n5 nb5
+ p6 pb6 n6 nb6 m mb t tb x xb
+ dac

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
let first = slot
let edge = 2n
let high = vdd_value
let levels = 65
let count = 2 + levels * 8
let values = vector(levels) * 0

* Write each group's level lines
* Level L has slot L + 1, the first slot only settling the start. The references go off
* again 50 ns before the next sampling.
foreach group 0 1 2 3 4 5 6
  let p = vector(count) * 0
  let pb = p + high
  let pb[0] = 0
  let n = p * 0
  let nb = pb
  let level = 0
  while level < levels
    let bit = floor(level / 2^$group) - 2 * floor(level / 2^($group + 1))
    if $group = 6
      let bit = 0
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
  alter @Vp{$group}[pwl] = p
  alter @Vpb{$group}[pwl] = pb
  alter @Vn{$group}[pwl] = n
  alter @Vnb{$group}[pwl] = nb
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
