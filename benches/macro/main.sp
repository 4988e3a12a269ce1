* alphashunt_macro load edges at the supply pin
.include ../../cells/alphashunt.spice
.include ../../cells/alphashunt_macro.spice
.include ../supply.inc
.include operating.inc
.param iload=4.85m

XDUT VIN VOUT 0 alphashunt_macro

* 1 MHz train of 150 uA steps with 2 ns edges, from a 1:1 sink
ITRAIN 0 TRAINGATE pulse(0 150u 1u 2n 2n 498n 1u)
XTRAINDIODE TRAINGATE TRAINGATE 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41 ps=41
VTRAIN VOUT TRAINDRAIN 0
XTRAINSINK TRAINDRAIN TRAINGATE 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41 ps=41

.save i(VSUP) i(VLOAD) i(VTRAIN)
* Stop at 41 us, because a window from 20 us gave the same rejection as one from 40 us at tt and ff_hot_3v0
.tran 1n 41u 0 5n
.control
run
let load_current = i(VLOAD) + i(VTRAIN)
let supply_current = -i(VSUP)
wrdata main.txt load_current supply_current
.endc
.end
