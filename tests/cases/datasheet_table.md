| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply rejection, least from DC to 100 MHz | at least 30 | 35 | dB | ss_cold cload=0 iload=0.001 | 35 | 45 | met on the schematic |
| Supply rejection, least from DC to 100 MHz | at least 40 | 35 | dB | ss_cold cload=0 iload=0.001 | 35 | 45 | missed on the schematic (stretch) |
| Supply current over load current, greatest from 1 MHz to 100 MHz | at most -20 | -22 | dB | ss_cold iload=0.005 | -35 | -22 | met on the schematic |
| Input current at zero load, settled | at most 0.0007 | 0.000332 | A | tt cload=0 iload=0 | 0.000332 | 0.000332 | met on the schematic |
| Model against transistors, supply rejection at 1 MHz | at most 3 | 2.5 | dB | ff_hot iload=0.001 | 1.25 | 2.5 | met |
| Output peak after a 10 us supply ramp | at most 1.95 | 1.84 | V | tt cload=0 iload=0 | 1.81 | 1.84 | met on the schematic |
| Least shunt current over the load ramp, mean less 3 sigma of mismatch | at least 5e-05 | 4.5e-05 | A | ss_cold cload=0, 3sigma of 3 samples | 4.5e-05 | 6.5e-05 | missed on the schematic |
| Output deviation for a supply step \| from 3.0 V to 5.5 V | at most 0.079 | 0.021 | V | ss_cold iload=0.005 | 0.013 | 0.021 | met on the schematic |
| Output admittance of the source at 1 MHz | at most 30 |  | uS |  |  |  | not measured |
