* Regulator core
.subckt alphashunt_core VIN VOUT VREF FB IREF GATE G SENSE REF GND
X1 VIN GATE VOUT source
X2 VIN VOUT GND SENSE REF GATE current_gm
X3 VOUT G SENSE REF IREF GND shunt
X4 VOUT GND VREF FB G REF voltage_ota
X5 VOUT GND output_cap
.ends
