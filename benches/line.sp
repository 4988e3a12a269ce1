* alphashunt supply step between 3.0 V and 5.5 V
.include ../cells/alphashunt.spice
.include frontend.inc
.include operating.inc

XDUT VIN VOUT VREF IREF 0 alphashunt

* start from the end of the supply range nearer the corner's VIN, so the 5.5 V corners step down first
.param linefirst = {vdd < 4.25 ? 3.0 : 5.5}
.param linesecond = {vdd < 4.25 ? 5.5 : 3.0}
.csparam linefirst = {linefirst}
.csparam linesecond = {linesecond}

* start the operating point from the regulated rail at the first supply level
.nodeset v(xdut.gate)={linefirst-1.6}

.save v(VIN) v(VOUT)
.control
set num_threads=1

* step the supply source behind the pin and bond wire, 1 us edges
alter VSUP dc = $&linefirst
alter @VSUP[pwl] = [ 0 $&linefirst 20u $&linefirst 21u $&linesecond 80u $&linesecond 81u $&linefirst ]
tran 10n 140u 0 100n

meas tran vout_before avg v(VOUT) from=15u to=20u
meas tran vout_low min v(VOUT) from=20u to=140u
meas tran vout_high max v(VOUT) from=20u to=140u
let vout_deviation = max(vout_high - vout_before, vout_before - vout_low)
print vout_deviation
wrdata line.txt v(VIN) v(VOUT)
.endc
.end
