.subckt lna_decap vdd vdd1 vss vss1

* Each supply is decoupled to its own ground, vdd to vss and vdd1 to vss1, so that stage 1's
* supply current closes its loop on its own pins.

* The 1 nH bond wire of each supply resonates with its decoupling near 0.8 GHz. Each supply
* gets 22 pF straight on the rail, which holds it to about 1 ohm at 7 GHz, and 59 pF behind
* 6.5 ohm, which damps the resonance to a Q near 1 (1.2 at the worst of the cap and
* resistor spreads). Units of 70 um x 70 um, 7.36 pF, under the 8 pF of one cap_cmim.

* VDD RF BYPASS
Xcb0 vdd vss cap_cmim w=70u l=70u
Xcb1 vdd vss cap_cmim w=70u l=70u
Xcb2 vdd vss cap_cmim w=70u l=70u

* VDD DAMPED BANK
Xrd vdd damp vss rsil w=10u l=8u  $ 6.5 ohm, near sqrt(1 nH / 80 pF) for the least Q
Xcd0 damp vss cap_cmim w=70u l=70u
Xcd1 damp vss cap_cmim w=70u l=70u
Xcd2 damp vss cap_cmim w=70u l=70u
Xcd3 damp vss cap_cmim w=70u l=70u
Xcd4 damp vss cap_cmim w=70u l=70u
Xcd5 damp vss cap_cmim w=70u l=70u
Xcd6 damp vss cap_cmim w=70u l=70u
Xcd7 damp vss cap_cmim w=70u l=70u

* VDD1 RF BYPASS
Xc1b0 vdd1 vss1 cap_cmim w=70u l=70u
Xc1b1 vdd1 vss1 cap_cmim w=70u l=70u
Xc1b2 vdd1 vss1 cap_cmim w=70u l=70u

* VDD1 DAMPED BANK
Xrd1 vdd1 damp1 vss1 rsil w=10u l=8u  $ 6.5 ohm
Xc1d0 damp1 vss1 cap_cmim w=70u l=70u
Xc1d1 damp1 vss1 cap_cmim w=70u l=70u
Xc1d2 damp1 vss1 cap_cmim w=70u l=70u
Xc1d3 damp1 vss1 cap_cmim w=70u l=70u
Xc1d4 damp1 vss1 cap_cmim w=70u l=70u
Xc1d5 damp1 vss1 cap_cmim w=70u l=70u
Xc1d6 damp1 vss1 cap_cmim w=70u l=70u
Xc1d7 damp1 vss1 cap_cmim w=70u l=70u

.ends lna_decap
