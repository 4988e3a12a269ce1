* Node voltages and branch currents of one operating point, under the prefix that the caller sets
let {$prefix}_vin = v(VIN)
print {$prefix}_vin
let {$prefix}_gate = v(GATE)
print {$prefix}_gate
let {$prefix}_vout = v(VOUT)
print {$prefix}_vout
let {$prefix}_g = v(G)
print {$prefix}_g
let {$prefix}_fb = v(FB)
print {$prefix}_fb
let {$prefix}_pin = i(VPIN)
print {$prefix}_pin
let {$prefix}_rail = -i(VHOLD)
print {$prefix}_rail
let {$prefix}_ta = i(VGATE)
print {$prefix}_ta
let {$prefix}_ota = i(VG)
print {$prefix}_ota
let {$prefix}_shunt = i(VRET)
print {$prefix}_shunt
let {$prefix}_sense = v(SENSE)
print {$prefix}_sense
let {$prefix}_ref = v(IREF)
print {$prefix}_ref
