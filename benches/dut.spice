* DEVICE UNDER TEST
* The amplifier on the tester, with the RF ports left to each bench.
.include ../circuits/lna_stage1.spice
.include ../circuits/lna_capbank.spice
.include ../circuits/lna_stage2.spice
.include ../circuits/lna_buffer.spice
.include ../circuits/lna_bias.spice
.include ../circuits/lna_decap.spice
.include ../circuits/lna_gate_inductor.spice
.include ../circuits/lna_analog.spice

.include tester.spice

* AMPLIFIER
Xdut vdd vdd1 0 in out iref b0 b1 b2 b3 c0 c1 c2 lna_analog
Cblock_in rfin in {cblock}
Cblock_out out rfout {cblock}
