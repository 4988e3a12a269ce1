* alphashunt model supply rejection and emission at two loads
.include model_card.inc

VSUP vsupply 0 dc 3.6 ac 0
RPIN vsupply vbond 2
LBOND vbond VIN 2n
VVREF vrefsource 0 0.9
RVREF vrefsource VREF 10k
IIREF 0 IREF 10u
ILOAD VOUT 0 dc 1m ac 0

NREG VIN VOUT VREF IREF 0 alphashunt_card

.control
* rejection and emission at 1 mA
op
let light_vsg1 = v(VIN) - v(nreg#gate)
print light_vsg1
alter VSUP ac = 1
ac lin 3 1e6 100e6 50.5e6
let light_psr = -db(v(VOUT))
meas ac light_psr_1mhz find light_psr at=1e6
meas ac light_psr_100mhz find light_psr at=100e6
alter VSUP ac = 0
alter ILOAD ac = 1
ac lin 3 1e6 100e6 50.5e6
let light_emission = db(i(VSUP))
meas ac light_emission_1mhz find light_emission at=1e6

* the same at 5 mA
alter ILOAD dc = 5m
alter ILOAD ac = 0
op
let heavy_vsg1 = v(VIN) - v(nreg#gate)
print heavy_vsg1
alter VSUP ac = 1
ac lin 3 1e6 100e6 50.5e6
let heavy_psr = -db(v(VOUT))
meas ac heavy_psr_1mhz find heavy_psr at=1e6
meas ac heavy_psr_100mhz find heavy_psr at=100e6
alter VSUP ac = 0
alter ILOAD ac = 1
ac lin 3 1e6 100e6 50.5e6
let heavy_emission = db(i(VSUP))
meas ac heavy_emission_1mhz find heavy_emission at=1e6
.endc
.end
