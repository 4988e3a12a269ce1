* Voltage-loop OTA
.subckt voltage_ota VOUT GND VREF FB G GCLAMP REF

* Mirror REF into local bias
XMR1 PBIAS REF GND GND sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two REF units, 2 uA, the only load on REF
XMPB PBIAS PBIAS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two PMOS units of 4/4 at 1 uA, long L for matching
XMPN NBIAS PBIAS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one PMOS unit, 1 uA
XMNB NBIAS NBIAS GND GND sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ REF unit as a diode, so NBIAS copies REF

* Set cascode gates
XMPV VCASN PBIAS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one PMOS unit, 1 uA
XMNV VCASN VCASN GND GND sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/16 leaves 0.27 V across the NMOS sinks
XMNP VCASP NBIAS GND GND sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one REF unit, 1 uA
XMPP1 VCASPM VCASP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked 2/6 pair leaves 0.33 V across the PMOS sources
XMPP2 VCASP VCASP VCASPM VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked 2/6 pair leaves 0.33 V across the PMOS sources

* Compare FB with VREF
XMT TAIL NBIAS GND GND sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8 $ ten units, 10 uA
XMIP FOLDREF VREF TAIL GND sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ weak inversion, 125 uS at 5 uA
XMIN FOLDFB FB TAIL GND sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ weak inversion, 125 uS at 5 uA

* Fold into PMOS cascodes
XMSP FOLDFB PBIAS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=44 l=4 nf=11 ad=12.76 as=12.76 pd=94.38 ps=94.38 $ eleven units, 11 uA exceeds the whole tail and no fold starves
XMSM FOLDREF PBIAS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=44 l=4 nf=11 ad=12.76 as=12.76 pd=94.38 ps=94.38 $ eleven units, 11 uA exceeds the whole tail and no fold starves
XMCP G VCASP FOLDFB VOUT sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ low Vsg leaves source headroom, fold pole near 80 MHz
XMCM MIRROR VCASP FOLDREF VOUT sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ low Vsg leaves source headroom, fold pole near 80 MHz

* Mirror onto the output
XMKP G VCASN SINKFB GND sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ small Vdsat holds 60 dB down to G of 0.37 V at tt
XMKM MIRROR VCASN SINKREF GND sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ small Vdsat holds 60 dB down to G of 0.37 V at tt
XMBP SINKFB MIRROR GND GND sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ small gate area for a high mirror pole
XMBM SINKREF MIRROR GND GND sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ small gate area for a high mirror pole

* Copy M2 at 55 uA
XMRS CLAMPMID NBIAS GND GND sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units in series, 0.5 uA
XMRT CLAMPREF NBIAS CLAMPMID GND sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units in series, 0.5 uA
XMRP CLAMPREF CLAMPREF VOUT VOUT sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger narrowed to 6 um, so 0.5 uA here holds M2 near 65 uA once the clamp engages at ss -40 C, which keeps the extracted ramp above 50 uA

* Clamp G to the replica
XMCT CLAMPTAIL PBIAS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96 $ twelve units, 12 uA sets the clamp error near 10 mV
XMCA CLAMPDIODE GCLAMP CLAMPTAIL VOUT sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ 32/1 for low offset and low output conductance
XMCB CLAMPGATE CLAMPREF CLAMPTAIL VOUT sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ 32/1 for low offset and low output conductance
XMCM1 CLAMPDIODE CLAMPDIODE GND GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ lvt holds CLAMPDIODE below CLAMPGATE and the clamp fails off at low VOUT
XMCM2 CLAMPGATE CLAMPDIODE GND GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ lvt holds CLAMPDIODE below CLAMPGATE and the clamp fails off at low VOUT
XMCD CLAMPGATE CLAMPGATE GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two fingers of the pull-down, so 6:1 and a low impedance keep the clamp loop single-pole after extraction
XMPD G CLAMPGATE GND GND sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=12 ad=3.48 as=3.48 pd=30.96 ps=30.96 $ 12:1 sinks the full OTA pull-up with CLAMPGATE below 0.7 V, standard Vt for low leakage
.ends
