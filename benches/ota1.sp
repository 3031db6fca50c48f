First integrator OTA: gain, CMFB and loop phase margins, supply current, chopper step

* Blocks that a configuration may not list
.include $ROOT/cells/dac.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/integrator2.spice

.param period=78.125u half={period/2} gap=10n edge=2n early=5n
.param vin=0.0375
.param rclock=1k rref=100 rinput=1k

* References and inputs
Vdd vdd 0 {vdd}
Vddload vddload 0 {vdd}
Vddopen vddopen 0 {vdd}
Vvcm vcmsource 0 {vcm}
Rvcm vcmsource vcm {rref}
Vvrefp vrefpsource 0 {vrefp}
Rvrefp vrefpsource vrefp {rref}
Vvrefn vrefnsource 0 {vrefn}
Rvrefn vrefnsource vrefn {rref}
Vvinp vinpsource 0 {vcm+vin/2}
Rvinp vinpsource vinp {rinput}
Vvinn vinnsource 0 {vcm-vin/2}
Rvinn vinnsource vinn {rinput}

* Bias cells, one for each pair of integrators
* Each has its own supply, so that supply_ua stays the first integrator's current. The
* ammeters read the current that integrator 1 takes from ib1.
Vddbias vddbias 0 {vdd}
xbiasrun vddbias 0 ibsink ibload bias
xbiasopen vddbias 0 ibopensink ibopenload bias
Vib ib ibsink 0
Vibopen ibopen ibopensink 0
cwib ib 0 20f
cwibload ibload 0 20f
cwibopen ibopen 0 20f
cwibopenload ibopenload 0 20f

* Clocks for auto-zero in cycle 0 and five fine cycles after it
* ph1 starts high so that every switched node has a DC path at time zero.
Vph1 ph1s 0 pulse({vdd} 0 {half-gap} {edge} {edge} {half+2*gap-2*edge} {period})
Vph1b ph1bs 0 pulse(0 {vdd} {half-gap} {edge} {edge} {half+2*gap-2*edge} {period})
Vtop tops 0 pulse({vdd} 0 {half-gap-early} {edge} {edge} {half+2*gap+early-2*edge} {period})
Vtopb topbs 0 pulse(0 {vdd} {half-gap-early} {edge} {edge} {half+2*gap+early-2*edge} {period})
Vph2 ph2s 0 pulse(0 {vdd} {half+gap} {edge} {edge} {half-2*gap-edge} {period})
Vph2b ph2bs 0 pulse({vdd} 0 {half+gap} {edge} {edge} {half-2*gap-edge} {period})
Vaz azs 0 pwl(0 {vdd} {period} {vdd} {period+edge} 0)
Vazb azbs 0 pwl(0 0 {period} 0 {period+edge} {vdd})
Vs1 s1s 0 pulse(0 {vdd} {period+gap} {edge} {edge} {half-2*gap-edge} {period})
Vs1b s1bs 0 pulse({vdd} 0 {period+gap} {edge} {edge} {half-2*gap-edge} {period})
Vs2 s2s 0 pulse(0 {vdd} {period+half+gap} {edge} {edge} {half-2*gap-edge} {period})
Vs2b s2bs 0 pulse({vdd} 0 {period+half+gap} {edge} {edge} {half-2*gap-edge} {period})
Vfp fps 0 pulse(0 {vdd} {period} {edge} {edge} {period-edge} {2*period})
Vfpb fpbs 0 pulse({vdd} 0 {period} {edge} {edge} {period-edge} {2*period})
Vfn fns 0 pulse(0 {vdd} {2*period} {edge} {edge} {period-edge} {2*period})
Vfnb fnbs 0 pulse({vdd} 0 {2*period} {edge} {edge} {period-edge} {2*period})
Rph1 ph1s ph1 {rclock}
Rph1b ph1bs ph1b {rclock}
Rtop tops top {rclock}
Rtopb topbs topb {rclock}
Rph2 ph2s ph2 {rclock}
Rph2b ph2bs ph2b {rclock}
Raz azs az {rclock}
Razb azbs azb {rclock}
Rs1 s1s s1 {rclock}
Rs1b s1bs s1b {rclock}
Rs2 s2s s2 {rclock}
Rs2b s2bs s2b {rclock}
Rfp fps fp {rclock}
Rfpb fpbs fpb {rclock}
Rfn fns fn {rclock}
Rfnb fnbs fnb {rclock}

