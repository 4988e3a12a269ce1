* alphashunt_macro supply current over load current
.include ../../cells/alphashunt.spice
.include ../../cells/alphashunt_macro.spice
.include ../supply.inc
.include operating.inc

XDUT VIN VOUT 0 alphashunt_macro

.save i(VSUP) i(VLOAD)
.control
alter IMIRROR ac = 1
ac dec 20 1e5 100meg
let emission = db(i(VSUP)/i(VLOAD))
* start the window just below 1 MHz, because the sweep's 1 MHz point lands a rounding error under 1e6
meas ac emission_max_db max emission from=0.99e6 to=100e6
meas ac emission_1mhz_db find emission at=1e6
wrdata emission.txt emission
.endc
.end
