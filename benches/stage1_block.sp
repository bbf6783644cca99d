lna_stage1 alone: voltage gain from in to out and input impedance at 7 GHz, ideal bias

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../circuits/lna_stage1.spice

* SUPPLY AND BIAS
* Ideal bias at the whole amplifier's operating point at typical, after the trim. The cascode
* gates are held at the same distance from their rails at every corner. The other corners run
* with the same bias, so only the typical figures stand for the amplifier.
Vdd1 vdd1 0 dc {vdd}
Vbn vbn 0 dc 0.680
Vcn vcn 0 dc {vdd - 0.113}
Vcp vcp 0 dc 0.110
Vls vls 0 dc 0.533

* SOURCE AND GATE INDUCTOR
* Neither figure depends on the source, since v(out)/v(in) and Zin are properties of the
* stage and its load. The source only sets a realistic drive level.
Vsrc src 0 dc 0 ac 1
Rsrc src s1 50
Lg s1 s2 2.6n
Rg s2 in 11.4

* STAGE AND LOAD
* sense is tied to out as in the parent; 250 fF stands for the cap bank and the stage-2 input.
Xdut vdd1 0 in out out vbn vcn vcp vls lna_stage1
Cload out 0 250f

.control
set num_threads=1
op
let stage1_out_v = v(out)
let stage1_idd_ma = -i(vdd1) * 1e3
print stage1_out_v stage1_idd_ma
ac lin 1 7e9 7e9
let stage1_gain_7g_db = real(db(v(out) / v(in)))
let zin = v(in) / ((v(s2) - v(in)) / 11.4)
let stage1_re_zin_ohm = real(zin)
print stage1_gain_7g_db stage1_re_zin_ohm
.endc
.end
