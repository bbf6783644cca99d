lna_capbank alone: capacitance and Q at out, 7 GHz, cap code 0 and code 7

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../circuits/lna_capbank.spice

* SUPPLY, GROUND AND CODES
* The switches return through vss1 and its bonds to the tester ground, as in the amplifier.
Vdd vdd vss1 dc {vdd}
.include ground.spice
Vlow low vss1 dc 0

* OUT AT THE STAGE-1 REST POINT
* Each out is held at vdd/2 through 1 Mohm and driven by a 1 A AC current, so that
* v(out) is the impedance. The holding conductance is taken off again in .control.
Vrest rest 0 dc {vdd/2}

* CODE 0
Rhold0 rest out0 1e6
Iac0 0 out0 dc 0 ac 1
Xcode0 vdd vss1 out0 low low low lna_capbank

* CODE 7
Rhold7 rest out7 1e6
Iac7 0 out7 dc 0 ac 1
Xcode7 vdd vss1 out7 vdd vdd vdd lna_capbank

.control
set num_threads=1
ac lin 1 7e9 7e9
let w = 2*pi*7e9
let y0 = 1/v(out0) - 1e-6
let y7 = 1/v(out7) - 1e-6
let capbank_c0_ff = real(imag(y0)/w)*1e15
let capbank_c7_ff = real(imag(y7)/w)*1e15
let capbank_reach_ff = capbank_c7_ff - capbank_c0_ff
let capbank_q7 = real(imag(y7)/real(y7))
print capbank_c0_ff capbank_c7_ff capbank_reach_ff capbank_q7
.endc
.end
