* Rejection from the supply source, with VSUP's AC drive left on for the caller
alter VSUP ac = 1
ac dec 20 1e5 1e8
let psr = -db(v(VOUT))
meas ac psr_1mhz find psr at=1e6
