* alphashunt_macro output over load
.include ../../cells/alphashunt.spice
.include ../../cells/alphashunt_macro.spice
.include ../supply.inc
.include operating.inc

XDUT VIN VOUT 0 alphashunt_macro

* Sweep the load with a slow ramp from the regulated operating point, in place of a DC sweep.
* Signoff runs ngspice in HSPICE mode, which solves every DC point from a cold start, and on the
* extracted core such a point takes minutes at ss_cold or does not converge. At 10 uA/us the
* current loop lags by about 100 uA, which the voltage loop's 60 dB turns into tens of uV.
.save v(VOUT) i(VLOAD)
.control
alter @IMIRROR[pwl] = [ 0 0 20u 0 520u 100u 550u 100u ]
tran 10n 550u 0 1u

* Sample the rail with no load, at every 0.5 mA of the ramp, and at 5 mA once the ramp has
* stopped. The first 50 us of the ramp are skipped, because the load mirror's gate jumps to its
* threshold there.
meas tran vout_0ma0 find v(VOUT) at=20u
meas tran vout_0ma5 find v(VOUT) at=70u
meas tran vout_1ma0 find v(VOUT) at=120u
meas tran vout_1ma5 find v(VOUT) at=170u
meas tran vout_2ma0 find v(VOUT) at=220u
meas tran vout_2ma5 find v(VOUT) at=270u
meas tran vout_3ma0 find v(VOUT) at=320u
meas tran vout_3ma5 find v(VOUT) at=370u
meas tran vout_4ma0 find v(VOUT) at=420u
meas tran vout_4ma5 find v(VOUT) at=470u
meas tran vout_5ma0 find v(VOUT) at=550u
meas tran load_max find i(VLOAD) at=550u
compose levels values $&vout_0ma0 $&vout_0ma5 $&vout_1ma0 $&vout_1ma5 $&vout_2ma0 $&vout_2ma5 $&vout_3ma0 $&vout_3ma5 $&vout_4ma0 $&vout_4ma5 $&vout_5ma0
let vout_min = vecmin(levels)
let vout_max = vecmax(levels)
print vout_min vout_max load_max
.endc
.end
