Second integrator OTA: gain, CMFB and loop phase margins, supply current
.include $ROOT/cells/bias.spice
.include $ROOT/cells/dac.spice
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/comparator.spice

.param period=78.125u half={period/2} gap=10n edge=2n early=5n
.param vin=0.0875
.param rclock=1k rref=100 rinput=1k

* References and inputs
Vdd vdd 0 {vdd}
Vdddrive vdddrive 0 {vdd}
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

* Bias cells, one for the running pair and one for the open copy
* Each has its own supply, so that supply_ua stays the second integrator's current. The
* ammeters read the current that integrator 2 takes from ib2. The open copy's ib1 feeds the
* diode that integrator 1 would present.
Vddbias vddbias 0 {vdd}
xbiasrun vddbias 0 ibdrive ibsink bias
xbiasopen vddbias 0 ibopenspare ibopensink bias
Vib ib ibsink 0
Vibopen ibopen ibopensink 0
xopenspare ibopenspare ibopenspare vddopen vddopen sky130_fd_pr__pfet_01v8 w=2 l=4 m=4 mult=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
cwib ib 0 20f
cwibdrive ibdrive 0 20f
cwibopen ibopen 0 20f
cwibopenspare ibopenspare 0 20f

* Clocks for auto-zero in cycle 0 and three fine cycles after it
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
Vstrobe strobes 0 pulse(0 {vdd} {period+gap} {edge} {edge} 1u {period})
Rstrobe strobes strobe {rclock}

* Running integrators with the DAC and the comparator
* In phase 2 of a fine cycle the DAC puts 33 units of each side on vrefp and
* 31 on vrefn, a level of +37.5 mV. The input is 50 mV above it, so x1 ramps
* by 75 mV a cycle while fp and fn alternate.
xdac vdddrive 0 vinp vinn vrefp vrefn vcm dactopp dactopn sp sn ph1 ph1b
+ s2 s2b 0 vdddrive 0 vdddrive s2 s2b 0 vdddrive s2 s2b s2 s2b 0 vdddrive s2 s2b 0 vdddrive s2 s2b 0 vdddrive s2 s2b 0 vdddrive 0 vdddrive s2 s2b 0 vdddrive s2 s2b 0 vdddrive s2 s2b 0 vdddrive s2 s2b
+ 0 vdddrive top topb s2 s2b dac
xdrive vdddrive 0 ibdrive sp sn x1p x1n vcm az azb ph1 ph1b ph2 ph2b
+ drivegp drivegn drivegp drivegn drivecm drivecm 0 vdddrive integrator1_core
xrun vdd 0 ib x1p x1n x2p x2n vrefp vrefn vcm az azb s1 s1b s2 s2b fp fpb fn fnb
+ ph1 ph1b ph2 ph2b rungp rungn rungp rungn runcm runcm integrator2_core
xcomparator vdddrive 0 vcm vcm x2p x2n vdddrive 0 strobe decision decisionb comparator

* Operating point of the SC CMFB
* The CMFB control nets have no DC path. For the operating point only, a
* current source that is gone after 1 ns pushes each one until the output
* common mode is vcm, so the transient starts from the settled state.
Vstart start 0 pwl(0 1 1n 0)
Bcmrun 0 runcm i=1u*v(start)*((v(x2p)+v(x2n))/2-v(vcm))
Bcmdrive 0 drivecm i=1u*v(start)*((v(x1p)+v(x1n))/2-v(vcm))

* Open-loop copy in the integrating phase (s2 of a fine cycle, decision 1)
* The comparator selects x2 and waits in precharge.
Vopenx1p openx1psource 0 {vcm}
Ropenx1p openx1psource openx1p {rinput}
Vopenx1n openx1nsource 0 {vcm}
Ropenx1n openx1nsource openx1n {rinput}
xopen vddopen 0 ibopen openx1p openx1n openx2p openx2n vrefp vrefn vcm 0 vddopen
+ 0 vddopen vddopen 0 vddopen 0 0 vddopen 0 vddopen vddopen 0
+ opengp opengn openap openan opencmo opencmi integrator2_core
xopencomparator vddopen 0 vcm vcm openx2p openx2n vddopen 0 0 opendecision opendecisionb comparator

