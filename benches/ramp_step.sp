* alphashunt load step placed along a full-range load ramp
.include ../cells/alphashunt.spice
.include frontend.inc
.param iload=0 steptime=15u

* alphashunt from its core, with the shunt device's own return measured
XCORE VIN VOUT VREF FB IREF GATE G G SENSE SENSE REF VB SHUNTRETURN 0 alphashunt_core
VSHUNT SHUNTRETURN 0 0
XDIVIDER VOUT FB 0 divider
XSTARTUP VIN VOUT GATE SENSE REF VB 0 startup
.nodeset v(VOUT)=1.8 v(GATE)={vdd-1.6} v(xstartup.ok)=1.8 v(xstartup.en)=0.2 v(xstartup.x)=0
XWIRES VIN VOUT FB GATE SENSE REF VB 0 alphashunt_wires

* ramp sink, 0 to 5 mA in 200 us from 5 us
IRAMP 0 RAMPGATE pwl(0 0 5u 0 205u 100u)
XRAMPDIODE RAMPGATE RAMPGATE 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=41 ps=41
XRAMPSINK VOUT RAMPGATE 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=1 nf=50 ad=290 as=290 pd=2058 ps=2058

* 150 uA step up at steptime, 2 ns edge
ISTEP 0 STEPGATE pwl(0 0 {steptime} 0 {steptime+2n} 150u)
XSTEPDIODE STEPGATE STEPGATE 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41 ps=41
XSTEPSINK VOUT STEPGATE 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41 ps=41

* Run 20 us past the step, which covers the rail's fall and the start-up guard's rescue
.save v(VOUT) i(VSHUNT)
.tran 10n {steptime+20u} 0 100n
.csparam steptime={steptime}
.control
run
let shunt_current = i(VSHUNT)
let stepend = steptime + 20u
meas tran vout_start avg v(VOUT) from=2u to=5u
meas tran vout_low min v(VOUT) from=5u to=$&stepend
meas tran vout_high max v(VOUT) from=5u to=$&stepend
meas tran shunt_before find shunt_current at=$&steptime
meas tran shunt_min min shunt_current from=$&steptime to=$&stepend
let vout_deviation = max(vout_high - vout_start, vout_start - vout_low)
print vout_deviation
.endc
.end
