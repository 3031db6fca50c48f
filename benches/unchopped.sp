* narzoom conversion beside a coarse rounding threshold, chopper held in its + state
* The edge bench runs the same input with chop_en high, so at tt it is this record's chopped twin.
.include $ROOT/benches/converter.spice
.include $ROOT/benches/edge_input.spice
Vchop chop_en_src 0 0
Vdem dem_en_src 0 {vdd}

.include $ROOT/benches/one_conversion.spice
.end
