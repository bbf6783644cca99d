.subckt lna_analog vdd vdd1 vss in out iref b0 b1 b2 b3 c0 c1 c2

* SIGNAL PATH
Xlg in gate lna_gate_inductor
Xs1 vdd1 vss gate o1 o1 vbn vcn vcp vls lna_stage1
Xcb vdd vss o1 c0 c1 c2 lna_capbank
Xs2 vdd vss o1 o2 o2 vbp2 vcn2 vcp2 lna_stage2
Xbuf vdd vss o2 out vbg vbs lna_buffer

* BIAS
Xbias vdd vss iref b0 b1 b2 b3 vbn vcn vcp vls vls vbp2 vcn2 vcp2 vbg vbs outr outr lna_bias

* WIRE LOADS
* Estimates of the routing between blocks, 0.2 fF/um of Metal3 to Metal5 over substrate.
* A block loses its own once it is drawn and extracted.
Cw_gate gate vss 10f  $ 50 um from the inductor pad to stage 1
Cw_o1 o1 vss 6f  $ 30 um, stage 1 to cap bank and stage 2
Cw_o2 o2 vss 6f  $ 30 um, stage 2 to buffer
Cw_out out vss 20f  $ 100 um, buffer to the output pad
Cw_vbn vbn vss 20f
Cw_vls vls vss 20f
Cw_vcn vcn vss 20f
Cw_vcp vcp vss 20f

.ends lna_analog
