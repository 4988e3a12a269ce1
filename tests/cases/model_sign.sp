* alphashunt model current loop after a 100 uA load step
.include model_card.inc

VSUP vsupply 0 dc 3.6
RPIN vsupply vbond 2
LBOND vbond VIN 2n
VVREF vrefsource 0 0.9
RVREF vrefsource VREF 10k
IIREF 0 IREF 10u
ILOAD VOUT 0 dc 1m pulse(1m 1.1m 2u 2n 2n 1 2)

NREG VIN VOUT VREF IREF 0 alphashunt_card

.control
tran 10n 200u
let vsg2 = v(VOUT) - v(nreg#g)
meas tran start_vsg2 find vsg2 at=1u
meas tran final_vsg2 find vsg2 at=200u
.endc
.end
