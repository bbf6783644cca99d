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
meas tran ireturn1 avg i(lgnd1) from=30n to=60n
let power_mw = -(isupply + istage1) * vsupply * 1e3

* GROUND SPLIT
* The current that leaves through the vss1 bond over the current into vdd1. Stage 1 and the
* vdd1 decoupling return on vss1 alone, and the substrate takes next to nothing at DC.
let vss1_share = ireturn1 / istage1
print power_mw vss1_share
.endc
.end
