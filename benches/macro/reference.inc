* Reference testbench front end
.param vdd=3.6 supplystart=0

* supply through pin and bond wire, ramped from zero
VSUP vsupply 0 dc {vdd} pwl(0 {vdd*supplystart} 10u {vdd})
RPIN vsupply vbond 2
LBOND vbond VINT 2n

* copy of the shunt's reference diode, with an ammeter
VIREF IREF IREFLOAD 0
XMRLOAD IREFLOAD REF 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8
XRREFLOAD IREFLOAD REF 0 sky130_fd_pr__res_high_po w=0.35 l=50

* OTA gate and wire on VREF
CVREFLOAD VREF 0 20f
