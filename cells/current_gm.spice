* Current-loop transconductor

.subckt current_gm VIN VOUT GND SENSE REF GATE

* Bias from REF
XMBN1 bias_stack REF GND GND sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ REF diode unit, two in series give 0.5 uA
XMBN2 bias_low REF bias_stack GND sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit of the stack
XMBC pbias VOUT bias_low GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ shields the 1.8 V stack from VIN, cuts the bias while VOUT is low
XMBP1 bias_top pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two tail units in series run at tail density on 0.5 uA
XMBP2 pbias pbias bias_top VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low W/L, Vsg also leaves 0.4 V to 0.6 V under the PMOS cascodes

* Split tail
XMTA tail_a pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA, 100 um2 at low gm/I, half of R times its error is offset
XMTB tail_b pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of XMTA

* Sense filter, the current loop's second pole
XRFILT SENSE sense_filtered GND sky130_fd_pr__res_high_po w=0.35 l=393 $ 390 kohm with one MIM unit puts the second pole near 230 kHz, so emission falls faster above the crossover
XCFILT sense_filtered GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one unit of 1.8 pF

* Degenerated input pair
XMIA drain_a sense_filtered tail_a tail_a sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 nf=8 ad=29 as=29 pd=204.64 ps=204.64 $ 200 um2 for offset, own well on its source
XMIB drain_b REF tail_b tail_b sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 nf=8 ad=29 as=29 pd=204.64 ps=204.64 $ copy of XMIA
XRDEG tail_a tail_b GND sky130_fd_pr__res_high_po w=0.35 l=131 $ 130 kohm sets Gm1 near 8.5 uS, so the ramp lag stays inside the clamp margin

* Input diodes
XMDA drain_a drain_a GND GND sky130_fd_pr__nfet_01v8 w=5 l=20 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ 100 um2 in strong inversion for matching
XMDB drain_b drain_b GND GND sky130_fd_pr__nfet_01v8 w=5 l=20 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ copy of XMDA

* Sink path
XMSN sink_a drain_a GND GND sky130_fd_pr__nfet_01v8 w=5 l=20 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ copy of XMDA
XMSC stack_a VOUT sink_a GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, holds sink_a near 0.8 V and lets GATE reach 1.0 V
XMSU GATE pbias stack_a GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ takes half of the drop at high VIN, else impact ionization in XMSC drops Rout below 100 Mohm

* Mirror path
XMMN sink_b drain_b GND GND sky130_fd_pr__nfet_01v8 w=5 l=20 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ copy of XMSN, same drain voltage, so the NMOS errors cancel
XMMC stack_b VOUT sink_b GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of XMSC
XMMU mirror pbias stack_b GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of XMSU
XMPM mirror_low mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32 $ 200 um2 at low gm/I, was the largest offset term
XMPMC mirror pbias mirror_low VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ wide, matches the drain of XMPM to XMPO

* Source path
XMPO source_low mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32 $ copy of XMPM
XMPOC GATE pbias source_low VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ copy of XMPMC, lets GATE reach VIN - 0.6 V

.ends
