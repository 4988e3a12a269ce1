* alphashunt_macro start-up from a 10 us supply ramp
.include ../../cells/alphashunt.spice
.include ../../cells/alphashunt_macro.spice
.include ../supply.inc

XDUT VIN VOUT 0 alphashunt_macro

* Take voltages to 100 uV, because below 0.35 V of supply at 125 C the reference's amplifier tail
* and input gates hover within a few mV of each other, and at the default 1 uV the solver steps at
* about 1 ns for the first microsecond. The start-up's figures did not move at ff_hot_3v0.
.option vntol=1e-4

* ramp the supply from zero
.param supplystart=0
.save v(VOUT) i(VSUP) v(xdut.vref) v(xdut.vint)
.control
tran 10n 300u 0 100n uic
meas tran vout_final avg v(VOUT) from=290u to=300u
meas tran vout_peak max v(VOUT) from=0 to=300u
meas tran vout_settle_high max v(VOUT) from=100u to=300u
meas tran vout_settle_low min v(VOUT) from=100u to=300u
meas tran supply_average avg i(VSUP) from=280u to=300u
let settle_error_pct = 100 * max(vout_settle_high - vout_final, vout_final - vout_settle_low) / vout_final
let input_current = -supply_average
print settle_error_pct input_current
wrdata startup.txt v(VOUT) i(VSUP) v(xdut.vref) v(xdut.vint)
.endc
.end
