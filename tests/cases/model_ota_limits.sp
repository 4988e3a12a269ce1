* alphashunt model OTA output after a large step of VREF
.include model_card.inc
.param vref_final=1.5

VSUP vsupply 0 dc 3.6
RPIN vsupply vbond 2
LBOND vbond VIN 2n
VVREF vrefsource 0 dc 0.9 pulse(0.9 {vref_final} 1u 1n 1n 1 2)
RVREF vrefsource VREF 10k
IIREF 0 IREF 10u
ILOAD VOUT 0 dc 1m

NREG VIN VOUT VREF IREF 0 alphashunt_card

.control
* VREF rises, so the OTA sources into G
tran 1n 1.3u
let g_vout = v(nreg#g) - v(VOUT)
meas tran source_g_early find v(nreg#g) at=1.02u
meas tran source_g_late find v(nreg#g) at=1.12u
meas tran source_gs_early find g_vout at=1.02u
meas tran source_gs_late find g_vout at=1.12u

* VREF falls, so the OTA sinks from G
alterparam vref_final=0.3
reset
tran 1n 1.3u
let g_vout = v(nreg#g) - v(VOUT)
meas tran sink_g_early find v(nreg#g) at=1.02u
meas tran sink_g_late find v(nreg#g) at=1.12u
meas tran sink_gs_early find g_vout at=1.02u
meas tran sink_gs_late find g_vout at=1.12u
.endc
.end