* Chopper crossed in phase 1 of cycle 4 and straight again in phase 1 of cycle 6
* The drivers hold the chopper for at least 2.6 us after x opens (the chop_after_phase2 row),
* so the bench changes it 2.5 us after ph1 is up.
.param chopdelay=2.5u
Vch chs 0 pwl(0 0 {4*period+gap+edge+chopdelay} 0 {4*period+gap+2*edge+chopdelay} {vdd}
+ {6*period+gap+edge+chopdelay} {vdd} {6*period+gap+2*edge+chopdelay} 0)
Vchb chbs 0 pwl(0 {vdd} {4*period+gap+edge+chopdelay} {vdd} {4*period+gap+2*edge+chopdelay} 0
+ {6*period+gap+edge+chopdelay} 0 {6*period+gap+2*edge+chopdelay} {vdd})
Rch chs ch {rclock}
Rchb chbs chb {rclock}

* Running integrator with the DAC and the second integrator
* In phase 2 of a fine cycle the DAC puts 33 units of each side on vrefp and
* 31 on vrefn, a level of +37.5 mV. The input equals it, so x1 holds still
* and the summing nodes show the residual offset after auto-zero, straight in
* cycle 3 and crossed in cycle 5.
xdac vdd 0 vinp vinn vrefp vrefn vcm dactopp dactopn sp sn ph1 ph1b
+ s2 s2b 0 vdd 0 vdd s2 s2b 0 vdd s2 s2b s2 s2b 0 vdd s2 s2b 0 vdd s2 s2b 0 vdd s2 s2b 0 vdd 0 vdd s2 s2b 0 vdd s2 s2b 0 vdd s2 s2b 0 vdd s2 s2b
+ 0 vdd top topb s2 s2b dac
xrun vdd 0 ib sp sn x1p x1n vcm az azb ph1 ph1b ph2 ph2b rungp rungn rungp rungn runcm runcm ch chb
+ integrator1_core
xload vddload 0 ibload x1p x1n x2p x2n vrefp vrefn vcm az azb s1 s1b s2 s2b fp fpb fn fnb
+ ph1 ph1b ph2 ph2b loadgp loadgn loadgp loadgn loadcm loadcm integrator2_core
ccomparatorp x2p 0 30f
ccomparatorn x2n 0 30f

* Offset storage started off its zeroed charge
* The operating point would zero the storage capacitors by itself, even with the
* auto-zero switches open, so each side starts 5 mV off and the auto-zero phase
* must remove it.
.ic v(rungp)=0.905 v(rungn)=0.895

* Operating point of the SC CMFB
* The CMFB control nets have no DC path. For the operating point only, a
* current source that is gone after 1 ns pushes each one until the output
* common mode is vcm, so the transient starts from the settled state.
Vstart start 0 pwl(0 1 1n 0)
Bcmrun 0 runcm i=1u*v(start)*((v(x1p)+v(x1n))/2-v(vcm))
Bcmload 0 loadcm i=1u*v(start)*((v(x2p)+v(x2n))/2-v(vcm))

* Open-loop copy in the integrating phase (ph2 of a fine cycle)
* The DAC holds 32 units of each side on each reference, a level of zero. The
* second integrator sits in reset, which leaves on x1 the same off switch as in
* s2 and gives its summing nodes a DC path. The chopper stays straight, so its
* switches are in both loops.
xopendac vddopen 0 vinp vinn vrefp vrefn vcm opentopp opentopn opensp opensn 0 vddopen
+ 0 vddopen vddopen 0 0 vddopen vddopen 0 0 vddopen vddopen 0 vddopen 0 0 vddopen vddopen 0 0 vddopen vddopen 0 0 vddopen vddopen 0 0 vddopen 0 vddopen vddopen 0 0 vddopen vddopen 0 0 vddopen vddopen 0 0 vddopen vddopen 0
+ 0 vddopen 0 vddopen vddopen 0 dac
xopen vddopen 0 ibopen opensp opensn openx1p openx1n vcm 0 vddopen 0 vddopen vddopen 0
+ opengp opengn openap openan opencmo opencmi 0 vddopen integrator1_core
xopenload vddopen 0 ibopenload openx1p openx1n openx2p openx2n vrefp vrefn vcm vddopen 0
+ 0 vddopen 0 vddopen 0 vddopen 0 vddopen vddopen 0 0 vddopen
+ openloadgp openloadgn openloadgp openloadgn openloadcm openloadcm integrator2_core
copencomparatorp openx2p 0 30f
copencomparatorn openx2n 0 30f

