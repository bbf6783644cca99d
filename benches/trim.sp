closematch_lna production trim of one sample

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include dut.spice

vsrc src 0 dc 0 ac 1
Rsource src rfin 50
Rload rfout 0 50

* The procedure prints bias_code, cap_code, istage1_ma and istage1_error_pct.
.include production_trim.spice
.end
