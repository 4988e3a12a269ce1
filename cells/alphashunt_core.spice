* Regulator core
.subckt alphashunt_core VIN VOUT VREF FB IREF GATE G GCLAMP SENSE SENSEGM REF VB RET GND
X1 VIN GATE VOUT REF VB GND source
X2 VIN VOUT GND SENSEGM REF GATE current_gm
X3 VOUT G SENSE REF IREF RET GND shunt
X4 VOUT GND VREF FB G GCLAMP REF voltage_ota
X5 VOUT GND output_cap
.ends
