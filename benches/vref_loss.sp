* alphashunt reference lost and returning
.include ../cells/alphashunt.spice
.include frontend.inc
.include operating.inc

XDUT VIN VOUT VREF IREF 0 alphashunt

.save v(VOUT)
.control
set num_threads=1

* pull the reference source to 0 V for 100 us, behind its 10 kohm
alter @VVREF[pwl] = [ 0 0.9 20u 0.9 20.1u 0 120u 0 120.1u 0.9 ]
tran 10n 250u 0 100n

meas tran vout_before avg v(VOUT) from=15u to=20u
meas tran vref_loss_peak max v(VOUT) from=0 to=250u
meas tran vout_recovered_high max v(VOUT) from=220u to=250u
meas tran vout_recovered_low min v(VOUT) from=220u to=250u
let vref_loss_recovery_error_pct = 100 * max(vout_recovered_high - vout_before, vout_before - vout_recovered_low) / vout_before
print vref_loss_recovery_error_pct
.endc
.end
