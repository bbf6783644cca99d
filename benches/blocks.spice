* BLOCKS
* The leaf blocks. A deck bench includes them through dut.spice, and signoff puts the
* extracted netlists of the drawn ones in their place. A command bench includes
* $SIGNOFF_NETLIST and amplifier.spice instead.
.include ../circuits/lna_stage1.spice
.include ../circuits/lna_capbank.spice
.include ../circuits/lna_stage2.spice
.include ../circuits/lna_buffer.spice
.include ../circuits/lna_bias.spice
.include ../circuits/lna_decap.spice