* Loop breaks for Tian's double injection, a voltage in series and a current in shunt
Vbreakp openap opengp dc 0 ac 0
Vbreakn openan opengn dc 0 ac 0
Ibreakp 0 openap dc 0 ac 0
Ibreakn 0 openan dc 0 ac 0
Vbreakcm opencmi opencmo dc 0 ac 0
Ibreakcm 0 opencmi dc 0 ac 0

* DC paths of the open copy
* 1 Gohm from each output to its summing node plays the reset at DC. The CMFB
* control gets 1 Gohm from a source that sets the output common mode to vcm.
* At the crossover frequencies these paths carry 1e-3 of the capacitive
* currents or less.
Rdcp openx2p opengp 1G
Rdcn openx2n opengn 1G
Bcmopen cmopenfix 0 v=v(opencmo)+(v(openx2p)+v(openx2n))/2-v(vcm)
Rcmopen cmopenfix opencmo 1G

.control
set num_threads=1
set failed = 0
save i(vdd) i(vib) i(vibopen) v(x2p) v(x2n) v(vcm) v(openap) v(openan) v(opengp) v(opengn)
+ v(openx2p) v(openx2n) v(opencmo) v(opencmi) i(vbreakp) i(vbreakn) i(vbreakcm)

* Run az and three fine cycles (period as in .param period)
let period = 78.125e-6
let tstop = 4*period
let tfrom = 3*period
let starttime = 1.4*period
tran 10n $&tstop 0 200n

* Measure supply current, common mode and the state after reset
let supply = -i(vdd)
let outcm = (v(x2p)+v(x2n))/2-v(vcm)
let x2diff = v(x2p)-v(x2n)
let supplyavg = -1e9
meas tran supplyavg avg supply from=$&tfrom to=$&tstop
let cmavg = -1e9
meas tran cmavg avg outcm from=$&tfrom to=$&tstop
let x2start = -1e9
meas tran x2start find x2diff at=$&starttime
let ibavg = -1e9
meas tran ibavg avg i(vib) from=$&tfrom to=$&tstop
if supplyavg < -1e8 | cmavg < -1e8 | x2start < -1e8 | ibavg < -1e8
  echo "bench error: a transient measurement failed"
  set failed = 1
end
let value = supplyavg*1e6
set supply_ua = "$&value"
let value = cmavg*1e3
set cm_error_mv = "$&value"
let value = x2start*1e3
set x2_start_mv = "$&value"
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
let gain = db((v(openx2p)-v(openx2n))/forward)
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

* Ask for 1.6 V of differential output either way and read the swing it reaches
set swing_v = 1e9
foreach drive 0.8 -0.8
  alter @vbreakp[dc] = $drive
  let negative = -$drive
  alter @vbreakn[dc] = $&negative
  op
  let output = abs(v(openx2p)-v(openx2n))
  if output < $swing_v
    set swing_v = "$&output"
  end
end
alter @vbreakp[dc] = 0
alter @vbreakn[dc] = 0

* Print the figures, or fail
if $failed = 1
  quit 1
end
echo "gain_db = $gain_db"
echo "swing_v = $swing_v"
echo "cmfb_pm_deg = $cmfb_pm_deg"
echo "loop_pm_deg = $loop_pm_deg"
echo "supply_ua = $supply_ua"
echo "loop_ugf_khz = $loop_ugf_khz"
echo "cmfb_ugf_khz = $cmfb_ugf_khz"
echo "cm_error_mv = $cm_error_mv"
echo "x2_start_mv = $x2_start_mv"
echo "ib_ua = $ib_ua"
echo "ib_open_ua = $ib_open_ua"
.endc
.end
