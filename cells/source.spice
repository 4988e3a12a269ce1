* Rail current source
.subckt source VIN GATE VOUT REF VB GND

* pass device
XM1 MID GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1200 l=1 nf=24 ad=348 as=348 pd=2424 ps=2424 $ W/L 1200 keeps its saturation voltage near 0.45 V at 5.35 mA at ff 125 C

* cascode in its own well
XM1C VOUT VCAS MID MID sky130_fd_pr__pfet_g5v0d10v5 w=1650 l=0.5 nf=30 ad=479 as=479 pd=3324 ps=3324 $ 0.24 V of saturation voltage at ff 125 C, body on its source so its well current stays in the rail path

* cascode bias, a drop below VIN that tracks the cascode's threshold
XMCD VCAS VCAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ 1.71 V at ff 125 C to 1.92 V at ss -40 C on 3 uA, centred in the window that saturates both M1 and M1C at 3.0 V
XMCN VCAS VB CASLOW GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ gated from VB, which VIN alone sets, so the bias runs before VOUT rises
XMCR CASLOW REF GND GND sky130_fd_pr__nfet_01v8 w=12 l=2 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ three REF units, 3 uA
XCCAS1 VCAS VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ two units tie VCAS to VIN above the bias branch's corner, and settle in about 2 us
XCCAS2 VCAS VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CCAS unit

* gate decoupling, bottom plates on VIN
XCDEC1 GATE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 28 units of 1.8 pF give 45 pF at low capacitance, so GATE holds against Cgd1 and follows VIN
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
.ends
