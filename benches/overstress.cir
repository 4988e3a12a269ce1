* alphashunt operating point for the overstress check
.include cells/alphashunt.spice
.include benches/frontend.inc
.include benches/operating.inc

XDUT VIN VOUT VREF IREF 0 alphashunt
