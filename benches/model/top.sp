* alphashunt top level for the model
.include ../../cells/alphashunt.spice
.include ../frontend.inc
.include ../operating.inc

XDUT VIN VOUT VREF IREF 0 alphashunt

.save v(VOUT) v(VIN) v(xdut.gate) v(xdut.g) v(xdut.fb) v(xdut.sense) v(xdut.ref) i(VSUP) i(VLOAD)
.control
* operating point
op
let top_vout = v(VOUT)
print top_vout
let top_vin = v(VIN)
print top_vin
let top_gate = v(xdut.gate)
print top_gate
let top_g = v(xdut.g)
print top_g
let top_fb = v(xdut.fb)
print top_fb
let top_sense = v(xdut.sense)
print top_sense
let top_ref = v(xdut.ref)
print top_ref
let top_input = -i(VSUP)
print top_input
let top_load = i(VLOAD)
print top_load

* rejection, and how closely GATE follows VIN
.include rejection.inc
let follow = real(v(xdut.gate)/v(VIN))
meas ac top_follow find follow at=1e6
alter VSUP ac = 0

.include emission.inc
.endc
.end
