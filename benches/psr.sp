* alphashunt supply rejection
.include ../cells/alphashunt.spice
.include ../cells/divider.spice
.include ../cells/startup.spice
.include frontend.inc
.include operating.inc

XDUT VIN VOUT VREF IREF 0 alphashunt

.save v(VOUT)
.control
alter VSUP ac = 1
ac dec 20 1 100meg
let psr = -db(v(VOUT))
meas ac psr_min_db min psr from=1 to=100e6
meas ac psr_1mhz_db find psr at=1e6
meas ac psr_dc_db find psr at=1
wrdata psr.txt psr
.endc
.end
