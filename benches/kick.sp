closematch_lna ringing after a current kick at the input, trimmed

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include dut.spice

vsrc src 0 dc 0 ac 1
Rsource src rfin 50
Rload rfout 0 50

* KICK
* 1 mA for 50 ps into the input pin, about 50 fC, far too little to move the bias loops.
Ikick rfin 0 pulse(0 1m 2n 20p 20p 50p 1)

.include production_trim.spice

.control
save v(rfout)
tran 10p 300n 0 10p
meas tran kick_pp pp v(rfout) from=2n to=20n
meas tran ring_50n pp v(rfout) from=40n to=60n
meas tran ring_150n pp v(rfout) from=140n to=160n
meas tran ring_300n pp v(rfout) from=280n to=300n
let kick_pp_mv = kick_pp * 1e3
let ring_50n_uv = ring_50n * 1e6
let ring_150n_uv = ring_150n * 1e6
let ring_300n_uv = ring_300n * 1e6
let ring_decay_db = 20 * log10(ring_300n / kick_pp)
print kick_pp_mv ring_50n_uv ring_150n_uv ring_300n_uv ring_decay_db
.endc
.end
