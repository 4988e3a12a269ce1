* Regulator top level
.subckt alphashunt VIN VOUT VREF IREF GND

* join the pins that the core keeps apart for the loop and ramp benches
X1 VIN VOUT VREF FB IREF GATE G G SENSE SENSE REF VB GND GND alphashunt_core
X2 VOUT FB GND divider
X3 VIN VOUT GATE SENSE REF VB GND startup
X4 VIN VOUT FB GATE SENSE REF VB GND alphashunt_wires
.ends

* Wire loads between the core and the schematic-only cells
.subckt alphashunt_wires VIN VOUT FB GATE SENSE REF VB GND

* Take 0.1 fF/um for every route. The kit gives 0.08 fF/um to 0.09 fF/um for a 0.3 um met1 or met2
* line over substrate (area and fringe), and the rest allows for neighbours. The divider and the start-up
* sit beside the core, which is about 350 um on a side, so a route to a pin inside it is about 150 um.
CWIRE_FB FB GND 15f $ 150 um from the divider to the OTA's input
CWIRE_GATE GATE GND 15f $ 150 um from the start-up to M1's gate, inside the 0.3 pF that GATE may carry to nodes other than VIN
CWIRE_SENSE SENSE GND 20f $ 200 um joining the sense diode, TA1's input filter and the start-up's comparator
CWIRE_REF REF GND 15f $ 150 um from the reference diode to the start-up's mirrors
CWIRE_VB VB GND 15f $ 150 um from the start-up to the cascode bias in the source
CWIRE_VOUT_DIVIDER VOUT GND 10f $ 100 um tap from the rail to the divider
CWIRE_VOUT_STARTUP VOUT GND 10f $ 100 um tap from the rail to the start-up
CWIRE_VIN VIN GND 10f $ 100 um tap from the input to the start-up
.ends
