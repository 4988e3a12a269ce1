* alphashunt_macro shunt current at zero load
.include ../../cells/alphashunt.spice
.include ../../cells/alphashunt_macro.spice
.include ../supply.inc
.include operating.inc

* macro as alphashunt_macro, with the shunt device's own return as a pin and IREF measured
.subckt alphashunt_macro_return VIN VOUT RET GND
X1 VIN VINT GND reverse_switch
X2 VINT VREF IREF GND reference
VIREF IREF IREFCORE 0
X3 VINT VOUT VREF FB IREFCORE GATE G G SENSE SENSE REF VB RET GND alphashunt_core
X4 VOUT FB GND divider
X5 VINT VOUT GATE SENSE REF VB GND startup
X6 VINT VOUT FB GATE SENSE REF VB GND alphashunt_wires
X7 VINT VREF IREF GND alphashunt_macro_wires
.ends

XDUT VIN VOUT RETURN 0 alphashunt_macro_return
VSHUNT RETURN 0 0

* Take the idle point from a transient that starts at the operating point, because a failed
* operating point turns into a transient one without notice.
.save v(xdut.x5.en) i(VSHUNT) i(v.xdut.viref)
.control
set num_threads=1
tran 20n 50u 0 100n

meas tran shunt_current avg i(VSHUNT) from=45u to=50u
meas tran iref avg i(v.xdut.viref) from=45u to=50u
meas tran en avg v(xdut.x5.en) from=45u to=50u
let shunt_ratio = shunt_current / (25 * iref)
print shunt_ratio
.endc
.end
