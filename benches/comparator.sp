Comparator offset, delay, plate drift and supply current

.param period=4u
.param clock=78.125u
.csparam period = {period}
.csparam clock = {clock}
.csparam vdd_value = {vdd}
.csparam vcm_value = {vcm}

* Supplies
* The comparator has its own ammeter. Strobe driver, select lines and decision loads run from drive.
Vsupply supply 0 {vdd}
Vcomp supply vdd_comp 0
Vdrive drive 0 {vdd}

* Strobe from an inverter, rising at period/2
Vstrobe strobe_n 0 PULSE({vdd} 0 {period/2} 2n 2n {period/2-2n} {period})
XSTP clk strobe_n drive drive sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSTN clk strobe_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* estimated clock wire
Cclk clk 0 20f

* Pass select, fine pass first
Vsel sel_source 0 {vdd}
Vselb selb_source 0 0
Rsel sel_source sel 10k
Rselb selb_source selb 10k

* Integrator 2 outputs
* The OTA's closed-loop output resistance and its own load are estimated as 100 kOhm and 1 pF.
Vx2p x2p_source 0 PWL(0 {vcm-20m} 1 {vcm+20m})
Vx2n x2n_source 0 PWL(0 {vcm+20m} 1 {vcm-20m})
Rx2p x2p_source x2p 100k
Rx2n x2n_source x2n 100k
Cx2p x2p 0 1p
Cx2n x2n 0 1p

* DAC top plates
* 13 pF a side, bottom plates driven by the sources, top plates reset to vcm in the first 1 us.
Vbottomn bottom_n 0 PWL(0 {vcm-20m} 1 {vcm+20m})
Vbottomp bottom_p 0 PWL(0 {vcm+20m} 1 {vcm-20m})
Cdacn bottom_n tn 13p
Cdacp bottom_p tp 13p
Vcm common 0 {vcm}
Vreset reset 0 PWL(0 {vdd} 1u {vdd} 1.01u 0)
XRSN tn reset common 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRSP tp reset common 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

Xcomparator vdd_comp 0 tp tn x2p x2n sel selb clk dec decb comparator

* Switch driver inputs and wire on dec and decb
XLDP dec_load dec drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDN dec_load dec 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBP decb_load decb drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBN decb_load decb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cdec dec 0 5f
Cdecb decb 0 5f

* Tighten reltol
* At the default the latch nodes' integration error decides sub-millivolt inputs, and trip points
* move by several millivolts from run to run.
.option reltol=1e-5

.control
set num_threads=1
save supply clk dec tp tn x2p x2n i(Vcomp)
let first = period / 2
let vhalf = vdd_value / 2
let times = vector(2)
let samples = vector(2)
let trip = 0

* Keep results in the constants plot, where every later analysis can read them
let trip_1 = 0
let trip_0 = 0
let centre = 0
let span = 0
let strobes = 0

