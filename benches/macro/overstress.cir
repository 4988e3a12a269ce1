* alphashunt macro operating point for the overstress check
.include cells/alphashunt.spice
.include cells/alphashunt_macro.spice
.include benches/macro/frontend.inc
.include benches/macro/operating.inc

XDUT VIN VOUT 0 alphashunt_macro
VSUP vsupply 0 dc {vdd}
