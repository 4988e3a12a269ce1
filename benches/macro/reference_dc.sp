* Reference operating point
.include ../../cells/reference.spice
.include reference.inc

XDUT VINT VREF IREF 0 reference

* Start the operating point from the running core. The start-up keeps the zero state from being
* stable, and the start-up bench checks in a transient that the core reaches this point.
.nodeset v(xdut.vp)={vdd-1.9} v(xdut.a)=0.7 v(xdut.b)=0.7 v(xdut.vr)=0.9 v(xdut.su)=0 v(xdut.s)=1.7 v(xdut.vc)={vdd-2.1}

.save v(VREF) i(VIREF) i(VSUP)
.control
op
let vref = v(VREF)
let iref = i(VIREF)
let supply_current = -i(VSUP)
let own_current = supply_current - iref
print vref iref supply_current own_current
.endc
.end
