include = "signoff/alphashunt.limits.toml"

[library]
cells = ["alphashunt_core", "divider", "startup"]

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[spec]]
name = "vout_peak"
figure = "startup.vout_peak"
max = 1.95
unit = "V"
about = "Output peak after a 10 us supply ramp"

[[spec]]
name = "ramp_shunt_mismatch"
figure = "ramp.shunt_min"
min = 5e-5
unit = "A"
about = "Least shunt current over the load ramp, mean less 3 sigma of mismatch"
samples = 3
statistic = "3sigma"

[[spec]]
name = "line_step"
figure = "line.vout_deviation"
max = 0.079
unit = "V"
about = "Output deviation for a supply step | from 3.0 V to 5.5 V"

[[spec]]
name = "source_admittance"
figure = "source.y1_1mhz_us"
max = 30
unit = "uS"
about = "Output admittance of the source at 1 MHz"