* Loop breaks for Tian's double injection, a voltage in series and a current in shunt
Vbreakp openap opengp dc 0 ac 0
Vbreakn openan opengn dc 0 ac 0
Ibreakp 0 openap dc 0 ac 0
Ibreakn 0 openan dc 0 ac 0
Vbreakcm opencmi opencmo dc 0 ac 0
Ibreakcm 0 opencmi dc 0 ac 0

* DC paths of the open copy
* 1 Gohm from each output to its storage node plays the auto-zero at DC, and
* 1 Gohm holds the summing nodes at vcm. The CMFB control gets 1 Gohm from a
* source that sets the output common mode to vcm. At the crossover frequencies
* these paths carry 1e-3 of the capacitive currents or less.
Rdcp openx1p opengp 1G
Rdcn openx1n opengn 1G
Rdcsp opensp vcm 1G
Rdcsn opensn vcm 1G
Bcmopen cmopenfix 0 v=v(opencmo)+(v(openx1p)+v(openx1n))/2-v(vcm)
Rcmopen cmopenfix opencmo 1G
Bcmopenload cmopenloadfix 0 v=v(openloadcm)+(v(openx2p)+v(openx2n))/2-v(vcm)
Rcmopenload cmopenloadfix openloadcm 1G

.control
set num_threads=1
set failed = 0
save i(vdd) i(vib) i(vibopen) v(x1p) v(x1n) v(vcm) v(sp) v(sn) v(openap) v(openan) v(opengp) v(opengn)
+ v(openx1p) v(openx1n) v(opencmo) v(opencmi) i(vbreakp) i(vbreakn) i(vbreakcm)

* Run az and five fine cycles (period as in .param period)
let period = 78.125e-6
let tstop = 6*period
let tfrom = 3*period
let tto = 4*period
let residualfrom = 3.9*period
let residualto = 3.98*period
let crossedfrom = 5.9*period
let crossedto = 5.98*period
let starttime = 1.4*period
tran 10n $&tstop 0 200n

* Measure supply current, common mode and residual offset
let supply = -i(vdd)
let outcm = (v(x1p)+v(x1n))/2-v(vcm)
let summing = v(sp)-v(sn)
let x1diff = v(x1p)-v(x1n)
let supplyavg = -1e9
meas tran supplyavg avg supply from=$&tfrom to=$&tto
let cmavg = -1e9
meas tran cmavg avg outcm from=$&tfrom to=$&tto
let residual = -1e9
meas tran residual avg summing from=$&residualfrom to=$&residualto
let crossed = -1e9
meas tran crossed avg summing from=$&crossedfrom to=$&crossedto
let x1start = -1e9
meas tran x1start find x1diff at=$&starttime
let ibavg = -1e9
meas tran ibavg avg i(vib) from=$&tfrom to=$&tto
if supplyavg < -1e8 | cmavg < -1e8 | residual < -1e8 | crossed < -1e8 | x1start < -1e8 | ibavg < -1e8
  echo "bench error: a transient measurement failed"
  set failed = 1
end
let value = supplyavg*1e6
set supply_ua = "$&value"
let value = cmavg*1e3
set cm_error_mv = "$&value"
let value = residual*1e6
set residual_uv = "$&value"
let value = abs(residual)*1e6
set residual_abs_uv = "$&value"
set residual_plus_uv = "$residual_uv"
let value = crossed*1e6
set residual_minus_uv = "$&value"

