* Reverse-supply switch
.subckt reverse_switch VIN VINT GND

* series switch, fully on from 3.0 V of gate drive
XMS VINT GND VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=2400 l=0.5 nf=96 ad=696 as=696 pd=4855.68 ps=4855.68 $ W/L 4800 drops 19 mV at 5.35 mA at ff 125 C and 3.0 V against 30 mV, L 0.5 um for the least gate capacitance, which hangs 3.5 pF on the pin and VINT

* well switch
XMWP WELL GND VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gated from GND so it holds the well on the pin with 30 mV across the series switch, and carries only the well's leakage and charging current
XMWI WELL VIN VINT WELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gated from the pin, so a reversed pin holds the well on VINT near 0 V and the pin-side diffusions stay reverse-biased

* VINT tie for a reversed pin
XMT GND VIN VINT WELL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gated from the pin, so a reversed pin holds VINT and the well at 0 V against the series switch's leakage, which would otherwise pull them below ground and bias the n-wells into the substrate. Off in normal operation, where its gate sits on the pin above VINT
.ends
