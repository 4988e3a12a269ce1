* Operating point of XDUT

* Start the operating point from the regulated rail, with GATE near its working level and the
* latch of the start-up released. Signoff's HSPICE mode solves it from a cold start, and on the
* extracted core that can fail over to a transient op, which is slow and can leave the rail at 0 V.
.nodeset v(VOUT)=1.8 v(xdut.gate)={vdd-1.6} v(xdut.x3.ok)=1.8 v(xdut.x3.en)=0.2 v(xdut.x3.x)=0

* Set the reference and sense diodes near their working level too. Without them the operating
* point at ss_cold with no load fails over to a transient one.
.nodeset v(xdut.ref)=0.6 v(xdut.sense)=0.6 v(IREF)=0.6 v(xdut.g)=0.7
