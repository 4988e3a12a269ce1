* Regulator top level
.subckt alphashunt VIN VOUT VREF IREF GND

* join the pins that the core keeps apart for the loop and ramp benches
X1 VIN VOUT VREF FB IREF GATE G G SENSE SENSE REF VB GND GND alphashunt_core
X2 VOUT FB GND divider
X3 VIN VOUT GATE SENSE REF VB GND startup
.ends
