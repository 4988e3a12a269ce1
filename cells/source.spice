* Rail current source
.subckt source VIN GATE VOUT REF VB GND

* pass device
XM1 MID GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2400 l=2 nf=96 ad=696 as=696 pd=4855.68 ps=4855.68 $ W/L 1200 keeps its saturation voltage near 0.49 V at 5.35 mA at ff 125 C, L 2 um because gds1 times the motion of MID is most of Y1

* cascode in its own well
XM1C VOUT VCASG MID MID sky130_fd_pr__pfet_g5v0d10v5 w=3300 l=1 nf=120 ad=957 as=957 pd=6669.6 ps=6669.6 $ W/L 3300 leaves 0.25 V of saturation voltage at ff 125 C, L 1 um for gain at 0.5 V across it, body on its source so its well current stays in the rail path

* cascode gate stopper
* With its gate held to VIN, the cascode is a follower from VIN into MID's capacitance, and near the
* pin's resonance with the bond wire (about 2 GHz) it draws a negative conductance from VIN that grows
* with its current. The resistor lets the gate follow MID there. Its pole with the cascode's Cgs lies
* near 200 MHz, above the band where the supply rejection is held.
XRG VCAS VCASG GND sky130_fd_pr__res_high_po w=5.73 l=1 $ 130 ohm; 30 ohm to 300 ohm all damp the pin at every corner

* cascode bias, a drop below VIN that tracks the cascode's threshold
XMCD VCAS VCAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ 1.71 V at ff 125 C to 1.92 V at ss -40 C on 3 uA, centred in the window that saturates both M1 and M1C at 3.0 V
XMCN VCAS VB CASLOW GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ gated from VB, which VIN alone sets, so the bias runs before VOUT rises
XMCR CASLOW REF GND GND sky130_fd_pr__nfet_01v8 w=12 l=2 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ three REF units, 3 uA

* cascode gate decoupling, bottom plates on VIN
XCCAS1 VCAS VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ twelve units hold VCAS to VIN against the cascode's Cgd, because MID follows VCAS and M1's gds turns that into supply current
XCCAS2 VCAS VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CCAS unit
XCCAS3 VCAS VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CCAS unit
XCCAS4 VCAS VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CCAS unit
XCCAS5 VCAS VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CCAS unit
XCCAS6 VCAS VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CCAS unit
XCCAS7 VCAS VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CCAS unit
XCCAS8 VCAS VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CCAS unit
XCCAS9 VCAS VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CCAS unit
XCCAS10 VCAS VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CCAS unit
XCCAS11 VCAS VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CCAS unit
XCCAS12 VCAS VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CCAS unit

* gate decoupling, bottom plates on VIN
XCDEC1 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 32 units give 52 pF at low capacitance, which holds the current loop's crossover at ff 125 C and 5 mA near 80 kHz
XCDEC2 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC3 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC4 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC5 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC6 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC7 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC8 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC9 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC10 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC11 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC12 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC13 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC14 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC15 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC16 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC17 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC18 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC19 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC20 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC21 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC22 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC23 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC24 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC25 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC26 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC27 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC28 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC29 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC30 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC31 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
XCDEC32 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CDEC unit
.ends
