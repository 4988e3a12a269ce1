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
about = "Supply rejection of the drawn core (stretch)"
