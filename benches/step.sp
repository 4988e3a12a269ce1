* alphashunt 150 uA load step
.include ../cells/alphashunt.spice
.include frontend.inc
.include operating.inc

XDUT VIN VOUT VREF IREF 0 alphashunt

* second sink for the step, 1:1 so that its gate follows 2 ns edges
ISTEP 0 STEPGATE pwl(0 0 5u 0 5.002u 150u 25u 150u 25.002u 0)
XSTEPDIODE STEPGATE STEPGATE 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41 ps=41
XSTEPSINK VOUT STEPGATE 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41 ps=41

.save v(VOUT)
.tran 2n 45u 0 20n
.control
run
meas tran vout_before avg v(VOUT) from=4u to=5u
meas tran vout_rise_low min v(VOUT) from=5u to=25u
meas tran vout_rise_high max v(VOUT) from=5u to=25u
meas tran vout_fall_low min v(VOUT) from=25u to=45u
meas tran vout_fall_high max v(VOUT) from=25u to=45u
let deviation = vector(4)
let deviation[0] = abs(vout_rise_low - vout_before)
let deviation[1] = abs(vout_rise_high - vout_before)
let deviation[2] = abs(vout_fall_low - vout_before)
let deviation[3] = abs(vout_fall_high - vout_before)
let vout_deviation = vecmax(deviation)
print vout_deviation
.endc
.end
