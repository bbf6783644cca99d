closematch_lna from power-up, trimmed codes loaded, 7 GHz tone gain

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include dut.spice

* TONE
* -40 dBm available at 7 GHz from ttone. vgrid puts a breakpoint every 2 ps from ttone on,
* so the 25 measured cycles are taken at a 2 ps step while the settling before runs at 1 ns.
.param amp=6.3246m ttone=8u
vsrc src 0 dc 0 sin(0 {amp} 7e9 {ttone}) ac 1
Rsource src rfin 50
Rload rfout 0 50
vgrid grid 0 pwl(0 0 2p 1 4p 0 td={ttone} r=0)
Rgrid grid 0 1k

.include production_trim.spice

.control
alterparam preset = 0
alterparam tload = 2u
reset
save v(src) v(rfout) i(vdd1) v(xdut.o1) v(xdut.o2)
tran 1n 8.00429u 0 1n
meas tran istage1_avg avg i(vdd1) from=7.5u to=8u
let istage1_ma = -istage1_avg * 1e3
meas tran vo1 avg v(xdut.o1) from=7.5u to=8u
meas tran vo2 avg v(xdut.o2) from=7.5u to=8u
print istage1_ma vo1 vo2
wrdata tone.txt v(src) v(rfout)
.endc
.end
