* Regulator top level
.subckt alphashunt VIN VOUT VREF IREF GND
X1 VIN VOUT VREF FB IREF GATE G SENSE REF GND alphashunt_core
X2 VOUT FB GND divider
X3 VIN VOUT GATE SENSE REF GND startup
.ends
