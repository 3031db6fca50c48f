* narzoom conversion under device mismatch
.include $ROOT/benches/converter.spice

* a DC input in the lower half of the range
.param vin=-0.3337
Vinp vinp_src 0 {vcm + vin/2}
Vinn vinn_src 0 {vcm - vin/2}
Vmode test_mode_src 0 0
Vchop chop_en_src 0 {vdd}
Vdem dem_en_src 0 {vdd}

* reset held for twelve cycles after power-up, while the CMFB loops settle
Vreset rst_src 0 pwl(0 0 {12.25*period} 0 {12.25*period + 5n} {vdd})

.include $ROOT/benches/one_conversion.spice
.end
