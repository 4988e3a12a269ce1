* alphashunt model operating points over supply and load
.include model_card.inc

VSUP vsupply 0 dc 3.6
RPIN vsupply vbond 2
LBOND vbond VIN 2n
VVREF vrefsource 0 0.9
RVREF vrefsource VREF 10k
IIREF 0 IREF 10u
ILOAD VOUT 0 dc 1m

NREG VIN VOUT VREF IREF 0 alphashunt_card

.control
op
let nominal_vout = v(VOUT)
let nominal_vin = v(VIN)
let nominal_gate = v(nreg#gate)
let nominal_vsg2 = v(VOUT) - v(nreg#g)
let nominal_input = -i(VSUP)
print nominal_vout nominal_vin nominal_gate nominal_vsg2 nominal_input

alter VSUP dc = 3.0
alter ILOAD dc = 0
op
let low_idle_vout = v(VOUT)
let low_idle_vin = v(VIN)
let low_idle_gate = v(nreg#gate)
let low_idle_vsg2 = v(VOUT) - v(nreg#g)
let low_idle_input = -i(VSUP)
print low_idle_vout low_idle_vin low_idle_gate low_idle_vsg2 low_idle_input

alter ILOAD dc = 5m
op
let low_full_vout = v(VOUT)
let low_full_vin = v(VIN)
let low_full_gate = v(nreg#gate)
let low_full_vsg2 = v(VOUT) - v(nreg#g)
let low_full_input = -i(VSUP)
print low_full_vout low_full_vin low_full_gate low_full_vsg2 low_full_input

alter VSUP dc = 5.5
alter ILOAD dc = 0
op
let high_idle_vout = v(VOUT)
let high_idle_vin = v(VIN)
let high_idle_gate = v(nreg#gate)
let high_idle_vsg2 = v(VOUT) - v(nreg#g)
let high_idle_input = -i(VSUP)
print high_idle_vout high_idle_vin high_idle_gate high_idle_vsg2 high_idle_input

alter ILOAD dc = 5m
op
let high_full_vout = v(VOUT)
let high_full_vin = v(VIN)
let high_full_gate = v(nreg#gate)
let high_full_vsg2 = v(VOUT) - v(nreg#g)
let high_full_input = -i(VSUP)
print high_full_vout high_full_vin high_full_gate high_full_vsg2 high_full_input
.endc
.end
