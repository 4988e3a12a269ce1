* Operating point of the macro XDUT

* Start the operating point from the regulated rail, as benches/operating.inc does for the
* regulator, with VINT near the pin, the start-up's latch released, and the reference diode and
* the shunt's sense diode near their working level. Without the diodes' levels the operating
* point fails over to a transient one at ss_cold with no load.
.nodeset v(VOUT)=1.8 v(xdut.vint)={vdd} v(xdut.gate)={vdd-1.6} v(xdut.x5.ok)=1.8 v(xdut.x5.en)=0.2 v(xdut.x5.x)=0
.nodeset v(xdut.ref)=0.6 v(xdut.sense)=0.6 v(xdut.iref)=0.6 v(xdut.g)=0.7

* Start the reference from its running core, as its own operating-point bench does
.nodeset v(xdut.x2.vp)={vdd-1.9} v(xdut.x2.a)=0.7 v(xdut.x2.b)=0.7 v(xdut.x2.vr)=0.9 v(xdut.x2.su)=0 v(xdut.x2.s)=1.7 v(xdut.x2.vc)={vdd-2.1}
