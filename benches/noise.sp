closematch_lna noise figure from 6 to 8 GHz, trimmed

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include dut.spice

* The source and load resistors are silent, so inoise is the amplifier's own noise
* referred to the source EMF, and the post script takes F against 290 K.
vsrc src 0 dc 0 ac 1
Rsource src rfin 50 noisy=0
Rload rfout 0 50 noisy=0

.include production_trim.spice

.control
noise v(rfout) vsrc lin 21 6e9 8e9
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
