* Thermal noise of res_high_po in .noise
* 1 uA through a 100 um resistor, noise read across it
IBIAS 0 N dc 1u ac 1
XR N 0 0 sky130_fd_pr__res_high_po w=0.35 l=100

.control
op
let resistance = v(N) / 1u
let kelvin = $temp + 273.15
let expected = sqrt(4 * 1.380649e-23 * kelvin * resistance)

* noise density at 1 kHz against 4kTR
noise v(N) IBIAS lin 1 1k 1k
setplot noise1
let measured = onoise_spectrum
let resistor_noise_ratio = measured / op1.expected
let resistor_noise_nv = 1e9 * measured
let resistance = op1.resistance
print resistance resistor_noise_nv resistor_noise_ratio
.endc
.end
