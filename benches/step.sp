* alphashunt 150 uA load step
.include ../cells/alphashunt.spice
.include frontend.inc
.include operating.inc

XDUT VIN VOUT VREF IREF 0 alphashunt

* second sink for the step, 1:1 so that its gate follows 2 ns edges
ISTEP 0 STEPGATE pwl(0 0 2u 0 2.002u 150u 22u 150u 22.002u 0)
XSTEPDIODE STEPGATE STEPGATE 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41 ps=41
XSTEPSINK VOUT STEPGATE 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41 ps=41

.save v(VOUT)
.tran 2n 27u 0 20n
.control
run
meas tran vout_before avg v(VOUT) from=1u to=2u
meas tran vout_rise_low min v(VOUT) from=2u to=22u
meas tran vout_rise_high max v(VOUT) from=2u to=22u
meas tran vout_fall_low min v(VOUT) from=22u to=27u
meas tran vout_fall_high max v(VOUT) from=22u to=27u
let deviation = vector(4)
let deviation[0] = abs(vout_rise_low - vout_before)
let deviation[1] = abs(vout_rise_high - vout_before)
let deviation[2] = abs(vout_fall_low - vout_before)
let deviation[3] = abs(vout_fall_high - vout_before)
let vout_deviation = vecmax(deviation)
print vout_deviation
wrdata step.txt v(VOUT)
.endc
.end
