* wrdata layout of two complex vectors in an AC sweep
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1u
.control
ac dec 50 1 100meg
* T = 1000/(1 + s RC), split between the injections as 1/(1+T) = 0.75/(1+T) + 0.25/(1+T)
let gain = 1000 * v(out)
let tv = (1 + gain) / 0.75 - 1
let ti = (1 + gain) / 0.25 - 1
wrdata loop.txt tv ti
.endc
.end
