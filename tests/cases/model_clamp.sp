* alphashunt model gate clamp with the rail held and the OTA pulling G up
.include model_card.inc

VSUP vsupply 0 dc 3.6
RPIN vsupply vbond 2
LBOND vbond VIN 2n
VVREF vrefsource 0 1.5
RVREF vrefsource VREF 10k
IIREF 0 IREF 1n
VHOLD VOUT 0 1.8

NREG VIN VOUT VREF IREF 0 alphashunt_card

.control
op
let hold_current = -i(VHOLD)
let clamp_g = v(nreg#g)
let source_gate = v(VIN) - v(nreg#gate)
print hold_current clamp_g source_gate
.endc
.end
