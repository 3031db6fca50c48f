* narzoom conversion beside a coarse rounding threshold
.include $ROOT/benches/converter.spice
.include $ROOT/benches/edge_input.spice
Vchop chop_en_src 0 {vdd}
Vdem dem_en_src 0 {vdd}

.include $ROOT/benches/one_conversion.spice
.end
