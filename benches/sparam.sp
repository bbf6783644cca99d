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

* INPUT MATCH AGAINST THE HAND RELATION
* R_dev = G / (G^2 + B^2), G = gm1 Cgd1 / ((1 + gm2 ro2) C_L). C_L comes from the
* stage-1 gain gm1 / (w C_L), B from the simulated device admittance at the gate.
let gm1 = 0
let cgd1 = 0
let gm2ro2 = 0
op
let gm1 = 2 * (@n.xdut.xs1.xmn1a.nsg13_lv_nmos[gm] + @n.xdut.xs1.xmp1a.nsg13_lv_pmos[gm])
let cgd1 = 2 * (@n.xdut.xs1.xmn1a.nsg13_lv_nmos[cgdol] + @n.xdut.xs1.xmn1a.nsg13_lv_nmos[cgd] + @n.xdut.xs1.xmp1a.nsg13_lv_pmos[cgdol] + @n.xdut.xs1.xmp1a.nsg13_lv_pmos[cgd])
let gm2ro2 = @n.xdut.xs1.xmn2a.nsg13_lv_nmos[gm] / @n.xdut.xs1.xmn2a.nsg13_lv_nmos[gds]
ac lin 1 7e9 7e9
let w = 2 * pi * 7e9
let zin = 50 * v(rfin) / (1 - v(rfin))
let a1 = mag(v(xdut.o1) / v(xdut.xs1.gn))
let cl = gm1 / (w * a1)
let ygate = (v(xdut.gate) - v(xdut.xs1.gn)) * j(w * 2e-12) / v(xdut.xs1.gn)
let g_hand = gm1 * cgd1 / ((1 + gm2ro2) * cl)
let b_sim = imag(ygate)
let rdev_hand = g_hand / (g_hand^2 + b_sim^2)
let re_zin_7g = real(zin)
let re_zin_hand = 9.9 + rdev_hand
let cl_ff = cl * 1e15
let cgd1_ff = cgd1 * 1e15
let gm1_ms = gm1 * 1e3
let a1_7g = a1
* Stage-2 input from the currents through its two 603 fF coupling capacitors
let ycoupling = j(w * 603e-15)
let yin2 = ycoupling * (2 * v(xdut.o1) - v(xdut.xs2.gn) - v(xdut.xs2.gp)) / v(xdut.o1)
let cin2_ff = imag(yin2) / w * 1e15
let a2_7g = mag(v(xdut.o2) / v(xdut.o1))
let a3_7g = mag(v(rfout) / v(xdut.o2))
print re_zin_7g re_zin_hand gm1_ms cgd1_ff gm2ro2 cl_ff cin2_ff a1_7g a2_7g a3_7g
.endc

.include margins.spice
.end
