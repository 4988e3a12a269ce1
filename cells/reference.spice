* Bandgap reference
.subckt reference VINT VREF IREF GND

* core mirror, each leg two 8/20 devices in series under a cascode
XMA1 AM VP VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 2 uA at 0.8 V of overdrive, 320 um2 a leg, so the legs match to 0.2 %
XMA2 AMC VP AM VINT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lower half of the leg
XMAC A VC AMC AMC sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode in a well of its own, so VP need not move against VINT. L 8 um, because at 2 um impact ionization at 3.7 V adds a quarter to its drain current at ff and 5.5 V
XMB1 BM VP VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ core unit
XMB2 BMC VP BM VINT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lower half
XMBC B VC BMC BMC sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode

* PNP pair, 1 to 24
XQ1 GND GND A sky130_fd_pr__pnp_05v5_W3p40L3p40 $ centre of the 5 by 5 array
XQ2_1 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ring of 24 around Q1
XQ2_2 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_9 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_16 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_17 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_18 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_19 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_20 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_21 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_22 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_23 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_24 GND GND E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* PTAT and CTAT halves of the core current
XR3A B E2 GND sky130_fd_pr__res_high_po w=0.35 l=274.6 $ four in parallel, 69 kohm, at the width of R1 and R4 so that the ratios hold when the poly width moves
XR3B B E2 GND sky130_fd_pr__res_high_po w=0.35 l=274.6 $ R3 segment
XR3C B E2 GND sky130_fd_pr__res_high_po w=0.35 l=274.6 $ R3 segment
XR3D B E2 GND sky130_fd_pr__res_high_po w=0.35 l=274.6 $ R3 segment
XR1A A GND GND sky130_fd_pr__res_high_po w=0.35 l=841 $ VBE over 0.84 Mohm, weighted against R3 so that the leg current is flat in temperature, a voltage that tracks the poly over a poly resistor
XR1B B GND GND sky130_fd_pr__res_high_po w=0.35 l=841 $ same as R1A

* error amplifier, output on VP
XMT S VP VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ half a unit, 1 uA tail. A 4 uA tail latched with VP near ground, because the tail is fed from VP
XMIA DA A S S sky130_fd_pr__pfet_g5v0d10v5 w=200 l=20 nf=20 ad=58 as=58 pd=411.6 ps=411.6 $ 4000 um2, offset 0.27 mV at one sigma
XMIB DB B S S sky130_fd_pr__pfet_g5v0d10v5 w=200 l=20 nf=20 ad=58 as=58 pd=411.6 ps=411.6 $ input pair
XMNA DA DA NA GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ loads are two 4/20 in series, L 40 um, which halves their share of the offset
XMNAS NA DA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ lower half of the load diode
XMNA2 PD DA NA2 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ load mirror
XMNA2S NA2 DA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ lower half
XMNB DB DB NB GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ load diode
XMNBS NB DB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ lower half
XMNB2 VP DB NB2 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ sink on VP
XMNB2S NB2 DB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ lower half
XMPD PD PD VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ same current density as a core leg, so PD sits at VP and both NMOS outputs see the same drain voltage and impact ionization
XMPO VP PD VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ source on VP

* cascode bias
XMCS VCS VP VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ half a unit, 1 uA
XMCN1 VCS VCS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ sink diode
XMCN2 VC VCS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 1 uA out of VC
XMCD VC VC VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ W/L 1/20 at 1 uA leaves about 0.9 V across each stack, just over its overdrive, and keeps the sink on VC saturated at 3.0 V
XCVC VINT VC sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF holds VC to VINT above the diode's pole near 300 kHz

* VREF mix, core current and a VBE
XMRA1 VRM VP VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ two core units into the mix
XMRA2 VRMC VP VRM VINT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lower half
XMRAC VR VC VRMC VRMC sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode
XMRB1 VRM2 VP VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ core unit
XMRB2 VRM2C VP VRM2 VINT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lower half
XMRBC VR VC VRM2C VRM2C sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode
XME E3 VP VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ half a unit, 1 uA, biases Q3
XQ3 GND GND E3 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ VBE term of VREF
XR4 VR GND GND sky130_fd_pr__res_high_po w=0.35 l=248.2 $ with R5, 0.67 V from two core currents and a third of Q3's VBE
XR5 VR E3 GND sky130_fd_pr__res_high_po w=0.35 l=499.5 $ mixing resistor

