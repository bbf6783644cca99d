.subckt lna_bias vdd vss iref b0 b1 b2 b3 vbn vcn vcp vls vlsr vbp2 vcn2 vcp2 vbg vbs outr senser

* REFERENCE
XMdref iref iref vss vss sg13_lv_nmos w=16u l=2u ng=32  $ 32 units of 0.625 uA
XMfix0 pf iref vss vss sg13_lv_nmos w=8u l=2u ng=16  $ 10 uA for the fixed branches
XMpf pf pf vdd vdd sg13_lv_pmos w=2u l=1u ng=2

* TRIM DAC
* The fixed 24 units and the binary bits sum into Mpd, so code 8 gives exactly iref.
XMdfix sum iref vss vss sg13_lv_nmos w=12u l=2u ng=24
XMd0 d0 iref vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XMd1 d1 iref vss vss sg13_lv_nmos w=1u l=2u ng=2
XMd2 d2 iref vss vss sg13_lv_nmos w=2u l=2u ng=4
XMd3 d3 iref vss vss sg13_lv_nmos w=4u l=2u ng=8
XMs0 sum b0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMs1 sum b1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMs2 sum b2 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMs3 sum b3 d3 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMpd sum sum vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* NMOS REFERENCE BRANCH
* Six copies of Mpd give 120 uA at code 8 into a 1/16 copy of Mn1 and Mn2, whose gate,
* taken above the cascode, is vbn. Mn1 then runs at 16 times this at the same Vds.
XMpr1 vbn sum vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMpr2 vbn sum vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMpr3 vbn sum vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMpr4 vbn sum vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMpr5 vbn sum vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMpr6 vbn sum vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMr2 vbn vcn xr vss sg13_lv_nmos w=2u l=0.13u ng=4  $ 1/16 of Mn2
XMr1 xr vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=8  $ 1/16 of Mn1

* REPLICA
XMq1 xq vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=8  $ 1/16 of Mn1
XMq2 outr vcn xq vss sg13_lv_nmos w=2u l=0.13u ng=4
XMq3 outr vcp xpq vdd sg13_lv_pmos w=3u l=0.13u ng=6  $ 1/16 of Mp2
XMq4 xpq midr vdd vdd sg13_lv_pmos w=4u l=0.13u ng=8  $ 1/16 of Mp1

* REPLICA SELF-BIAS
* The same shift network as stage 1, device for device, so that vls gives the same shift there.
* Its sink gate vlsr is tied to vls, and senser to outr, in the parent, where a bench can open
* either loop.
Xr1r senser midr vss rhigh w=0.5u l=134u
Xcmidr midr vss cap_cmim w=2u l=2u  $ 6 fF, keeps the replica pole above the loop crossover
XMshr midr vlsr vss vss sg13_lv_nmos w=0.75u l=10u ng=1
XMpur midr vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1

* ERROR AMPLIFIER
* vref is the non-inverting input, so vls rises when outr falls below vdd/2.
Xrr1 vdd vref vss rhigh w=0.5u l=62u  $ 200 kohm divider, 3 uA
Xrr2 vref vss vss rhigh w=0.5u l=62u
XMet tail iref vss vss sg13_lv_nmos w=8u l=2u ng=16  $ 10 uA tail
XMe1 ea vref tail vss sg13_lv_nmos w=4u l=1u ng=4
XMe2 vls outr tail vss sg13_lv_nmos w=4u l=1u ng=4
XMel1 ea ea vdd vdd sg13_lv_pmos w=2u l=1u ng=2
XMel2 vls ea vdd vdd sg13_lv_pmos w=2u l=1u ng=2
Xcc vls vss cap_cmim w=41u l=41u  $ 2.5 pF, dominant pole of the loop

