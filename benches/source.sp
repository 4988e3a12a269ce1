* alphashunt source admittance
.include ../cells/source.spice
.param vdd=3.6 iload=5.35m

* supply through pin and bond wire, rail held
VSUP vsupply 0 dc {vdd} ac 0
RPIN vsupply vbond 2
LBOND vbond VIN 2n
VHOLD VOUT 0 dc 1.8 ac 0

* reference diode on 10 uA, and VB from two diodes as in the start-up
IIREF 0 REF 10u
XREFDIODE REF REF 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8
IVB vsupply VB 1u
XVB1 VB VB VBMID 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XVB2 VBMID VBMID 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* gate bias, open above 1 Hz so that GATE follows VIN through CDEC as in the regulator
VGATE gatebias 0 dc {vdd-1.5}
VTARGET target 0 dc {iload}
LGATE gatebias GATE 1e9

XDUT VIN GATE VOUT REF VB 0 source

.save i(VHOLD) v(GATE) v(target) v(vsupply)
.control
* sweep the gate, then bias it where the source carries its current
dc VGATE 0.5 5.5 1m
let error = i(VHOLD) - v(target)
meas dc gate_voltage when error=0
print gate_voltage
alter VGATE dc = gate_voltage
op
let source_current = i(VHOLD)
print source_current

* output admittance with the rail driven
alter VHOLD ac = 1
ac dec 10 1e3 100meg
let y_out = 1e6 * mag(i(VHOLD))
meas ac y1_1khz_us find y_out at=1e3
meas ac y1_1mhz_us find y_out at=1e6
meas ac y1_100mhz_us find y_out at=100e6

* transadmittance from the supply
alter VHOLD ac = 0
alter VSUP ac = 1
ac dec 10 1e3 100meg
let y_in = 1e6 * mag(i(VHOLD))
meas ac yin_1khz_us find y_in at=1e3
meas ac yin_1mhz_us find y_in at=1e6
.endc
.end
