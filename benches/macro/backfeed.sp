* alphashunt macro fed back from its output with the pin at 0 V
.include ../../cells/alphashunt.spice
.include ../../cells/alphashunt_macro.spice
.include frontend.inc

XDUT VIN VOUT 0 alphashunt_macro
VSUP vsupply 0 dc 0

* hold the rail from outside
.param iload=0
VHOLD vhold 0 dc 1.8
RHOLD vhold VOUT 1

.save v(VIN) v(VOUT) v(xdut.vint) v(xdut.x1.well) i(VHOLD) i(VSUP)
.control
op
let backfeed_current = -i(VHOLD)
let pin_current = i(VSUP)
let vint = v(xdut.vint)
let well = v(xdut.x1.well)
print backfeed_current pin_current vint well
.endc
.end
