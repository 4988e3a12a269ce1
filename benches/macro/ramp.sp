* alphashunt_macro full-range load ramp with a step on it
.include ../../cells/alphashunt.spice
.include ../../cells/alphashunt_macro.spice
.include ../supply.inc
.param iload=0

* macro from its blocks, with the shunt device's own return measured
XSWITCH VIN VINT 0 reverse_switch
XREFERENCE VINT VREF IREF 0 reference
XCORE VINT VOUT VREF FB IREF GATE G G SENSE SENSE REF VB SHUNTRETURN 0 alphashunt_core
VSHUNT SHUNTRETURN 0 0
XDIVIDER VOUT FB 0 divider
XSTARTUP VINT VOUT GATE SENSE REF VB 0 startup
XWIRES VINT VOUT FB GATE SENSE REF VB 0 alphashunt_wires
XMACROWIRES VINT VREF IREF 0 alphashunt_macro_wires
.nodeset v(VOUT)=1.8 v(VINT)={vdd} v(GATE)={vdd-1.6} v(xstartup.ok)=1.8 v(xstartup.en)=0.2 v(xstartup.x)=0
.nodeset v(REF)=0.6 v(SENSE)=0.6 v(IREF)=0.6 v(G)=0.7
.nodeset v(xreference.vp)={vdd-1.9} v(xreference.a)=0.7 v(xreference.b)=0.7 v(xreference.vr)=0.9 v(xreference.su)=0 v(xreference.s)=1.7 v(xreference.vc)={vdd-2.1}

* ramp sink, 0 to 5 mA in 200 us and back
IRAMP 0 RAMPGATE pwl(0 0 5u 0 205u 100u 225u 100u 425u 0)
XRAMPDIODE RAMPGATE RAMPGATE 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=41 ps=41
XRAMPSINK VOUT RAMPGATE 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=1 nf=50 ad=290 as=290 pd=2058 ps=2058

* 150 uA step up on the rising ramp, down on the falling one
ISTEP 0 STEPGATE pwl(0 0 135u 0 135.002u 150u 325u 150u 325.002u 0)
XSTEPDIODE STEPGATE STEPGATE 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41 ps=41
XSTEPSINK VOUT STEPGATE 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41 ps=41

.save v(VOUT) i(VSHUNT)
.tran 10n 430u 0 100n
.control
run
let shunt_current = i(VSHUNT)
meas tran vout_start avg v(VOUT) from=2u to=5u
meas tran vout_low min v(VOUT) from=5u to=430u
meas tran vout_high max v(VOUT) from=5u to=430u
meas tran shunt_min min shunt_current from=5u to=430u
let vout_deviation = max(vout_high - vout_start, vout_start - vout_low)
print vout_deviation
.endc
.end
