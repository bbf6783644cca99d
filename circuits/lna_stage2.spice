.subckt lna_stage2 vdd vss in out sense vbp2 vcn2 vcp2

* INPUT PAIR
XMn1 xn gn vss vss sg13_lv_nmos w=32u l=0.13u ng=32  $ 50 uA/um at 1.6 mA, Cgg 45 fF with overlaps
XMp1 xp gp vdd vdd sg13_lv_pmos w=46.9u l=0.13u ng=70  $ 70 copies of the vbp2 diode finger, 30 uA/um

* CASCODES
XMn2 out vcn2 xn vss sg13_lv_nmos w=48u l=0.13u ng=48  $ 1.5 Mn1, leaves Mn1 its Vds at 1.08 V
XMp2 out vcp2 xp xp sg13_lv_pmos w=50u l=0.13u ng=50  $ in a well of its own tied to its source

* INPUT COUPLING
XCn in gn cap_cmim w=20u l=20u  $ 0.6 pF, 0.95 of the input reaches Mn1
XCp in gp cap_cmim w=20u l=20u  $ 0.6 pF

* BIAS DECOUPLING
* The cascode gates need the large caps: without them the Cgd current from the
* output moves vcn2 and vcp2 at the self-bias loop crossover and costs 40 degrees.
XCdn vcn2 vss cap_cmim w=50u l=50u  $ 3.75 pF
XCdp vcp2 vdd cap_cmim w=50u l=50u  $ 3.75 pF
XCdb vbp2 vdd cap_cmim w=26u l=26u  $ 1 pF

* PMOS GATE BIAS
XRbp vbp2 gp vss rhigh w=0.5u l=3.2u b=0  $ 10 kohm, 1 % loss at 7 GHz

* SELF BIAS
* Both feedback paths start at sense, which the parent ties to out. A bench can open the
* loop there to measure it.
XR1 sense fb vss rhigh w=0.5u l=180u b=0  $ 530 kohm, sets the filter pole with Cf
XCf fb vss cap_cmim w=60u l=60u  $ 5.4 pF, loop crossover 1 to 2 MHz
XR2 fb gn vss rhigh w=0.5u l=4u b=0  $ 12 kohm, gate pole above 100 MHz

* OUTPUT CENTERING
* A small inverter senses out and pushes or pulls a current into fb, which R1
* turns into the gate-to-output offset that holds out near vdd/2. Its input is
* filtered by Rs and Cs so that its gain has faded at the loop crossover.
XRs sense sg vss rhigh w=0.5u l=170u b=0  $ 500 kohm
XCs sg vss cap_cmim w=37u l=37u  $ 2 pF, sense pole 160 kHz
XMsn sn sg vss vss sg13_lv_nmos w=0.36u l=10u ng=1  $ sets the trip point with Msp, 0.1 to 1 uA, kit's longest L
XMsp sp sg vdd vdd sg13_lv_pmos w=1u l=8u ng=1
XMdp sn sn vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XMpush fb sn vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XMdn sp sp vss vss sg13_lv_nmos w=1u l=1u ng=1
XMpull fb sp vss vss sg13_lv_nmos w=1u l=1u ng=1

.ends lna_stage2
