* alphashunt gate clamp loop gain by double injection
.include ../cells/alphashunt.spice
.include frontend.inc
.param iload=0 sag=20m

* Hold VOUT sag below its target, so that the OTA pulls G up and the clamp
* holds M2 at its replica level. A free rail has no operating point with the
* clamp engaged, because M2 then follows G and VOUT only integrates the source
* and load currents. Near the clamp's crossover (3 MHz to 12 MHz) a free rail
* lowers the loop gain, so the held rail is the worse case.
VHOLD VOUT 0 {1.8-sag}

* Drive TA1's input to VOUT, so that M1 is off and sends no current into VHOLD.
* Both M1 and its cascode are then off, and at 5.5 V their shared node only
* converges with a leakage path from every node.
.options rshunt=1e12
XCORE VIN VOUT VREF FB IREF GATE G GCLAMP SENSE VOUT REF VB SHUNTRETURN 0 alphashunt_core
VSHUNT SHUNTRETURN 0 0
XDIVIDER VOUT FB 0 divider
XSTARTUP VIN VOUT GATE SENSE REF VB 0 startup

* clamp loop break, G side JY, clamp input side JX
VY JY G 0
VINJ JY JX dc 0 ac 0
VX JX GCLAMP 0
IINJ 0 JX dc 0 ac 0

.save v(JY) v(JX) i(VY) i(VX) i(VSHUNT)
.control
op
* Print M2's own current, which sits at the clamp level (near 55 uA, not 250 uA) only while the clamp holds G
let shunt_current = i(VSHUNT)
print shunt_current

* inject voltage, then current
alter VINJ ac = 1
ac dec 20 1 1g
let tv = -v(JY)/v(JX)
alter VINJ ac = 0
alter IINJ ac = 1
ac dec 20 1 1g
let ti = i(VY)/i(VX)
let tv = ac1.tv
wrdata clamp_loop.txt tv ti
.endc
.end
