* alphashunt supply pin kicked by a short current pulse
.include ../cells/alphashunt.spice
.include frontend.inc
.include operating.inc

XDUT VIN VOUT VREF IREF 0 alphashunt

* 1 mA for 1 ns into VIN, on the chip side of the bond wire
IKICK 0 VIN dc 0 pulse(0 1m 1n 0.1n 0.1n 1n 1)

* Take steps of 10 ps or less, so a mode near 2 GHz gets 50 steps a period
.save i(VSUP)
.tran 10p 60n 0 10p
.control
run
meas tran swing_early pp i(VSUP) from=5n to=15n
meas tran swing_late pp i(VSUP) from=50n to=60n
let kick_growth = swing_late / swing_early
print kick_growth
.endc
.end
