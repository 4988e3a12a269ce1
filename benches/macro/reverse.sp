* alphashunt macro with the pin reversed, then returning to 3.6 V
.include ../../cells/alphashunt.spice
.include ../../cells/alphashunt_macro.spice
.include frontend.inc

XDUT VIN VOUT 0 alphashunt_macro

* Take voltages to 100 uV, because below 0.35 V of supply at 125 C the reference's amplifier tail
* and input gates hover within a few mV of each other, and at the default 1 uV the solver steps at
* about 1 ns for the first microsecond. The start-up's figures did not move at ff_hot_3v0.
.option vntol=1e-4

* hold the pin at -5.5 V from the operating point, then ramp it to 3.6 V in 10 us
* The load stays off while the pin is reversed, because a sink whose gate is biased would
* conduct from ground into a negative rail and hide how far VOUT falls.
VSUP vsupply 0 dc -5.5 pwl(0 -5.5 20u -5.5 30u 3.6)
.param loadon=30u

.save v(VIN) v(VOUT) v(xdut.vint) v(xdut.x1.well) i(VSUP)
.control
tran 20n 160u 0 200n

* reversed pin, settled
meas tran pin_average avg i(VSUP) from=10u to=20u
meas tran reverse_vout_min min v(VOUT) from=0 to=20u
meas tran reverse_vint avg v(xdut.vint) from=10u to=20u
meas tran reverse_well avg v(xdut.x1.well) from=10u to=20u

* recovery, from 100 us after the pin reaches 3.6 V
meas tran recovery_high max v(VOUT) from=130u to=160u
meas tran recovery_low min v(VOUT) from=130u to=160u
meas tran reverse_recovery_peak max v(VOUT) from=20u to=160u
let reverse_pin_current = abs(pin_average)
let reverse_recovery_error_pct = 100 * max(recovery_high - 1.8, 1.8 - recovery_low) / 1.8
print reverse_pin_current reverse_recovery_error_pct reverse_recovery_peak
.endc
.end
