* alphashunt macro operating point with the pin reversed, for the overstress check
.include cells/alphashunt.spice
.include cells/alphashunt_macro.spice
.include benches/macro/frontend.inc

XDUT VIN VOUT 0 alphashunt_macro

* Keep the load off, because a biased sink would feed a negative rail from ground
.param iload=0
VSUP vsupply 0 dc -5.5
