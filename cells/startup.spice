* Start-up and starvation guard
.subckt startup VIN VOUT GATE SENSE REF VB GND

* cascode bias from VIN alone
XMU1 VU1 GND VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ four in series give 0.3 uA to 1.5 uA with no bias from VOUT or REF
XMU2 VU2 GND VU1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ bias segment
XMU3 VU3 GND VU2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ bias segment
XMU4 VB GND VU3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ bias segment
XMV1 VB VB VBM GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ two diodes put VB near 1.7 V whatever VIN
XMV2 VBM VBM GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ bias diode

* enable pull-up, 0.5 uA from REF
XMRB1 RB1 REF GND GND sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ two REF units in series, 0.5 uA
XMRB2 RB2 REF RB1 GND sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ REF unit
XMCB PU VB RB2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ cascode from VB, so the REF units stay below 1 V
XMPUD PU PU VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ mirror diode
XMPUM EN PU VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 0.5 uA into EN at any VIN

* enable clamp
XMC1 EN EN EC GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ two diodes hold EN near 1.8 V, so the pull-down cascodes keep the 1.8 V sink below 1 V
XMC2 EC EC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ clamp diode

* release when VOUT is up and the shunt is fed
XMOK EN OK ED GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ switch, sized to sink far more than the pull-up
XMD1 ED VOUT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ one of two, 0.25 uA each at 10 uA of IREF, the current at which its Vgs does not move with temperature (1.33 V at tt)
XMD2 ED VOUT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ second detector, so the pair still sinks twice the pull-up at ss and 125 C and releases below 1.6 V at 16 uA of IREF

* GATE pull-down, shared with the M1 replica
XMPD GATE EN Y GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ takes what the replica leaves of the 3 uA sink, so M1 stops near 7 mA
XMRP Y GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.05 l=4 nf=1 ad=0.59 as=0.59 pd=4.7 ps=4.7 $ W/L 1/2340 of M1, so 3 uA here is 7 mA there. L 4 um, because at 2 um impact ionization at 4 V doubles its drain current at ss -40 C and stalls the start-up
XMYC Y EN Z GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ cascode, holds the sink's drain below 1 V when the replica lifts Y to VIN
XMRF Z REF GND GND sky130_fd_pr__nfet_01v8 w=12 l=2 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ three REF units, 3 uA

* shunt current comparator
XMB1 PB REF GND GND sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ one REF unit, 1 uA
XMB2 PB PB VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.2 ps=5.2 $ two 0.5 uA units
XMT X PB VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ 0.5 uA against the sense copy, so the guard trips at 5 % of 250 uA
XMH H PB VOUT VOUT sky130_fd_pr__pfet_01v8 w=3 l=4 nf=3 ad=0.87 as=0.87 pd=7.7 ps=7.7 $ 1.5 uA more while starved, so the guard lets go at 20 %
XMHS X OK H VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ hysteresis switch
XMST X SENSE GND GND sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8 $ same as the sense diode, so it copies the sensed 10 uA
XMIP OK X VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ inverter, OK high while the shunt is fed
XMIN OK X GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ inverter

* wire loads at 0.1 fF/um, in a block about 60 um by 50 um
CWIRE_VU1 VU1 GND 1f $ 10 um between neighbours in the bias chain
CWIRE_VU2 VU2 GND 1f $ bias chain
CWIRE_VU3 VU3 GND 1f $ bias chain
CWIRE_VBM VBM GND 1f $ 10 um between the two bias diodes
CWIRE_RB1 RB1 GND 1f $ 10 um inside the REF stack
CWIRE_RB2 RB2 GND 1f $ REF stack
CWIRE_PU PU GND 3f $ 30 um from the cascode up to the mirror on the VIN side
CWIRE_EN EN GND 6f $ 60 um, across the block to the clamp, the switch and both pull-down gates
CWIRE_EC EC GND 1f $ 10 um between the clamp diodes
CWIRE_ED ED GND 2f $ 20 um from the switch along the two detectors
CWIRE_Y Y GND 2f $ 20 um joining the pull-down, the replica and its cascode
CWIRE_Z Z GND 1f $ 10 um from the cascode to its sink
CWIRE_PB PB GND 3f $ 30 um along four mirror gates
CWIRE_X X GND 3f $ 30 um joining three drains and the inverter
CWIRE_H H GND 1f $ 10 um to the hysteresis switch
CWIRE_OK OK GND 4f $ 40 um from the inverter back to the switch and the hysteresis gate
.ends
