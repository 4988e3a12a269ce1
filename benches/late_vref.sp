* alphashunt reference arriving late after the supply ramp
.include ../cells/alphashunt.spice
.include frontend.inc

XDUT VIN VOUT VREF IREF 0 alphashunt

* ramp the supply from zero
.param supplystart=0
.save v(VOUT)
.control
set num_threads=1

* hold the reference source at 0 V until 60 us after the ramp
alter @VVREF[pwl] = [ 0 0 70u 0 70.1u 0.9 ]
tran 10n 200u 0 100n uic

meas tran late_vref_peak max v(VOUT) from=0 to=200u
meas tran vout_recovered_high max v(VOUT) from=170u to=200u
meas tran vout_recovered_low min v(VOUT) from=170u to=200u
let late_vref_recovery_error_pct = 100 * max(vout_recovered_high - 1.8, 1.8 - vout_recovered_low) / 1.8
print late_vref_recovery_error_pct
.endc
.end
