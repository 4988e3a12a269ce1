* alphashunt start-up release against VOUT
.include ../cells/startup.spice
.param vdd=3.6 iref=10u

* supply through pin and bond wire
VSUP vsupply 0 {vdd}
RPIN vsupply VIN 2

* reference and sense diodes as in the shunt cell, both fed with IREF, so the shunt reads as fed
IIREF 0 REF {iref}
XMR REF REF 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8
ISENSE 0 SENSE {iref}
XMS SENSE SENSE 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8

* rail swept from a source, GATE held near VIN through a resistor that stands in for the source's gate node
VOUT VOUT 0 1.0
RGATE VIN GATE 1meg

XSTARTUP VIN VOUT GATE SENSE REF VB 0 startup

.control
set num_threads=1

* sweep the rail up and take the release where EN crosses half its clamped level
dc VOUT 1.0 1.95 0.005
let en = v(xstartup.en)
meas dc release_vout when en=0.9 fall=1
meas dc en_lowest_output find en at=1.728
print release_vout en_lowest_output
.endc
.end
