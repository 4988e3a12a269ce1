* alphashunt load removed while the reference current is lost
.include ../cells/alphashunt.spice
.include frontend.inc
.include operating.inc

XDUT VIN VOUT VREF IREF 0 alphashunt

.csparam loadmirror = {iload/50}
.save v(VOUT)
.control
set num_threads=1

* remove the 10 uA source, then ramp the load to zero in 200 us, then restore the source
alter @IIREF[pwl] = [ 0 10u 20u 10u 20.1u 0 340u 0 340.1u 10u ]
alter @IMIRROR[pwl] = [ 0 $&loadmirror 100u $&loadmirror 300u 0 ]
tran 10n 470u 0 100n

meas tran vout_before avg v(VOUT) from=15u to=20u
meas tran iref_unload_peak max v(VOUT) from=0 to=470u
meas tran vout_recovered_high max v(VOUT) from=440u to=470u
meas tran vout_recovered_low min v(VOUT) from=440u to=470u
let iref_unload_recovery_error_pct = 100 * max(vout_recovered_high - vout_before, vout_before - vout_recovered_low) / vout_before
print iref_unload_recovery_error_pct
.endc
.end