* CASCODE BIAS
* Each gate is the Vgs of a copy of its cascode at the same current density, raised by
* Ib Rc, so the input device's Vds follows Ib Rc rather than a fixed ladder. The copies run
* as diodes at a higher Vds than the cascodes, so the input Vds comes out below Ib Rc, and
* more so at the slow corners.
XMcnb vcn pf vdd vdd sg13_lv_pmos w=2u l=1u ng=2  $ 10 uA
XMcn vcn vcn sn vss sg13_lv_nmos w=0.17u l=0.13u ng=1  $ 59 uA/um, as Mn2
Xrcn sn vss vss rppd w=0.5u l=90u  $ 46 kohm, rppd for its 10 % spread
XMcpb vcp iref vss vss sg13_lv_nmos w=8u l=2u ng=16  $ 10 uA
XMcp vcp vcp sp vdd sg13_lv_pmos w=0.25u l=0.13u ng=1  $ 40 uA/um, as Mp2
Xrcp vdd sp vss rppd w=0.5u l=87u  $ 44.5 kohm

* STAGE-2 AND BUFFER BIAS
XMpg1 vgref pf vdd vdd sg13_lv_pmos w=2u l=1u ng=2
XMpg2 vgref pf vdd vdd sg13_lv_pmos w=2u l=1u ng=2
XMgref vgref vgref vss vss sg13_lv_nmos w=4u l=1u ng=2  $ 20 uA reference

* REFERENCE MIRROR
XM2u1 vbp2 vgref vss vss sg13_lv_nmos w=4u l=1u ng=2 $ unit, 20 uA
XM2u2 ypp_2 vgref vss vss sg13_lv_nmos w=4u l=1u ng=2 $ unit, 20 uA

* STAGE 2 CURRENT
XM2bp1 xb_2 vbp2 vdd vdd sg13_lv_pmos w=0.67u l=0.13u ng=1 $ one finger of Mp1, 1/70 of the stage current
XM2bp2 vbp2 vcp2 xb_2 vdd sg13_lv_pmos w=0.67u l=0.13u ng=1 $ holds Mbp1 at the Vds of Mp1

* NMOS CASCODE GATE
* The copy is fed from vdd by a resistor because vcn2 sits within 0.11 V of vdd
* at slow_cold, too close for a current source. The offset current enters at yn.
XR2an vdd vcn2 vss rhigh w=0.5u l=6.7u b=0 $ 20 kohm, 5 to 14 uA into the copy
XM2cn vcn2 vcn2 yn_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ near Mn2 density at 8 uA
XR2cn yn_2 vss vss rppd w=0.5u l=33.6u b=0 $ 16.8 kohm
XM2ipn1 xc_2 vbp2 vdd vdd sg13_lv_pmos w=0.67u l=0.13u ng=1 $ 20 uA
XM2ipn2 yn_2 vcp2 xc_2 vdd sg13_lv_pmos w=0.67u l=0.13u ng=1

* PMOS CASCODE GATE
XR2cp vdd ypp_2 vss rppd w=0.5u l=33.8u b=0 $ 17.3 kohm
XM2cp vcp2 vcp2 ypp_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ near Mp2 density at 7 uA
XR2bc vcp2 vss vss rhigh w=0.5u l=9u b=0 $ 27 kohm, vcp2 is 0.12 V at slow_cold

* FOLLOWER GATE
* A resistor feed again, since vbg is within 0.1 V of vdd at slow_cold. The
* follower source follows 0.7 of the supply left above one Vgs.
XR2tg vdd vbg vss rhigh w=0.5u l=1.1u b=0 $ 3.6 kohm
XM2fg vbg vbg yf_2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ follower density at 37 uA
XR2sg yf_2 vss vss rhigh w=0.5u l=2.8u b=0 $ 8.6 kohm

* SINK GATE
XM2sg vbs vbs vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 $ 1/400 of the sink
XM2is vbs vbp2 vdd vdd sg13_lv_pmos w=0.67u l=0.13u ng=1 $ 20 uA

.ends lna_bias
