* alphashunt_macro impedance at the supply pin
.include ../../cells/alphashunt.spice
.include ../../cells/alphashunt_macro.spice
.include ../supply.inc
.include operating.inc

XDUT VIN VOUT 0 alphashunt_macro

.include ../pin.inc
.end
