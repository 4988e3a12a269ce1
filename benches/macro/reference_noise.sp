* Reference output noise
.include ../../cells/reference.spice
.include reference.inc

XDUT VINT VREF IREF 0 reference

.nodeset v(xdut.vp)={vdd-1.9} v(xdut.a)=0.7 v(xdut.b)=0.7 v(xdut.vr)=0.9 v(xdut.su)=0 v(xdut.s)=1.7 v(xdut.vc)={vdd-2.1}

.control
alter VSUP ac = 1
noise v(VREF) VSUP dec 20 10 100k
let vref_noise_1khz_nv = 1e9 * noise1.onoise_spectrum[40]
let vref_noise_uv = 1e6 * noise2.onoise_total
print vref_noise_uv vref_noise_1khz_nv
.endc
.end
