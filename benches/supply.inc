* Testbench supply and load
.param vdd=3.6 iload=1m cload=0 supplystart=1

* supply through pin and bond wire
VSUP vsupply 0 dc {vdd} pwl(0 {vdd*supplystart} 10u {vdd})
RPIN vsupply vbond 2
LBOND vbond VIN 2n

* load sink mirrored from a testbench current, and the core's capacitance
IMIRROR 0 LOADGATE {iload/50}
XLOADDIODE LOADGATE LOADGATE 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=41 ps=41
VLOAD VOUT LOADDRAIN 0
XLOADSINK LOADDRAIN LOADGATE 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=1 nf=50 ad=290 as=290 pd=2058 ps=2058
XCLOAD VOUT 0 sky130_fd_pr__cap_mim_m3_1 w={max(sqrt(cload/2e-15),1)} l={max(sqrt(cload/2e-15),1)}
