* Feedback divider
.subckt divider VOUT FB GND

* upper half
XRU1 VOUT U1 GND sky130_fd_pr__res_high_po w=0.69 l=80 $ 0.69 um is a generator width; eight equal segments set the 0.5 ratio by matching
XRU2 U1 U2 GND sky130_fd_pr__res_high_po w=0.69 l=80 $ upper segment
XRU3 U2 U3 GND sky130_fd_pr__res_high_po w=0.69 l=80 $ upper segment
XRU4 U3 FB GND sky130_fd_pr__res_high_po w=0.69 l=80 $ upper segment

* lower half
XRL1 FB L1 GND sky130_fd_pr__res_high_po w=0.69 l=80 $ about 300 kohm in all keeps the divider near 6 uA at low resistance
XRL2 L1 L2 GND sky130_fd_pr__res_high_po w=0.69 l=80 $ lower segment
XRL3 L2 L3 GND sky130_fd_pr__res_high_po w=0.69 l=80 $ lower segment
XRL4 L3 GND GND sky130_fd_pr__res_high_po w=0.69 l=80 $ lower segment

* wire loads at 0.1 fF/um
CWIRE_U1 U1 GND 1f $ strap of about 10 um between two segment ends
CWIRE_U2 U2 GND 1f $ segment strap
CWIRE_U3 U3 GND 1f $ segment strap
CWIRE_L1 L1 GND 1f $ segment strap
CWIRE_L2 L2 GND 1f $ segment strap
CWIRE_L3 L3 GND 1f $ segment strap
.ends
