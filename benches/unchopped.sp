* narzoom conversion beside a coarse rounding threshold, chopper held in its + state
.include $ROOT/benches/converter.spice

* the edge bench's input, x = 40.52 coarse LSB from -1.2 V, so that the edge bench at tt is its chopped twin
.param vin={(40.52 - 32)*0.0375}
Vinp vinp_src 0 {vcm + vin/2}
Vinn vinn_src 0 {vcm - vin/2}
Vmode test_mode_src 0 0
Vchop chop_en_src 0 0

* reset held for twelve cycles after power-up, while the CMFB loops settle
Vreset rst_src 0 pwl(0 0 {12.25*period} 0 {12.25*period + 5n} {vdd})

.include $ROOT/benches/one_conversion.spice
.end
