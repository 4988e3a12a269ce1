* alphashunt reference current lost and returning under load
.include ../cells/alphashunt.spice
.include frontend.inc
.include operating.inc

XDUT VIN VOUT VREF IREF 0 alphashunt

.save v(VOUT)
.control
set num_threads=1

* remove the 10 uA source for 100 us, leaving its 100 Mohm on the pin
alter @IIREF[pwl] = [ 0 10u 20u 10u 20.1u 0 120u 0 120.1u 10u ]
tran 10n 250u 0 100n

meas tran vout_before avg v(VOUT) from=15u to=20u
meas tran iref_loss_peak max v(VOUT) from=0 to=250u
meas tran vout_recovered_high max v(VOUT) from=220u to=250u
meas tran vout_recovered_low min v(VOUT) from=220u to=250u
let iref_loss_recovery_error_pct = 100 * max(vout_recovered_high - vout_before, vout_before - vout_recovered_low) / vout_before
print iref_loss_recovery_error_pct
.endc
.end
