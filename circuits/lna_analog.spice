.param rsub=1k croute=20f
.subckt lna_analog vdd vdd1 vss vss1 in out iref b0 b1 b2 b3 c0 c1 c2

* SIGNAL PATH
Xlg in gate lna_gate_inductor
Xs1 vdd1 vss1 gate o1 o1 vbn vcn vcp vls lna_stage1
Xcb vdd vss1 o1 c0 c1 c2 lna_capbank
Xs2 vdd vss o1 o2 o2 vbp2 vcn2 vcp2 lna_stage2
Xbuf vdd vss o2 out vbg vbs lna_buffer

* BIAS
Xbias vdd vss iref b0 b1 b2 b3 vbn vcn vcp vls vls vbp2 vcn2 vcp2 vbg vbs outr outr lna_bias
Xdecap vdd vdd1 vss vss1 lna_decap

* SUBSTRATE
* Stage 1's taps on vss1 and the other blocks' taps on vss share the p substrate, which joins
* the two grounds on chip. 1 kohm is the low end of the estimate in the design note on the split
* ground (50 ohm cm, stage 1 ringed by vss taps 5 um away).
Rsub vss vss1 {rsub}

* WIRE LOADS
* Estimates of the routing between blocks, 0.2 fF/um of Metal3 to Metal5 over substrate, and
* of the bottom plates of the signal-path cap_cmim, whose model leaves them out (0.8 % plus
* 7 fF each, from the kit's RF MIM model). A block loses its own once it is drawn and
* extracted, so stage 1 and the cap bank bring theirs.
Cw_gate gate vss1 10f  $ 50 um from the inductor pad
Cw_o1 o1 vss 30f  $ 30 um to cap bank and stage 2 (6 fF), plates of the two 0.6 pF stage-2 couplings (24 fF)
Cw_o2 o2 vss 21f  $ 30 um to the buffer (6 fF), plate of its 1 pF coupling (15 fF)
Cw_out out vss 67f  $ 100 um to the output pad (20 fF), plate of the 5 pF output block (47 fF)
Cw_vbn vbn vss 20f
Cw_vls vls vss 20f
* The cascode-gate routes, a parameter so that a review can sweep them
Cw_vcn vcn vss {croute}
Cw_vcp vcp vss {croute}

.ends lna_analog
