* alphashunt model TA1 output after a large step of IREF
.include model_card.inc
.param iref_final=1n

VSUP vsupply 0 dc 3.6
RPIN vsupply vbond 2
LBOND vbond VIN 2n
VVREF vrefsource 0 0.9
RVREF vrefsource VREF 10k
IIREF 0 IREF dc 10u pulse(10u {iref_final} 1u 1n 1n 1 2)
ILOAD VOUT 0 dc 1m

NREG VIN VOUT VREF IREF 0 alphashunt_card

.control
* IREF falls, so SENSE is far above REF and TA1 sources
tran 2n 2u
let gate_vin = v(nreg#gate) - v(VIN)
meas tran source_gate_early find v(nreg#gate) at=1.1u
meas tran source_gate_late find v(nreg#gate) at=1.6u
meas tran source_drop_early find gate_vin at=1.1u
meas tran source_drop_late find gate_vin at=1.6u

* IREF rises, so REF is far above SENSE and TA1 sinks
alterparam iref_final=10m
reset
tran 2n 2u
let gate_vin = v(nreg#gate) - v(VIN)
meas tran sink_gate_early find v(nreg#gate) at=1.1u
meas tran sink_gate_late find v(nreg#gate) at=1.6u
meas tran sink_drop_early find gate_vin at=1.1u
meas tran sink_drop_late find gate_vin at=1.6u
.endc
.end
