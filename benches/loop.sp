closematch_lna loop gains of the bias error amplifier and the stage self-bias loops, by voltage injection

* The blocks are wired as in lna_analog, except that each loop is opened at its test port.
* Each loop is opened from a low-impedance side (the error amplifier's 1 pF output, a
* stage output) into a high-impedance one (NMOS gates, 430 to 530 kohm resistors), where a
* series voltage injection reads the loop gain directly. Reset codes, bias 8 and cap 4.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../circuits/lna_stage1.spice
.include ../circuits/lna_capbank.spice
.include ../circuits/lna_stage2.spice
.include ../circuits/lna_buffer.spice
.include ../circuits/lna_bias.spice
.include ../circuits/lna_gate_inductor.spice
.include tester.spice

* AMPLIFIER
Xlg in gate lna_gate_inductor
Xs1 vdd1 0 gate o1 sense1 vbn vcn vcp vls_load lna_stage1
Xcb vdd 0 o1 c0 c1 c2 lna_capbank
Xs2 vdd 0 o1 o2 sense vbp2 vcn2 vcp2 lna_stage2
Xbuf vdd 0 o2 out vbg vbs lna_buffer
Xbias vdd 0 iref b0 b1 b2 b3 vbn vcn vcp vls vls_load vbp2 vcn2 vcp2 vbg vbs outr outr lna_bias
Cw_gate gate 0 10f
Cw_o1 o1 0 6f
Cw_o2 o2 0 6f
Cw_out out 0 20f
Cw_vbn vbn 0 20f
Cw_vls vls_load 0 20f
Cw_vcn vcn 0 20f
Cw_vcp vcp 0 20f
Rsource in 0 50
Cblock_out out rfout 20p
Rload rfout 0 50

* INJECTION
vbias_loop vls_load vls dc 0 ac 0
vstage2_loop sense o2 dc 0 ac 0
vstage1_loop sense1 o1 dc 0 ac 0

.control
let bias_pm_deg = 0
let stage2_pm_deg = 0
let bias_ugf_hz = 0
let stage2_ugf_hz = 0
let stage1_pm_deg = 0
let stage1_ugf_hz = 0

* BIAS LOOP
alter vbias_loop acmag = 1
ac dec 40 100 10e9
let gain = -v(vls) / v(vls_load)
let gain_db = db(gain)
let gain_deg = 180 / pi * cph(gain)
meas ac bias_ugf when gain_db = 0 fall = 1
meas ac bias_phase find gain_deg at = bias_ugf
meas ac bias_dc_db find gain_db at = 100
let bias_ugf_hz = bias_ugf
let bias_pm_deg = 180 + bias_phase
destroy all

* STAGE-2 LOOP
alter vbias_loop acmag = 0
alter vstage2_loop acmag = 1
ac dec 40 100 10e9
let gain = -v(o2) / v(sense)
let gain_db = db(gain)
let gain_deg = 180 / pi * cph(gain)
meas ac stage2_ugf when gain_db = 0 fall = 1
meas ac stage2_phase find gain_deg at = stage2_ugf
meas ac stage2_dc_db find gain_db at = 100
let stage2_ugf_hz = stage2_ugf
let stage2_pm_deg = 180 + stage2_phase
destroy all

* STAGE-1 LOOP
alter vstage2_loop acmag = 0
alter vstage1_loop acmag = 1
ac dec 40 100 10e9
let gain = -v(o1) / v(sense1)
let gain_db = db(gain)
let gain_deg = 180 / pi * cph(gain)
meas ac stage1_ugf when gain_db = 0 fall = 1
meas ac stage1_phase find gain_deg at = stage1_ugf
meas ac stage1_dc_db find gain_db at = 100
let stage1_ugf_hz = stage1_ugf
let stage1_pm_deg = 180 + stage1_phase
destroy all

print bias_pm_deg bias_ugf_hz stage2_pm_deg stage2_ugf_hz stage1_pm_deg stage1_ugf_hz
.endc
.end
