* narzoom SAR pass beside the coarse thresholds, in test mode
.include $ROOT/benches/converter.spice

* inputs at n + 0.3 and n + 0.7 coarse LSB, one every ten cycles, with a reset after cycle 6
.param vin1={(5.3 - 32)*0.0375}
.param vin2={(5.7 - 32)*0.0375}
.param vin3={(32.3 - 32)*0.0375}
.param vin4={(32.7 - 32)*0.0375}
.param vin5={(58.3 - 32)*0.0375}
.param vin6={(58.7 - 32)*0.0375}
Vinp vinp_src 0 pwl(0 {vcm + vin1/2}
+ {10.75*period} {vcm + vin1/2} {10.75*period + 20n} {vcm + vin2/2}
+ {20.75*period} {vcm + vin2/2} {20.75*period + 20n} {vcm + vin3/2}
+ {30.75*period} {vcm + vin3/2} {30.75*period + 20n} {vcm + vin4/2}
+ {40.75*period} {vcm + vin4/2} {40.75*period + 20n} {vcm + vin5/2}
+ {50.75*period} {vcm + vin5/2} {50.75*period + 20n} {vcm + vin6/2})
Vinn vinn_src 0 pwl(0 {vcm - vin1/2}
+ {10.75*period} {vcm - vin1/2} {10.75*period + 20n} {vcm - vin2/2}
+ {20.75*period} {vcm - vin2/2} {20.75*period + 20n} {vcm - vin3/2}
+ {30.75*period} {vcm - vin3/2} {30.75*period + 20n} {vcm - vin4/2}
+ {40.75*period} {vcm - vin4/2} {40.75*period + 20n} {vcm - vin5/2}
+ {50.75*period} {vcm - vin5/2} {50.75*period + 20n} {vcm - vin6/2})
Vreset rst_src 0 pwl(0 0 {1.25*period} 0 {1.25*period + 5n} {vdd}
+ {10.75*period} {vdd} {10.75*period + 5n} 0 {11.25*period} 0 {11.25*period + 5n} {vdd}
+ {20.75*period} {vdd} {20.75*period + 5n} 0 {21.25*period} 0 {21.25*period + 5n} {vdd}
+ {30.75*period} {vdd} {30.75*period + 5n} 0 {31.25*period} 0 {31.25*period + 5n} {vdd}
+ {40.75*period} {vdd} {40.75*period + 5n} 0 {41.25*period} 0 {41.25*period + 5n} {vdd}
+ {50.75*period} {vdd} {50.75*period + 5n} 0 {51.25*period} 0 {51.25*period + 5n} {vdd})
Vmode test_mode_src 0 {vdd}
Vchop chop_en_src 0 {vdd}
Vdem dem_en_src 0 {vdd}

* Solve with KLU, as in a whole conversion
.options klu

.control
set num_threads=1
save vdd vinp_src vinn_src samp test_out
tran 4.8828125u 4.765625m 0 10u
rusage trantime tranpoints > rusage.txt

* test output on a grid of period/16 for the code readout
linearize vinp_src vinn_src vdd samp test_out
set wr_singlescale
set wr_vecnames
wrdata sar.txt vinp_src vinn_src vdd samp test_out
.endc
.end
