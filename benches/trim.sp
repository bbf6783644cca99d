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

.control
* S11 AT EVERY CAP CODE
* From the trim's own sweep at 27 C and 1.2 V, so that the bank's reach can be read.
let code = 0
while code < 8
  let s11_code = 20 * log10(reflection[code])
  echo "s11_db_code$&code = $&s11_code"
  let code = code + 1
end
.endc
.end
