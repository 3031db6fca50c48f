* narzoom conversion just inside the top of the range
.include $ROOT/benches/converter.spice

* +1.19 V puts x at 63.73 coarse LSB, where the clamp to k = 62 leaves the input 1.73 coarse LSB above the window centre
.param vin=1.19
Vinp vinp_src 0 {vcm + vin/2}
Vinn vinn_src 0 {vcm - vin/2}
Vmode test_mode_src 0 0
Vchop chop_en_src 0 {vdd}
Vdem dem_en_src 0 {vdd}

* reset held for twelve cycles after power-up, while the CMFB loops settle
Vreset rst_src 0 pwl(0 0 {12.25*period} 0 {12.25*period + 5n} {vdd})

.include $ROOT/benches/one_conversion.spice
.end