* Ramp the fine pass, then the SAR pass
* Each ramp moves the differential input one step a strobe, in steps of about 5, 0.6 and 0.06 mV.
* The trip point lies between the last strobe that gave 0 and the first that gave 1, with inputs
* read 20 ns before each strobe edge. Ramps start after the plate reset, because the reset takes
* the plate difference to zero. The first strobe after the operating point is not used.
foreach pass 1 0
  if $pass = 0
    alter @Vsel[dc] = 0
    alter @Vselb[dc] = $&vdd_value
  end
  let centre = 0
  foreach stage 1 2 3
    if $stage = 1
      let span = 80m
      let strobes = 16
    end
    if $stage = 2
      let span = 8m
      let strobes = 14
    end
    if $stage = 3
      let span = 1.2m
      let strobes = 20
    end
    let low = centre - span / 2
    let high = centre + span / 2
    let tramp = first + (strobes - 0.5) * period
    let rise = vector(8)
    let rise[0] = 0
    let rise[1] = vcm_value
    let rise[2] = 1.5u
    let rise[3] = vcm_value
    let rise[4] = 1.51u
    let rise[5] = vcm_value + low / 2
    let rise[6] = tramp
    let rise[7] = vcm_value + high / 2
    let fall = rise
    let fall[5] = vcm_value - low / 2
    let fall[7] = vcm_value - high / 2
    alter @Vx2p[pwl] = rise
    alter @Vbottomn[pwl] = rise
    alter @Vx2n[pwl] = fall
    alter @Vbottomp[pwl] = fall
    let tstop = tramp + period / 2
    let tmax = period / 4
    echo "comparator: pass $pass (1 fine, 0 SAR), ramp $stage over $&strobes strobes"
    tran 2n $&tstop 0 $&tmax
    if $pass = 1
      let input = v(x2p) - v(x2n)
    else
      let input = v(tn) - v(tp)
    end
    let index = vector(length(time))

    * Read each decision 1 us after its strobe
    let bits = vector(strobes)
    foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
      if $j < strobes
        let at = first + $j * period + period / 4
        let k = vecmax((time le at) * index)
        let bits[$j] = v(dec)[k] gt vhalf
      end
    end

    * Check that dec moves only where a decision changes, after the first strobe
    let raised = v(dec) gt vhalf
    let n = length(raised)
    let start = vecmax((time le (first + period / 4)) * index)
    let crossings = mean(abs(raised[start+1,n-1] - raised[start,n-2])) * (n - 1 - start)
    let changes = mean(abs(bits[1,strobes-1] - bits[0,strobes-2])) * (strobes - 1)
    if crossings > (changes + 0.5)
      echo "error: dec glitches during ramp $stage"
      quit 1
    end

    * Find the first 1, ignoring the strobe after the operating point
    if bits[1] > 0
      echo "error: the second decision of ramp $stage is already 1"
      quit 1
    end
    let strobe = 0
    foreach j 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2
      if $j < strobes
        if bits[$j] > 0
          let strobe = $j
        end
      end
    end
    if strobe < 2
      echo "error: dec never rises during ramp $stage"
      quit 1
    end
    let times[0] = first + strobe * period - 20n
    let times[1] = times[0] - period

    * Interpolate the input at both strobes
    foreach j 0 1
      let at = times[$j]
      let k = vecmax((time le at) * index)
      let samples[$j] = input[k] + (input[k+1] - input[k]) * (at - time[k]) / (time[k+1] - time[k])
    end
    let trip = (samples[0] + samples[1]) / 2
    let step_mv = (samples[0] - samples[1]) * 1e3
    echo "comparator: trip $&trip V, step $&step_mv mV"
    let centre = trip
  end
  let trip_{$pass} = trip
end

* Report the trip points
let offset_mv = trip_1 * 1e3
let offset_sar_mv = trip_0 * 1e3
echo "offset_mv = $&offset_mv"
echo "offset_sar_mv = $&offset_sar_mv"

* Step the fine pass 1 mV either side of its trip point
* Strobes at 2, 6 and 10 us see trip - 1 mV, trip + 1 mV and trip - 1 mV, changed mid-precharge.
alter @Vsel[dc] = $&vdd_value
alter @Vselb[dc] = 0
let steps = vector(10)
let steps[0] = 0
let steps[2] = 4.5u
let steps[4] = 4.51u
let steps[6] = 8.5u
let steps[8] = 8.51u
let steps[1] = trip_1 - 1m
let steps[3] = steps[1]
let steps[5] = trip_1 + 1m
let steps[7] = steps[5]
let steps[9] = steps[1]
let rise = steps
let fall = steps
foreach j 1 3 5 7 9
  let rise[$j] = vcm_value + steps[$j] / 2
  let fall[$j] = vcm_value - steps[$j] / 2
end
alter @Vx2p[pwl] = rise
alter @Vx2n[pwl] = fall
echo "comparator: delay at 1 mV overdrive"
tran 0.1n 12u 0 20n
let index = vector(length(time))
let edges = vector(4)
let starts = vector(4)
let starts[0] = 5.5u
let starts[2] = 9.5u

