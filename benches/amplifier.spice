* AMPLIFIER ON THE TESTER
* The parent and the tester around the leaf blocks, with the RF ports left to each bench.
.include ../circuits/lna_gate_inductor.spice
.include ../circuits/lna_analog.spice
.include tester.spice

Xdut vdd vdd1 vss vss1 in out iref b0 b1 b2 b3 c0 c1 c2 lna_analog
Cblock_in rfin in {cblock}
Cblock_out out rfout {cblock}
