* Reference start-up from a 10 us and a 1 us supply ramp
.include ../../cells/reference.spice
.include reference.inc

XDUT VINT VREF IREF 0 reference

.csparam supply = {vdd}

.save v(VREF) i(VIREF)
.control
tran 20n 100u 0 100n

* settle against the last 10 us
meas tran iref_final avg i(VIREF) from=90u to=100u
meas tran vref_final avg v(VREF) from=90u to=100u
meas tran vref_peak_slow max v(VREF) from=0 to=100u
let iref_error = abs(i(VIREF) / iref_final - 1)
let vref_error = abs(v(VREF) / vref_final - 1)
meas tran iref_settled when iref_error=0.1 fall=LAST
meas tran vref_settled when vref_error=0.02 fall=LAST

* time after the supply passes 3.0 V
let supply_at_3v0 = 10u * 3.0 / supply
let iref_settle_us = 1e6 * (iref_settled - supply_at_3v0)
let vref_settle_us = 1e6 * (vref_settled - supply_at_3v0)
print iref_settle_us vref_settle_us
wrdata reference_startup.txt i(VIREF) v(VREF)

* repeat with a 1 us ramp, as a supply that returns from reversal gives, and keep the higher peak
let supply_volts = @VSUP[dc]
alter @VSUP[pwl] = [ 0 0 1u $&supply_volts ]
tran 20n 100u 0 100n
meas tran vref_peak_fast max v(VREF) from=0 to=100u
let vref_peak = max(tran1.vref_peak_slow, vref_peak_fast)
print vref_peak vref_peak_fast
.endc
.end
