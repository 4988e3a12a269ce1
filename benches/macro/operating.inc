* Operating point of the macro XDUT

* Start from the regulated rail, as the regulator's benches do, with the start-up's latch released
.nodeset v(VOUT)=1.8 v(xdut.gate)={vdd-1.6} v(xdut.x5.ok)=1.8 v(xdut.x5.en)=0.2 v(xdut.x5.x)=0
