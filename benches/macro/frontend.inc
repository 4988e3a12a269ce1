* Macro testbench front end
.param vdd=3.6 iload=1m cload=0 loadon=0

* pin and bond wire, fed by each deck's own VSUP at vsupply
RPIN vsupply vbond 2
LBOND vbond VIN 2n

* load sink mirrored from a testbench current, and the core's capacitance
* The transient starts the sink at loadon, so a deck that begins with the pin reversed or at 0 V
* can keep the load off until the rail is meant to be up. The operating point takes the DC value.
IMIRROR 0 LOADGATE dc {iload/50} pulse(0 {iload/50} {loadon} 1u 1u 1 2)
XLOADDIODE LOADGATE LOADGATE 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=41 ps=41
VLOAD VOUT LOADDRAIN 0
XLOADSINK LOADDRAIN LOADGATE 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=1 nf=50 ad=290 as=290 pd=2058 ps=2058
XCLOAD VOUT 0 sky130_fd_pr__cap_mim_m3_1 w={max(sqrt(cload/2e-15),1)} l={max(sqrt(cload/2e-15),1)}
