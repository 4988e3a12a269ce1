* alphashunt model operating point from zero at 5.5 V
.include model_card.inc

VSUP vsupply 0 dc 5.5
RPIN vsupply vbond 2
LBOND vbond VIN 2n
VVREF vrefsource 0 0.9
RVREF vrefsource VREF 10k
IIREF 0 IREF 10u
ILOAD VOUT 0 dc 1m

NREG VIN VOUT VREF IREF 0 alphashunt_card

.control
op
let zero_vout = v(VOUT)
let zero_input = -i(VSUP)
let zero_vsg2 = v(VOUT) - v(nreg#g)
print zero_vout zero_input zero_vsg2
.endc
.end
