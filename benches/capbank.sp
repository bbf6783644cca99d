closematch_lna S21 and S11 at 7 GHz with the cap bank at code 0 and at code 7

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include dut.spice

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.include production_trim.spice

.control
let s21_code0 = 0
let s21_code7 = 0
let s11_code0 = 0
let s11_code7 = 0
alterparam cbit0 = 0
alterparam cbit1 = 0
alterparam cbit2 = 0
reset
sp lin 1 7e9 7e9
let s21_code0 = db(s_2_1)
let s11_code0 = db(s_1_1)
destroy all
alterparam cbit0 = 1
alterparam cbit1 = 1
alterparam cbit2 = 1
reset
sp lin 1 7e9 7e9
let s21_code7 = db(s_2_1)
let s11_code7 = db(s_1_1)
destroy all
let capbank_s21_step_db = s21_code0 - s21_code7
print s21_code0 s21_code7 s11_code0 s11_code7 capbank_s21_step_db
.endc
.end
