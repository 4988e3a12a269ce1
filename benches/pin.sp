* alphashunt impedance at the supply pin
.include ../cells/alphashunt.spice
.include frontend.inc
.include operating.inc

XDUT VIN VOUT VREF IREF 0 alphashunt

.include pin.inc
.end
