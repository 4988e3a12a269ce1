* Operating point of the macro XDUT

* Start the operating point from the regulated rail, as benches/operating.inc does for the
* regulator, with VINT near the pin and the start-up's latch released.
.nodeset v(VOUT)=1.8 v(xdut.vint)={vdd} v(xdut.gate)={vdd-1.6} v(xdut.x5.ok)=1.8 v(xdut.x5.en)=0.2 v(xdut.x5.x)=0
