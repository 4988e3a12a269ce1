* wrdata layout of two real vectors in a transient
vload load 0 sin(0 1 1meg)
rload load 0 1k
vsupply supply 0 sin(0.5 1 1meg 0 0 90)
rsupply supply 0 10k
.control
tran 5n 5u
wrdata main.txt i(vload) i(vsupply)
.endc
.end
