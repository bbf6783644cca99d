closematch_lna supply power from a transient, trimmed

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include dut.spice

vsrc src 0 dc 0 ac 1
Rsource src rfin 50
Rload rfout 0 50

.include production_trim.spice

.control
tran 0.1n 60n
meas tran isupply avg i(vdd) from=30n to=60n
meas tran istage1 avg i(vdd1) from=30n to=60n
meas tran vsupply avg v(vdd) from=30n to=60n
let power_mw = -(isupply + istage1) * vsupply * 1e3
print power_mw
.endc
.end
