closematch_lna operating point after trim, stage currents and device headroom

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include dut.spice

vsrc src 0 dc 0 ac 1
Rsource src rfin 50
Rload rfout 0 50

.include production_trim.spice
.include margins.spice

.control
* INPUT MATCH AGAINST THE HAND RELATION
* Device parameters, so this bench runs on the schematic (signoff sim ... --schematic).
* R_dev = G / (G^2 + B^2), G = gm1 Cgd1 / ((1 + gm2 ro2) C_L). C_L comes from the
* stage-1 gain gm1 / (w C_L), B from the simulated device admittance at the gate.
destroy all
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
let re_zin_hand = 9.24 + rdev_hand  $ plus the series R of the 2.1 nH gate inductor
let cl_ff = cl * 1e15
let cgd1_ff = cgd1 * 1e15
let gm1_ms = gm1 * 1e3
let a1_7g = a1
print re_zin_7g re_zin_hand gm1_ms cgd1_ff gm2ro2 cl_ff a1_7g
.endc
.end
