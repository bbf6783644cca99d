closematch_lna S-parameters from 0.1 to 20 GHz, trimmed

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include dut.spice

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.include production_trim.spice

.control
sp lin 200 0.1e9 20e9
let Rbase = 50
wrs2p sparam.s2p
destroy all

* STAGE GAINS AND MATCH
* Node voltages only, so that the figures read the same on the extracted core. The hand
* relation for the match needs device parameters, so the op bench prints it on the schematic.
ac lin 1 7e9 7e9
let w = 2 * pi * 7e9
let zin = 50 * v(rfin) / (1 - v(rfin))
let re_zin_7g = real(zin)
let a1_7g = mag(v(xdut.o1) / v(xdut.xs1.gn))
let a2_7g = mag(v(xdut.o2) / v(xdut.o1))
let a3_7g = mag(v(rfout) / v(xdut.o2))
* Stage-2 input from the currents through its two 603 fF coupling capacitors
let ycoupling = j(w * 603e-15)
let yin2 = ycoupling * (2 * v(xdut.o1) - v(xdut.xs2.gn) - v(xdut.xs2.gp)) / v(xdut.o1)
let cin2_ff = imag(yin2) / w * 1e15
print re_zin_7g a1_7g a2_7g a3_7g cin2_ff
.endc

.end
