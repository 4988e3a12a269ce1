* alphashunt output over load
.include ../cells/alphashunt_core.spice
.include ../cells/alphashunt.spice
.include frontend.inc

XDUT VIN VOUT VREF IREF 0 alphashunt

.save v(VOUT) i(VSUP) i(VLOAD)
.dc IMIRROR 0 100u 2u

.control
run
meas dc vout_min min v(VOUT)
meas dc vout_max max v(VOUT)
meas dc load_max max i(VLOAD)
.endc
.end
