* narzoom single-conversion run
* The conversion runs from 14.5 to 112.5 periods after twelve cycles of reset, and its
* valid from 112.5 to 113.5.

* Solve with KLU, which saves a tenth to a fifth of the CPU time at the same timepoints.
* Keep reltol, chgtol and abstol at their defaults, because loosening any of them moved codes.
.options klu

.control
set num_threads=1
save vdd vinp_src vinn_src valid d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 i(vsupply) i(vrefp_src) i(vrefn_src) xcore.x xcore.ch
+ xcore.ph2 xcore.xdrv.xg0.bit xcore.xdrv.xg1.bit xcore.xdrv.xg2.bit xcore.xdrv.xg6.bit xcore.xdrv.xu0.bit xcore.xdrv.xu1.bit xcore.xdrv.xu2.bit xcore.xdrv.xu3.bit xcore.xdrv.xu4.bit xcore.xdrv.xu5.bit xcore.xdrv.xu6.bit
tran 4.8828125u 8.9453125m 0 10u
rusage trantime tranpoints > rusage.txt

* mean currents over the conversion
meas tran supply_avg avg i(vsupply) from=1.1328125m to=8.7890625m
meas tran refp_avg avg i(vrefp_src) from=1.1328125m to=8.7890625m
meas tran refn_avg avg i(vrefn_src) from=1.1328125m to=8.7890625m
let supply_ua = -supply_avg*1e6
let refp_ua = -refp_avg*1e6
let refn_ua = refn_avg*1e6
echo "supply_ua = $&supply_ua"
echo "refp_ua = $&refp_ua"
echo "refn_ua = $&refn_ua"

set wr_singlescale
set wr_vecnames

* top-plate switch and chopper drive at every timepoint, for the chopper's timing
wrdata chop.txt vdd xcore.x xcore.ch

* each leg's selected bit and phase 2 at every timepoint, for the legs' timing
wrdata legs.txt vdd xcore.ph2 xcore.xdrv.xg0.bit xcore.xdrv.xg1.bit xcore.xdrv.xg2.bit xcore.xdrv.xg6.bit xcore.xdrv.xu0.bit xcore.xdrv.xu1.bit xcore.xdrv.xu2.bit xcore.xdrv.xu3.bit xcore.xdrv.xu4.bit xcore.xdrv.xu5.bit xcore.xdrv.xu6.bit

* outputs on a grid of period/16 for the code readout
linearize vinp_src vinn_src vdd valid d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
wrdata codes.txt vinp_src vinn_src vdd valid d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
.endc
