* flat extracted core, with the source pair in fingers, and a schematic start-up
.subckt alphashunt_core VIN VOUT GATE FB SENSEGM GND
X0 x1_mid GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=2
X1 VIN GATE x1_mid VIN sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=2
X2 VOUT x1_vcasg x1_mid x1_mid sky130_fd_pr__pfet_g5v0d10v5 ad=3.9875 pd=27.79 as=3.9875 ps=27.79 w=27.5 l=1
X3 x1_mid x1_vcasg VOUT x1_mid sky130_fd_pr__pfet_g5v0d10v5 ad=3.9875 pd=27.79
+ as=3.9875 ps=27.79 w=27.5 l=1
X4 x4_tail FB x4_foldfb GND sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X5 x1_mid x1_mid x1_mid x1_mid sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=2
X6 net_12_5 SENSEGM GND sky130_fd_pr__res_high_po_0p35 l=13.1
X7 GATE VIN sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 GATE VOUT 1.79e-15
.ends

.subckt startup VIN VOUT GATE GND
XMU1 VU1 GND VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ bias segment
.ends
