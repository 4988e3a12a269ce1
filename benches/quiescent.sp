* alphashunt shunt current at zero load
.include ../cells/alphashunt.spice
.include frontend.inc
.include operating.inc
.param iref=10u

* regulator as alphashunt, with the shunt device's own return as a pin
.subckt alphashunt_return VIN VOUT VREF IREF RET GND
X1 VIN VOUT VREF FB IREF GATE G G SENSE SENSE REF VB RET GND alphashunt_core
X2 VOUT FB GND divider
X3 VIN VOUT GATE SENSE REF VB GND startup
X4 VIN VOUT FB GATE SENSE REF VB GND alphashunt_wires
.ends

XDUT VIN VOUT VREF IREFPIN RETURN 0 alphashunt_return
VIREF IREF IREFPIN 0
VSHUNT RETURN 0 0

* top up the front end's 10 uA to iref
IIREFEXTRA 0 IREF {iref-10u}

* Take the idle point from a transient that starts at the operating point, because a failed
* operating point turns into a transient one without notice.
.save v(xdut.x3.en) i(VSHUNT) i(VIREF)
.control
set num_threads=1
tran 20n 50u 0 100n

meas tran shunt_current avg i(VSHUNT) from=45u to=50u
meas tran iref avg i(VIREF) from=45u to=50u
meas tran en avg v(xdut.x3.en) from=45u to=50u
let shunt_ratio = shunt_current / (25 * iref)
print shunt_ratio
.endc
.end