* VREF low-pass, two stages
XRF1 VR VF GND sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm. With the 166 kohm of R4 and R5 and all 21 units behind the closed bypass, VREF charges from below with 8.5 us after the kick
XCF0 VF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, with RF1 a first pole near 1.8 MHz on VR's drain coupling from VINT
XRF2A VF RFM GND sky130_fd_pr__res_high_po w=0.35 l=2000 $ four in series, 8 Mohm, with the twenty units on VREF a pole near 550 Hz
XRF2B RFM RFN GND sky130_fd_pr__res_high_po w=0.35 l=2000 $ RF2 segment
XRF2C RFN RFO GND sky130_fd_pr__res_high_po w=0.35 l=2000 $ RF2 segment
XRF2D RFO VREF GND sky130_fd_pr__res_high_po w=0.35 l=2000 $ RF2 segment
XCF1 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ twenty units, 36 pF
XCF2 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF3 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF4 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF5 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF6 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF7 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF8 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF9 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF10 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF11 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF12 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF13 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF14 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF15 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF16 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF17 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF18 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF19 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF20 VREF GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XMBY VF BY VREF GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ bypass of RF2 from the end of the kick until the timer runs out, a few kohm against 36 pF

* IREF, six core currents
XMI1 IM VP VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ same W/L as a core unit in a quarter of its length
XMI2 IM VP VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ IREF unit
XMI3 IM VP VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ IREF unit
XMI4 IM VP VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ IREF unit
XMI5 IM VP VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ IREF unit
XMI6 IM VP VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ IREF unit

* IREF output filter
XMIC IO VC IM IM sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 nf=2 ad=6.96 as=6.96 pd=49.2 ps=49.2 $ cascode for the six legs, in a well of its own on IM so that its drain junction does not face VINT
XRI IO IREF GND sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm, with CI a pole near 1.8 MHz on the legs' drain coupling from VINT
XCI IO GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* start-up
XMSU1 SU1 GND VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ four in series pull SU up from VINT alone, well under a uA
XMSU2 SU2 GND SU1 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ pull-up segment
XMSU3 SU3 GND SU2 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ pull-up segment
XMSU4 SU GND SU3 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ pull-up segment
XMD2 SU S D1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ cascode from the tail node, which only a running core lifts, so D1 stays near 1 V
XMD1 D1 VF GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ detector, on once VF passes about 0.6 V. Its gate is after the first filter stage and not on VR, because VR overshoots while the kick is on
XMDH D1 BY GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ holds the detector on while the bypass is closed, because closing it drops VF into VREF's 36 pF. Still behind XMD2, so a core that stops lets SU rise again
XMK VP SU GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ kick on VP, L 12 um and SU clamped so that it pulls a few uA. A full-strength kick ran every leg at five times its current on a supply that rose in 1 us, and VR's overshoot charged the filter to 1.9 V at ff and 125 C
XMSC1 SU SU SC GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ two diodes clamp SU near 2 V whatever VINT
XMSC2 SC SC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ lower clamp diode

* bypass timer
XMBU1 BU1 VP VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ four in series pull BY up from VINT once VP has fallen, so a dead core never closes the bypass. Gated from GND, the chain let BY and the detector's hold latch SU low with the core off under mismatch at ss, 5.5 V and -40 C
XMBU2 BU2 GND BU1 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ pull-up segment
XMBU3 BU3 GND BU2 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ pull-up segment
XMBU4 BY GND BU3 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ pull-up segment
XMBS BY SU GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ keeps the bypass open while the kick is on, so VREF never sees VR's overshoot and VF alone loads the first stage
XMBO BY TM GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ opens the bypass once TM passes its threshold
XMTC1 TC1 VP VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ sixteen in series, a core leg's current scaled by about 1/160, so TM ramps at the core's pace
XMTC2 TC2 VP TC1 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ charge segment
XMTC3 TC3 VP TC2 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ charge segment
XMTC4 TC4 VP TC3 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ charge segment
XMTC5 TC5 VP TC4 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ charge segment
XMTC6 TC6 VP TC5 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ charge segment
XMTC7 TC7 VP TC6 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ charge segment
XMTC8 TC8 VP TC7 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ charge segment
XMTC9 TC9 VP TC8 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ charge segment
XMTC10 TC10 VP TC9 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ charge segment
XMTC11 TC11 VP TC10 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ charge segment
XMTC12 TC12 VP TC11 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ charge segment
XMTC13 TC13 VP TC12 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ charge segment
XMTC14 TC14 VP TC13 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ charge segment
XMTC15 TC15 VP TC14 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ charge segment
XMTC16 TM VP TC15 VINT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ charge segment
XCT TM GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
XMTR TM SU GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ holds TM at ground while the kick is on, because the kick runs every VP leg at several times its current
XMTK1 TM TM TK GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ two diodes hold TM near 2 V, so the MIM never sees VINT
XMTK2 TK TK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ lower diode
.ends
