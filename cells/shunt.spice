* Shunt device and current sense
.subckt shunt VOUT G SENSE REF IREF RET GND

* shunt device
XM2 RET G VOUT VOUT sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=100 ad=232 as=232 pd=1658 ps=1658 $ near weak inversion at 250 uA for about 4 mS; L 0.5 um keeps its current close to the replica's

* sense replica and diode
XM2R SENSE G VOUT VOUT sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3 $ four of the shunt's 8 um fingers, so 1:25
XMS SENSE SENSE GND GND sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8 $ 10 uA at 250 uA of shunt current, 80 um2 to match the reference diode

* reference diode
XMR IREF REF GND GND sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8 $ same as the sense diode, so the shunt settles at 25 times IREF
XRREF IREF REF GND sky130_fd_pr__res_high_po w=0.35 l=50 $ about 50 kohm with the mirror gates filters the pin before every bias tap

* gate capacitor
XCG1 G GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ six units make about 11 pF, over five times the shunt's gate capacitance
XCG2 G GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CG unit
XCG3 G GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CG unit
XCG4 G GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CG unit
XCG5 G GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CG unit
XCG6 G GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CG unit
.ends
