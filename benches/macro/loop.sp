* alphashunt_macro loop gains by double injection
.include ../../cells/alphashunt.spice
.include ../../cells/alphashunt_macro.spice
.include ../supply.inc

* macro from its blocks, opened at FB and at SENSE
XSWITCH VIN VINT 0 reverse_switch
XREFERENCE VINT VREF IREF 0 reference
XCORE VINT VOUT VREF FBOTA IREF GATE G G SENSE SENSEGM REF VB 0 0 alphashunt_core
XDIVIDER VOUT FBDIVIDER 0 divider
XSTARTUP VINT VOUT GATE SENSE REF VB 0 startup
XWIRES VINT VOUT FBOTA GATE SENSE REF VB 0 alphashunt_wires
XMACROWIRES VINT VREF IREF 0 alphashunt_macro_wires
.nodeset v(VOUT)=1.8 v(VINT)={vdd} v(GATE)={vdd-1.6} v(xstartup.ok)=1.8 v(xstartup.en)=0.2 v(xstartup.x)=0
.nodeset v(REF)=0.6 v(SENSE)=0.6 v(IREF)=0.6 v(G)=0.7
.nodeset v(xreference.vp)={vdd-1.9} v(xreference.a)=0.7 v(xreference.b)=0.7 v(xreference.vr)=0.9 v(xreference.su)=0 v(xreference.s)=1.7 v(xreference.vc)={vdd-2.1}

* voltage loop break, divider side JVY, OTA side JVX
VVY JVY FBDIVIDER 0
VVINJ JVY JVX dc 0 ac 0
VVX JVX FBOTA 0
IVINJ 0 JVX dc 0 ac 0

* current loop break, sense diode side JCY, transconductor side JCX
VCY JCY SENSE 0
VCINJ JCY JCX dc 0 ac 0
VCX JCX SENSEGM 0
ICINJ 0 JCX dc 0 ac 0

.save v(JVY) v(JVX) i(VVY) i(VVX) v(JCY) v(JCX) i(VCY) i(VCX)
.control
* inject voltage, then current, in each loop with the other closed
alter VVINJ ac = 1
ac dec 10 1 100meg
let tv = -v(JVY)/v(JVX)
alter VVINJ ac = 0
alter IVINJ ac = 1
ac dec 10 1 100meg
let ti = i(VVY)/i(VVX)
let tv = ac1.tv
wrdata loop_voltage.txt tv ti
alter IVINJ ac = 0
alter VCINJ ac = 1
ac dec 10 1 100meg
let tv = -v(JCY)/v(JCX)
alter VCINJ ac = 0
alter ICINJ ac = 1
ac dec 10 1 100meg
let ti = i(VCY)/i(VCX)
let tv = ac3.tv
wrdata loop_current.txt tv ti
.endc
.end
