* The cells of bench BENCH
* alphashunt_core
.subckt alphashunt_core VIN VOUT GND
.ends
