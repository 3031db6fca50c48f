* narzoom input beside a coarse rounding threshold, for one conversion
* x = 40.52 coarse LSB from -1.2 V, 0.02 above the point where k turns from 40 to 41
.param vin={(40.52 - 32)*0.0375}
Vinp vinp_src 0 {vcm + vin/2}
Vinn vinn_src 0 {vcm - vin/2}
Vmode test_mode_src 0 0

* reset held for twelve cycles after power-up, while the CMFB loops settle
Vreset rst_src 0 pwl(0 0 {12.25*period} 0 {12.25*period + 5n} {vdd})
