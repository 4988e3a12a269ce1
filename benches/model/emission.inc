* Supply current over load current
alter IMIRROR ac = 1
ac dec 20 1e5 1e8
let emission = db(i(VSUP)/i(VLOAD))
meas ac emission_1mhz find emission at=1e6
meas ac emission_10mhz find emission at=1e7
