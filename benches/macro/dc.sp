* alphashunt_macro output over load
.include ../../cells/alphashunt.spice
.include ../../cells/alphashunt_macro.spice
.include ../supply.inc
.include operating.inc

XDUT VIN VOUT 0 alphashunt_macro

* Sweep the load with a ramp from the regulated operating point, in place of a DC sweep, as the
* regulator's dc bench does. The ramp takes 200 us, the fastest full-range change of the load,
* because the macro's mismatch rows run it 60 times. The current loop then lags by about 250 uA,
* which the voltage loop's 60 dB still turns into well under 1 mV.
.save v(VOUT) i(VLOAD)
.control
alter @IMIRROR[pwl] = [ 0 0 20u 0 220u 100u 250u 100u ]
tran 10n 250u 0 1u

* Sample the rail with no load, at every mA of the ramp, and at 5 mA once the ramp has stopped.
* The first 20 us of the ramp are skipped, because the load mirror's gate jumps to its threshold there.
meas tran vout_0ma0 find v(VOUT) at=20u
meas tran vout_1ma0 find v(VOUT) at=60u
meas tran vout_2ma0 find v(VOUT) at=100u
meas tran vout_3ma0 find v(VOUT) at=140u
meas tran vout_4ma0 find v(VOUT) at=180u
meas tran vout_5ma0 find v(VOUT) at=250u
meas tran load_max find i(VLOAD) at=250u
compose levels values $&vout_0ma0 $&vout_1ma0 $&vout_2ma0 $&vout_3ma0 $&vout_4ma0 $&vout_5ma0
let vout_min = vecmin(levels)
let vout_max = vecmax(levels)
print vout_min vout_max load_max
.endc
.end
