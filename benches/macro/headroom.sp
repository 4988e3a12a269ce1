* alphashunt macro reverse-switch drop at full load
.include ../../cells/alphashunt.spice
.include ../../cells/alphashunt_macro.spice
.include frontend.inc
.include operating.inc

XDUT VIN VOUT 0 alphashunt_macro
VSUP vsupply 0 dc {vdd}

.save v(VIN) v(VOUT) v(xdut.vint) i(VSUP)
.control
op
let switch_drop = v(VIN) - v(xdut.vint)
let input_current = -i(VSUP)
let vout = v(VOUT)
print switch_drop input_current vout
.endc
.end
