* alphashunt_macro supply dip to 2.0 V for 20 us
.include ../../cells/alphashunt.spice
.include ../../cells/alphashunt_macro.spice
.include ../supply.inc
.include operating.inc

XDUT VIN VOUT 0 alphashunt_macro

* Take voltages to 100 uV, because below 0.35 V of supply at 125 C the reference's amplifier tail
* and input gates hover within a few mV of each other, and at the default 1 uV the solver steps at
* about 1 ns for the first microsecond. The start-up's figures did not move at ff_hot_3v0.
.option vntol=1e-4

.save v(VIN) v(VOUT)
.control
* drop the source to 2.0 V with 1 us edges at 50 us, and back at 71 us
let supply = @VSUP[dc]
let low = 2.0
alter @VSUP[pwl] = [ 0 $&supply 50u $&supply 51u $&low 71u $&low 72u $&supply ]
tran 10n 300u 0 100n
meas tran vout_before avg v(VOUT) from=40u to=50u
meas tran dip_vout_min min v(VOUT) from=50u to=172u
meas tran dip_peak max v(VOUT) from=50u to=300u
meas tran vout_settle_high max v(VOUT) from=172u to=300u
meas tran vout_settle_low min v(VOUT) from=172u to=300u
let dip_recovery_error_pct = 100 * max(vout_settle_high - vout_before, vout_before - vout_settle_low) / vout_before
print dip_vout_min dip_peak dip_recovery_error_pct
.endc
.end
