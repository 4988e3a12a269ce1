* alphashunt model in the testbench front end
.include ../frontend.inc

NREG VIN VOUT VREF IREF 0 alphashunt_card

.save v(VOUT) v(VIN) i(VSUP) i(VLOAD)
.control
* operating point, solved from zero
op
let top_vout = v(VOUT)
print top_vout
let top_vin = v(VIN)
print top_vin
let top_input = -i(VSUP)
print top_input
let top_load = i(VLOAD)
print top_load

.include rejection.inc
alter VSUP ac = 0

.include emission.inc
.endc
.end
