* alphashunt operating point for the overstress check
.include cells/alphashunt.spice
.include benches/frontend.inc
.include benches/operating.inc

XDUT VIN VOUT VREF IREF 0 alphashunt

* Allow the operating point more Newton steps. The overstress check refuses a transient op, and
* at tt with no load the extracted core needs more than the default 100 to converge directly.
.options itl1=1000
