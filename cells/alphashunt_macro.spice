* Regulator macro with its own reference and reverse-supply switch
.subckt alphashunt_macro VIN VOUT GND

* series switch from the pin, every supply-side block behind it on VINT
X1 VIN VINT GND reverse_switch
X2 VINT VREF IREF GND reference

* regulator, as in alphashunt but fed from VINT and from its own reference
X3 VINT VOUT VREF FB IREF GATE G G SENSE SENSE REF VB GND GND alphashunt_core
X4 VOUT FB GND divider
X5 VINT VOUT GATE SENSE REF VB GND startup
X6 VINT VOUT FB GATE SENSE REF VB GND alphashunt_wires
X7 VINT VREF IREF GND alphashunt_macro_wires
.ends

* Wire loads of the macro's own routes
.subckt alphashunt_macro_wires VINT VREF IREF GND

* Take 0.1 fF/um, as alphashunt_wires does. The switch sits at the pin, about 300 um from the
* core's supply edge, and the reference beside the core, about 200 um from the OTA and the shunt.
CWIRE_VINT VINT GND 150f $ 300 um of a 10 um wide strap from the switch to the core and the start-up, plate and fringe
CWIRE_VINT_REFERENCE VINT GND 10f $ 100 um tap from the strap to the reference
CWIRE_VREF VREF GND 20f $ 200 um from the reference's low-pass to the OTA's input
CWIRE_IREF IREF GND 20f $ 200 um from the reference's output to the shunt's reference diode
.ends
