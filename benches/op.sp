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
.end
