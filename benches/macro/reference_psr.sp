* Reference rejection of supply ripple
.include ../../cells/reference.spice
.include reference.inc

XDUT VINT VREF IREF 0 reference

.nodeset v(xdut.vp)={vdd-1.9} v(xdut.a)=0.7 v(xdut.b)=0.7 v(xdut.vr)=0.9 v(xdut.su)=0 v(xdut.s)=1.7 v(xdut.vc)={vdd-2.1}

.save v(VREF) v(REF)
.control
alter VSUP ac = 1
ac dec 20 1 100meg

* rejection against the supply source
let vref_rejection = -db(v(VREF))
let ref_rejection = -db(v(REF))
meas ac vref_rejection_min_db min vref_rejection from=1 to=100e6
meas ac ref_rejection_min_db min ref_rejection from=1 to=100e6
meas ac vref_rejection_min_hz min_at vref_rejection from=1 to=100e6
meas ac ref_rejection_min_hz min_at ref_rejection from=1 to=100e6
.endc
.end
