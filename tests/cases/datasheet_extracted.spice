* The cells of bench BENCH
* alphashunt_core, extracted by Magic
.subckt alphashunt_core VIN VOUT GND
.ends
* divider
.subckt divider VOUT FB GND
.ends
