* alphashunt_macro start-up from a 1 ms supply ramp
.include ../../cells/alphashunt.spice
.include ../../cells/alphashunt_macro.spice
.include ../supply.inc

XDUT VIN VOUT 0 alphashunt_macro

* Take voltages to 100 uV, because below 0.35 V of supply at 125 C the reference's amplifier tail
* and input gates hover within a few mV of each other, and at the default 1 uV the solver steps at
* about 1 ns for the first microsecond. The start-up's figures did not move at ff_hot_3v0.
.option vntol=1e-4

.param supplystart=0
.save v(VIN) v(VOUT)
.control
* stretch the ramp to 1 ms and settle from 100 us after the pin passes 3.0 V
let supply = @VSUP[dc]
alter @VSUP[pwl] = [ 0 0 1m $&supply ]
let settle_from = 1e-3 * 3.0 / supply + 100e-6
tran 20n 1.2m 0 200n uic
meas tran vout_final avg v(VOUT) from=1.15m to=1.2m
meas tran vout_peak max v(VOUT) from=0 to=1.2m
meas tran vout_settle_high max v(VOUT) from=$&settle_from to=1.2m
meas tran vout_settle_low min v(VOUT) from=$&settle_from to=1.2m
let slow_ramp_peak = vout_peak
let slow_ramp_settle_error_pct = 100 * max(vout_settle_high - vout_final, vout_final - vout_settle_low) / vout_final
print slow_ramp_peak slow_ramp_settle_error_pct
.endc
.end