* Find clk and dec crossings after strobes 2 and 3
foreach j 0 1 2 3
  let wave = v(clk)
  if $j = 1
    let starts[1] = edges[0]
    let wave = v(dec)
  end
  if $j = 3
    let starts[3] = edges[2]
    let wave = vdd_value - v(dec)
  end
  let over = (time gt starts[$j]) * (wave gt vhalf)
  if vecmax(over) < 0.5
    echo "error: no crossing $j in the delay run"
    quit 1
  end
  let k = vecmin(over * index + (1 - over) * length(time))
  let edges[$j] = time[k-1] + (vhalf - wave[k-1]) * (time[k] - time[k-1]) / (wave[k] - wave[k-1])
end
if (edges[1] - edges[0]) > (edges[3] - edges[2])
  let delay = edges[1] - edges[0]
else
  let delay = edges[3] - edges[2]
end
if delay > 1u
  echo "error: a decision takes longer than 1 us"
  quit 1
end
let delay_ns = delay * 1e9
echo "delay_ns = $&delay_ns"

* Run six SAR decisions at the real strobe rate
* The plates alternate 10 mV either side of the trip point, so dec toggles every strobe. They
* are back at their first drive before strobe 7, so the change in the plate difference over the
* six decisions is what kickback and leakage left behind.
alter @Vsel[dc] = 0
alter @Vselb[dc] = $&vdd_value
let half = clock / 2
let width = clock / 2 - 2n
alter @Vstrobe[pulse] = [ $&vdd_value 0 $&half 2n 2n $&width $&clock ]
let drive = vector(30)
let drive[0] = 0
let drive[1] = 0
let drive[2] = 1.5u
let drive[3] = 0
let drive[4] = 1.51u
let drive[5] = trip_0 + 10m
let sign = 1
foreach j 1 2 3 4 5 6
  let drive[4 * $j + 2] = $j * clock + clock / 4
  let drive[4 * $j + 3] = trip_0 + 10m * sign
  let drive[4 * $j + 4] = $j * clock + clock / 4 + 10n
  let drive[4 * $j + 5] = trip_0 - 10m * sign
  let sign = -sign
end
let rise = drive
let fall = drive
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let rise[2 * $j + 1] = vcm_value + drive[2 * $j + 1] / 2
  let fall[2 * $j + 1] = vcm_value - drive[2 * $j + 1] / 2
end
alter @Vbottomn[pwl] = rise
alter @Vbottomp[pwl] = fall
let tstop = 6.75 * clock
echo "comparator: six SAR decisions at the 12.8 kHz strobe"
tran 2n $&tstop 0 1u
let index = vector(length(time))
let input = v(tn) - v(tp)
let times[0] = clock / 2 - 20n
let times[1] = 6.5 * clock - 20n
foreach j 0 1
  let at = times[$j]
  let k = vecmax((time le at) * index)
  let samples[$j] = input[k] + (input[k+1] - input[k]) * (at - time[k]) / (time[k+1] - time[k])
end
let kickback_uv = (samples[1] - samples[0]) / 6 * 1e6

* Check that the decisions toggled
let want = 1
foreach j 1 2 3 4 5 6
  let at = ($j - 0.25) * clock
  let k = vecmax((time le at) * index)
  let bit = v(dec)[k] gt vhalf
  if bit <> want
    echo "error: SAR decision $j is $&bit"
    quit 1
  end
  let want = 1 - want
end

* Average the supply current over four whole cycles
let charge = integ(i(Vcomp))
let times[0] = 2 * clock
let times[1] = 6 * clock
foreach j 0 1
  let at = times[$j]
  let k = vecmax((time le at) * index)
  let samples[$j] = charge[k] + (charge[k+1] - charge[k]) * (at - time[k]) / (time[k+1] - time[k])
end
let supply_ua = (samples[1] - samples[0]) / (4 * clock) * 1e6

* Report plate shift per decision and supply current
echo "kickback_uv = $&kickback_uv"
echo "supply_ua = $&supply_ua"
.endc

.end
