* alphashunt_macro output noise
.include ../../cells/alphashunt.spice
.include ../../cells/alphashunt_macro.spice
.include ../supply.inc
.include operating.inc

XDUT VIN VOUT 0 alphashunt_macro

* Keep the default sparse solver, because KLU breaks .noise, and give the input source an AC value, which .noise needs
.control
alter VSUP ac = 1
noise v(VOUT) VSUP dec 20 10 100k 1
setplot noise2
let noise_uv_rms = 1e6 * onoise_total
print noise_uv_rms
setplot noise1
let density_nv = 1e9 * onoise_spectrum
wrdata noise.txt density_nv
.endc
.end
