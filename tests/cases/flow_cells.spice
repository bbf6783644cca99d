* three cells of a standard-cell library, bodies left out
.SUBCKT sg13g2_inv_1 A Y VDD VSS
.ENDS
.subckt sg13g2_mux2_1 A0 A1 S X VDD VSS
.ends
.SUBCKT sg13g2_dfrbpq_1 CLK D Q RESET_B VDD VSS
.ENDS