* The chopped error changes sign with the state, so the mean is what reaches the code
let chopped = (residual+crossed)/2
let value = chopped*1e6
set chopped_residual_uv = "$&value"
let value = abs(chopped)*1e6
set chopped_residual_abs_uv = "$&value"
let value = x1start*1e3
set x1_start_mv = "$&value"
let value = ibavg*1e6
set ib_ua = "$&value"
if ibavg < 0.2u
  echo "bench error: the running copy's bias gives less than 0.2 uA"
  set failed = 1
end

* Check the open copy's bias
op
let ibopen = i(vibopen)
let value = ibopen*1e6
set ib_open_ua = "$&value"
if ibopen < 0.2u
  echo "bench error: the open copy's bias gives less than 0.2 uA"
  set failed = 1
end

* Inject voltage into the differential loop, read the open-loop gain
alter @vbreakp[acmag] = 0.5
alter @vbreakn[acmag] = -0.5
ac dec 20 1m 100meg
set dmvoltage = $curplot
let forward = v(openap)-v(openan)
let tv = -(v(opengp)-v(opengn))/forward
let gain = db((v(openx1p)-v(openx1n))/forward)
let gaindc = -1e9
meas ac gaindc find gain at=1m
if gaindc < -1e8
  echo "bench error: open-loop gain not measured"
  set failed = 1
end
set gain_db = "$&gaindc"

* Inject current into the differential loop, find the margin
* Where the loop gain crosses 0 dB more than once, the smaller margin counts.
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @ibreakp[acmag] = 0.5
alter @ibreakn[acmag] = -0.5
ac dec 20 1m 100meg
let ireturn = i(vbreakp)-i(vbreakn)
let ti = ireturn/(1-ireturn)
let tv = {$dmvoltage}.tv
let loop = (tv*ti-1)/(tv+ti+2)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
let loopugf = -1e9
meas ac loopugf when loopdb=0 fall=1
let loopfirst = -1e9
meas ac loopfirst find loopphase when loopdb=0 fall=1
let looplast = -1e9
meas ac looplast find loopphase when loopdb=0 cross=last
if loopugf < -1e8 | loopfirst < -1e8 | looplast < -1e8
  echo "bench error: differential loop crossover not found"
  set failed = 1
end
let value = 180+min(loopfirst, looplast)
set loop_pm_deg = "$&value"
let value = loopugf/1e3
set loop_ugf_khz = "$&value"
alter @ibreakp[acmag] = 0
alter @ibreakn[acmag] = 0

* Inject voltage, then current, into the common-mode loop
alter @vbreakcm[acmag] = 1
ac dec 20 1m 100meg
set cmvoltage = $curplot
let tv = -v(opencmo)/v(opencmi)
alter @vbreakcm[acmag] = 0
alter @ibreakcm[acmag] = 1
ac dec 20 1m 100meg
let ireturn = i(vbreakcm)
let ti = ireturn/(1-ireturn)
let tv = {$cmvoltage}.tv
let loop = (tv*ti-1)/(tv+ti+2)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
let cmugf = -1e9
meas ac cmugf when loopdb=0 fall=1
let cmfirst = -1e9
meas ac cmfirst find loopphase when loopdb=0 fall=1
let cmlast = -1e9
meas ac cmlast find loopphase when loopdb=0 cross=last
if cmugf < -1e8 | cmfirst < -1e8 | cmlast < -1e8
  echo "bench error: common-mode loop crossover not found"
  set failed = 1
end
let value = 180+min(cmfirst, cmlast)
set cmfb_pm_deg = "$&value"
let value = cmugf/1e3
set cmfb_ugf_khz = "$&value"
alter @ibreakcm[acmag] = 0

* Offset the break to hold the output at +0.6 V, then -0.6 V, and read the slope
alter @vbreakp[acmag] = 0.5
alter @vbreakn[acmag] = -0.5
set gain_swing_db = 1e9
foreach level 0.6 -0.6
  let offset = $level/2
  let negative = -offset
  alter @vbreakp[dc] = $&negative
  alter @vbreakn[dc] = $&offset
  op
  let output = v(openx1p)-v(openx1n)
  if abs(output-$level) > 0.01
    echo "bench error: output at $&output V, not $level V"
    set failed = 1
  end
  ac dec 5 1m 1
  let forward = v(openap)-v(openan)
  let gain = db((v(openx1p)-v(openx1n))/forward)
  let swinggain = -1e9
  meas ac swinggain find gain at=1m
  if swinggain < -1e8
    echo "bench error: gain at $level V not measured"
    set failed = 1
  end
  if swinggain < $gain_swing_db
    set gain_swing_db = "$&swinggain"
  end
