* Testbench front end
.include supply.inc

* reference voltage and current, each with its source impedance
VVREF vrefsource 0 0.9
RVREF vrefsource VREF 10k
IIREF 0 IREF 10u
RIREF IREF 0 100meg
