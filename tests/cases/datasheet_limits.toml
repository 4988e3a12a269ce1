# Datasheet test limits

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.6
temp = 27

[[spec]]
name = "psr"
figure = "psr.psr_min_db"
min = 30
unit = "dB"
about = "Supply rejection, least from DC to 100 MHz"
at = { iload = 1e-3, cload = [0, 2e-10] }

[[spec]]
name = "psr_stretch"
figure = "psr.psr_min_db"
min = 40
unit = "dB"
about = "Supply rejection, least from DC to 100 MHz"
stretch = true

[[spec]]
name = "emission"
figure = "emission.emission_max_db"
max = -20
unit = "dB"
about = "Supply current over load current, greatest from 1 MHz to 100 MHz"

[[spec]]
name = "input_current"
figure = "startup.input_current"
max = 7e-4
unit = "A"
about = "Input current at zero load, settled"

[[spec]]
name = "model_psr"
figure = "model.psr_1mhz_error_db"
max = 3
unit = "dB"
about = "Model against transistors, supply rejection at 1 MHz"