end

* Ask for 1.6 V of differential output either way and read the swing it reaches
set swing_v = 1e9
foreach drive 0.8 -0.8
  alter @vbreakp[dc] = $drive
  let negative = -$drive
  alter @vbreakn[dc] = $&negative
  op
  let output = abs(v(openx1p)-v(openx1n))
  if output < $swing_v
    set swing_v = "$&output"
  end
end
alter @vbreakp[dc] = 0
alter @vbreakn[dc] = 0

* Run az and seven fine cycles again at a tight tolerance for x1's step across the chopper
* At the default reltol of 1e-3 the step read 26.8 uV on the schematic at tt, 9.3 uV at 1e-4
* and 6.2 uV at 1e-6, within 0.1 uV of 1e-5 with chgtol 1e-18. It runs last, so that every
* other figure keeps the default tolerance.
* The model's block simulation sets skip_chop_step, because it reads no figure of this run.
if $?skip_chop_step
  echo "chopper step not run"
else
  option reltol=1e-6
  let stepstop = 8*period
  tran 10n $&stepstop 0 200n
  let x1diff = v(x1p)-v(x1n)

* Read x1 late in phase 2 before each of cycles 3 to 7 and late in the next phase 1
  foreach cycle 3 4 5 6 7
    let early = ($cycle - 0.02)*period
    let late = ($cycle + 0.48)*period
    let before$cycle = -1e9
    meas tran before$cycle find x1diff at=$&early
    let after$cycle = -1e9
    meas tran after$cycle find x1diff at=$&late
    if before$cycle < -1e8 | after$cycle < -1e8
      echo "bench error: x1 around cycle $cycle not measured"
      set failed = 1
    end
  end

* Take x1's step across each change of the chopper
* A cycle's move from phase 2 into phase 1 also holds the DAC's switch injection, so the
* mean move of the two cycles either side, which keep their state, is taken off.
  let crossstep = after4-before4-(after3-before3+after5-before5)/2
  let backstep = after6-before6-(after5-before5+after7-before7)/2
  let value = crossstep*1e6
  set chop_step_cross_uv = "$&value"
  let value = backstep*1e6
  set chop_step_back_uv = "$&value"

* A direction's own part alternates in sign and cancels over a conversion, so the mean is judged
  let stepmean = (crossstep+backstep)/2
  let value = stepmean*1e6
  set chop_step_uv = "$&value"
  let value = abs(stepmean)*1e6
  set chop_step_abs_uv = "$&value"
end

* Print the figures, or fail
if $failed = 1
  quit 1
end
echo "gain_db = $gain_db"
echo "swing_v = $swing_v"
echo "gain_swing_db = $gain_swing_db"
echo "cmfb_pm_deg = $cmfb_pm_deg"
echo "loop_pm_deg = $loop_pm_deg"
echo "supply_ua = $supply_ua"
echo "loop_ugf_khz = $loop_ugf_khz"
echo "cmfb_ugf_khz = $cmfb_ugf_khz"
echo "cm_error_mv = $cm_error_mv"
echo "residual_uv = $residual_uv"
echo "residual_abs_uv = $residual_abs_uv"
echo "residual_plus_uv = $residual_plus_uv"
echo "residual_minus_uv = $residual_minus_uv"
echo "chopped_residual_uv = $chopped_residual_uv"
echo "chopped_residual_abs_uv = $chopped_residual_abs_uv"
echo "x1_start_mv = $x1_start_mv"
if $?skip_chop_step = 0
  echo "chop_step_abs_uv = $chop_step_abs_uv"
  echo "chop_step_uv = $chop_step_uv"
  echo "chop_step_cross_uv = $chop_step_cross_uv"
  echo "chop_step_back_uv = $chop_step_back_uv"
end
echo "ib_ua = $ib_ua"
echo "ib_open_ua = $ib_open_ua"
.endc
.end
