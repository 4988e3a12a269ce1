* alphashunt source admittance
.param vdd=3.6 iload=5.35m

* supply through pin and bond wire, current measured at the pin, rail held
VSUP vsupply 0 dc {vdd} ac 0
RPIN vsupply vbond 2
LBOND vbond vpin 2n
VPIN vpin VIN 0
VHOLD VOUT 0 dc 1.8 ac 0

* reference current and voltage, and VB from two diodes as in the start-up
IIREF 0 IREF 10u
VVREF VREF 0 0.9
IVB vsupply VB 1u
XVB1 VB VB VBMID 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XVB2 VBMID VBMID 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* gate bias, open above 1 Hz so that GATE follows VIN through CDEC as in the regulator
VGATE gatebias 0 dc {vdd}
LGATE gatebias GATE 1e9

* The rest of the core is powered but kept off the pin current. TA1's input sits on REF, so it
* does not drive GATE, and FB below VREF rests the OTA on its clamp. The shunt device, the OTA
* and the output capacitor draw from the held rail only, so the pin carries M1's current, the
* cascode bias and TA1's few uA, which are taken off with M1 turned off.
VFB FB 0 0.85
XCORE VIN VOUT VREF FB IREF GATE G G SENSE REF REF VB 0 0 alphashunt_core

.csparam vdd = {vdd}
.csparam target = {iload}
.save i(VPIN) i(VHOLD)
.control
* pin current with M1 off
alter VGATE dc = $&vdd
op
let idle = i(VPIN)
set idle_current = "$&idle"

* Bisect the gate voltage for the target current. Each op starts cold in signoff's HSPICE mode,
* so a search of 24 steps is far cheaper than a fine DC sweep.
let low = vdd - 3
let high = vdd
set low_gate = "$&low"
set high_gate = "$&high"
repeat 24
  let gate = ($low_gate + $high_gate) / 2
  set gate_voltage = "$&gate"
  alter VGATE dc = $gate_voltage
  op
  let excess = i(VPIN) - $idle_current - target
  if excess > 0
    set low_gate = "$gate_voltage"
  else
    set high_gate = "$gate_voltage"
  end
end
let gate_voltage = $gate_voltage
let source_current = i(VPIN) - $idle_current
let idle_current = $idle_current
print gate_voltage source_current idle_current

* output admittance with the rail driven
alter VHOLD ac = 1
ac dec 10 1e3 100meg
let y_out = 1e6 * mag(i(VPIN))
meas ac y1_1khz_us find y_out at=1e3
meas ac y1_1mhz_us find y_out at=1e6
meas ac y1_100mhz_us find y_out at=100e6

* transadmittance from the supply into the held rail
alter VHOLD ac = 0
alter VSUP ac = 1
ac dec 10 1e3 100meg
let y_in = 1e6 * mag(i(VHOLD))
meas ac yin_1khz_us find y_in at=1e3
meas ac yin_1mhz_us find y_in at=1e6
.endc
.end
