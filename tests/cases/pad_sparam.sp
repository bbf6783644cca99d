3 dB pad S-parameters

* PAD
ra in mid 8.578643763
rb mid 0 141.4213562
rc mid out 8.578643763

* PORTS
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 0 portnum 2 z0 50

.sp lin 200 0.1e9 20e9

.control
run
let Rbase = 50
wrs2p sparam.s2p
.endc
.end
