* alphashunt_macro supply rejection
.include ../../cells/alphashunt.spice
.include ../../cells/alphashunt_macro.spice
.include ../supply.inc
.include operating.inc

XDUT VIN VOUT 0 alphashunt_macro

.save v(VOUT)
.control
alter VSUP ac = 1
ac dec 20 1 100meg
let psr = -db(v(VOUT))
meas ac psr_min_db min psr from=1 to=100e6
meas ac psr_1mhz_db find psr at=1e6
wrdata psr.txt psr
.endc
.end
