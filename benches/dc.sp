* alphashunt output over load
.include ../cells/alphashunt.spice
.include frontend.inc

XDUT VIN VOUT VREF IREF 0 alphashunt

* Sweep the load with a slow ramp after a start-up from the supply ramp, in place of a DC sweep.
* Signoff runs ngspice in HSPICE mode, which solves every DC point from a cold start, and on the
* extracted core such a point takes minutes at ss_cold or does not converge. At 10 uA/us the
* current loop lags by about 100 uA, which the voltage loop's 60 dB turns into tens of uV.
.param supplystart=0
.save v(VOUT) i(VLOAD)
.control
alter @IMIRROR[pwl] = [ 0 0 150u 0 650u 100u 700u 100u ]
tran 10n 700u 0 200n uic

* Sample the rail with no load, at every 0.5 mA of the ramp, and at 5 mA once the ramp has
* stopped. The first 50 us of the ramp are skipped, because the load mirror's gate jumps to its
* threshold there.
meas tran vout_0ma0 find v(VOUT) at=150u
meas tran vout_0ma5 find v(VOUT) at=200u
meas tran vout_1ma0 find v(VOUT) at=250u
meas tran vout_1ma5 find v(VOUT) at=300u
meas tran vout_2ma0 find v(VOUT) at=350u
meas tran vout_2ma5 find v(VOUT) at=400u
meas tran vout_3ma0 find v(VOUT) at=450u
meas tran vout_3ma5 find v(VOUT) at=500u
meas tran vout_4ma0 find v(VOUT) at=550u
meas tran vout_4ma5 find v(VOUT) at=600u
meas tran vout_5ma0 find v(VOUT) at=700u
meas tran load_max find i(VLOAD) at=700u
compose levels values $&vout_0ma0 $&vout_0ma5 $&vout_1ma0 $&vout_1ma5 $&vout_2ma0 $&vout_2ma5 $&vout_3ma0 $&vout_3ma5 $&vout_4ma0 $&vout_4ma5 $&vout_5ma0
let vout_min = vecmin(levels)
let vout_max = vecmax(levels)
print vout_min vout_max
.endc
.end
