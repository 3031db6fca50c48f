Bias start-up from fast and slow supply ramps

* Supply ramps from 0 V, 1 us and 1 ms
Vfast supply_fast 0 PWL(0 0 1u {vdd})
Vslow supply_slow 0 PWL(0 0 1m {vdd})
Rfast supply_fast vdd_fast 10
Rslow supply_slow vdd_slow 10

* Fast ramp: bias, integrator loads, ammeters
* Each integrator takes its current in a diode of four w=2 l=4 units. Its mirrors' gates are
* modelled by units with drain and source at the supply, 23 on ib1 and 8 on ib2.
Vcore_fast vdd_fast core_fast 0
Xbias_fast core_fast 0 ib1_fast ib2_fast bias
Vib1_fast vdd_fast load1_fast 0
Vib2_fast vdd_fast load2_fast 0
XD1_fast ib1_fast ib1_fast load1_fast load1_fast sky130_fd_pr__pfet_01v8 w=2 l=4 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1_fast vdd_fast ib1_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8 w=2 l=4 m=23 mult=23 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2_fast ib2_fast ib2_fast load2_fast load2_fast sky130_fd_pr__pfet_01v8 w=2 l=4 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG2_fast vdd_fast ib2_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8 w=2 l=4 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Slow ramp: the same
Vcore_slow vdd_slow core_slow 0
Xbias_slow core_slow 0 ib1_slow ib2_slow bias
Vib1_slow vdd_slow load1_slow 0
Vib2_slow vdd_slow load2_slow 0
XD1_slow ib1_slow ib1_slow load1_slow load1_slow sky130_fd_pr__pfet_01v8 w=2 l=4 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1_slow vdd_slow ib1_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 w=2 l=4 m=23 mult=23 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2_slow ib2_slow ib2_slow load2_slow load2_slow sky130_fd_pr__pfet_01v8 w=2 l=4 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG2_slow vdd_slow ib2_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 w=2 l=4 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save vdd_fast vdd_slow i(Vcore_fast) i(Vib1_fast) i(Vib2_fast) i(Vcore_slow) i(Vib1_slow) i(Vib2_slow)

* Start every node at 0 V
echo "startup: transient, 1.3 ms from all nodes at 0 V"
tran 0.1u 1.3m uic
let tend = time[length(time) - 1]

* Take final values over the last 20 us, and check them against 100 us earlier
let late = time ge (tend - 20u)
let early = (time ge (tend - 120u)) and (time lt (tend - 100u))
let worst = 0
let failed = 0
foreach ramp fast slow
  let supply = v(vdd_$ramp)
  let vfinal = mean(supply * late) / mean(late)
  let v90 = 0.9 * vfinal
  let t90 = vecmax((supply lt v90) * time)
  if t90 gt (tend - 200u)
    echo "error: the $ramp supply reaches 90% too late"
    let failed = 1
  end
  foreach branch core ib1 ib2
    let current = i(V{$branch}_{$ramp})
    let final = mean(current * late) / mean(late)
    let before = mean(current * early) / mean(early)
    if final < 0.2u
      echo "error: $branch current of the $ramp ramp ends below 0.2 uA"
      let failed = 1
    end
    if abs(before / final - 1) gt 0.005
      echo "error: $branch current of the $ramp ramp is still moving at the end"
      let failed = 1
    end
    let outside = abs(current / final - 1) gt 0.05
    let settle = (vecmax(outside * time) - t90) * 1e6
    echo "startup: $ramp ramp, $branch final $&final A, within 5% from $&settle us after 90% supply"
    if settle gt worst
      let worst = settle
    end
    let final_{$branch}_{$ramp} = final
  end
end
if failed > 0
  quit 1
end

* Report the worst ramp and the fast ramp's final currents
let ib1_ua = final_ib1_fast * 1e6
let ib2_ua = final_ib2_fast * 1e6
let core_ua = final_core_fast * 1e6
echo "settle_us = $&worst"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "core_ua = $&core_ua"
.endc

.end
