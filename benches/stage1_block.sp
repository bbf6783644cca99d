lna_stage1 alone: voltage gain from in to out and input impedance at 7 GHz, bias at the trimmed rest point of each corner

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 croute=20f
.include ../circuits/lna_stage1.spice
.include ../circuits/lna_gate_inductor.spice

* SUPPLY AND GROUND
* vdd1 is decoupled to vss1 on chip, so the supply sits on vss1 here. vss1 returns to the
* tester ground through its bonds, as in the amplifier benches.
Vdd1 vdd1 vss1 dc {vdd}
.include ground.spice

* BIAS
* The lna_bias outputs at the whole amplifier's trimmed rest point at each corner (bias_vbn to
* bias_vls, from the configuration), each behind lna_bias's output impedance at typical and
* code 9 (its DC resistance, and the capacitance that sets its fall with frequency) and its route.
Vbn vbn_src 0 dc {bias_vbn}
Rbn vbn_src vbn 1.09k
Vcn vcn_src 0 dc {bias_vcn}
Rcn vcn_src vcn 9.4k
Ccn vcn 0 36f
Cw_vcn vcn 0 {croute}
Vcp vcp_src 0 dc {bias_vcp}
Rcp vcp_src vcp 20k
Ccp vcp 0 27f
Cw_vcp vcp 0 {croute}
Vls vls_src 0 dc {bias_vls}
Rls vls_src vls 4.6k
Cls vls 0 2.6p

* SOURCE AND GATE INDUCTOR
* The product's gate inductor. Neither figure depends on the source, since v(out)/v(in) and
* Zin are properties of the stage and its load. The source only sets a realistic drive level.
Vsrc src 0 dc 0 ac 1
Rsrc src s1 50
Xlg s1 s2 lna_gate_inductor
Vin s2 in dc 0

* STAGE AND LOAD
* sense is tied to out as in the parent; 250 fF stands for the cap bank and the stage-2 input.
Xdut vdd1 vss1 in out out vbn vcn vcp vls lna_stage1
Cload out 0 250f

.control
set num_threads=1
op
let stage1_out_v = v(out)
let stage1_idd_ma = -i(vdd1) * 1e3
print stage1_out_v stage1_idd_ma
ac lin 1 7e9 7e9
let stage1_gain_7g_db = real(db(v(out) / v(in)))
let zin = v(in) / i(vin)
let stage1_re_zin_ohm = real(zin)
print stage1_gain_7g_db stage1_re_zin_ohm
.endc
.end
