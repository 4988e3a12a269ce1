* The cells of bench psr
* alphashunt_core
.subckt alphashunt_core VIN VOUT VREF FB IREF GATE G GCLAMP SENSE SENSEGM REF VB RET GND
.ends
