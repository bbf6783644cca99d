.subckt closematch_lna vdd vdd1 vss vss1 in out iref clk rst_n sdi load sdo

* AMPLIFIER
Xanalog vdd vdd1 vss vss1 in out iref b0 b1 b2 b3 c0 c1 c2 lna_analog

* TRIM REGISTER
* lna_ctrl is the synthesised netlist in the kit's standard cells, on the main supply. Its
* outputs are static once the codes are loaded, so it shares vdd with stage 2 and the buffer.
Xctrl clk rst_n sdi load sdo b3 b2 b1 b0 c2 c1 c0 vdd vss lna_ctrl

* WIRE LOADS
* 100 um from the register to each code pin, 0.2 fF/um
Cw_b0 b0 vss 20f
Cw_b1 b1 vss 20f
Cw_b2 b2 vss 20f
Cw_b3 b3 vss 20f
Cw_c0 c0 vss 20f
Cw_c1 c1 vss 20f
Cw_c2 c2 vss 20f

.ends closematch_lna
