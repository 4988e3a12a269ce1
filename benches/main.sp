* alphashunt load edges at the supply pin
.include ../cells/alphashunt.spice
.include frontend.inc
.include operating.inc
.param iload=4.85m

XDUT VIN VOUT VREF IREF 0 alphashunt

* 1 MHz train of 150 uA steps with 2 ns edges, from a 1:1 sink
ITRAIN 0 TRAINGATE pulse(0 150u 1u 2n 2n 498n 1u)
XTRAINDIODE TRAINGATE TRAINGATE 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41 ps=41
VTRAIN VOUT TRAINDRAIN 0
XTRAINSINK TRAINDRAIN TRAINGATE 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41 ps=41

.save v(VOUT) i(VSUP) i(VLOAD) i(VTRAIN)
.tran 1n 61u 0 5n
.control
run
let load_current = i(VLOAD) + i(VTRAIN)
let supply_current = -i(VSUP)
wrdata main.txt load_current supply_current
meas tran vout_low min v(VOUT) from=40u to=60u
meas tran vout_high max v(VOUT) from=40u to=60u
.endc
.end
