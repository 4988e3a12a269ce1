* Rail current source
.subckt source VIN GATE VOUT

* pass device
XM1 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1100 l=2 nf=20 ad=319 as=319 pd=2223 ps=2223 $ W/L 550 keeps 5.35 mA inside 1.1 V of headroom at ff 125 C, L 2 um for an Early voltage above 25 V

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
