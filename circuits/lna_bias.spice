.subckt lna_bias vdd vss iref b0 b1 b2 b3 vbn vcn vcp vls vlsr vbp2 vcn2 vcp2 vbg vbs outr senser

* REFERENCE
XMdref iref iref vss vss sg13_lv_nmos w=16u l=2u ng=32  $ 32 units of 0.625 uA
XMfix0 pf iref vss vss sg13_lv_nmos w=8u l=2u ng=16  $ 10 uA for the fixed branches
XMpf pf pf vdd vdd sg13_lv_pmos w=2u l=1u ng=2

* TRIM DAC
* The fixed 20 units and the binary bits sum into Mpd, so code 12 gives exactly iref. With 20
* units the nominal trim codes sit at 7 (ff) to 10 (ss), clear of both ends.
XMdfix sum iref vss vss sg13_lv_nmos w=10u l=2u ng=20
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
* Six copies of Mpd give 120 uA at code 12 into a 1/16 copy of Mn1 and Mn2, whose gate,
* taken above the cascode, is vbn. Mn1 then runs at 16 times this at the same Vds.
XMpr1 vbn sum vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMpr2 vbn sum vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMpr3 vbn sum vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMpr4 vbn sum vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMpr5 vbn sum vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMpr6 vbn sum vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMr2 vbn vcn xr vss sg13_lv_nmos w=3u l=0.13u ng=6  $ 1/16 of Mn2
XMr1 xr vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=8  $ 1/16 of Mn1

* REPLICA
XMq1 xq vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=8  $ 1/16 of Mn1
XMq2 outr vcn xq vss sg13_lv_nmos w=3u l=0.13u ng=6  $ 1/16 of Mn2
XMq3 outr vcp xpq xpq sg13_lv_pmos w=4.5u l=0.13u ng=9  $ 1/16 of Mp2, own well as Mp2
XMq4 xpq midr vdd vdd sg13_lv_pmos w=4u l=0.13u ng=8  $ 1/16 of Mp1

* REPLICA SELF-BIAS
* The same shift network as stage 1, device for device, so that vls gives the same shift there.
* Its sink gate vlsr is tied to vls, and senser to outr, in the parent, where a bench can open
* either loop.
Xr1r senser midr vss rhigh w=0.5u l=134u
Xcmidr midr vss cap_cmim w=2u l=2u  $ 6 fF, keeps the replica pole above the loop crossover
XMshr midr vlsr vss vss sg13_lv_nmos w=0.5u l=10u ng=1  $ as XMsh in stage 1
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
* Each gate is the Vgs of a copy of its cascode at the cascode's density, raised by Ib Rc, so
* the input device's Vds is Ib Rc at every corner and the cascode takes what is left. Rc is
* set for Vdsat of the input device at slow_hot plus 30 mV.
XMfix1 pc iref vss vss sg13_lv_nmos w=8u l=2u ng=16  $ 10 uA
XMpc pc pc vdd vdd sg13_lv_pmos w=8u l=1u ng=8  $ sparse, so its copies keep 0.1 V at 1.08 V
XMcnb vcn pc vdd vdd sg13_lv_pmos w=16u l=1u ng=16  $ 20 uA
XMcn vcn vcn sn vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ one finger of Mn2 at its 40 uA/um
Xrcn sn vss vss rppd w=0.5u l=39u b=0  $ 20 kohm, 0.40 V
XMcpb vcp iref vss vss sg13_lv_nmos w=10u l=2u ng=20  $ 12.5 uA
XMcp vcp vcp sp sp sg13_lv_pmos w=0.5u l=0.13u ng=1  $ one finger of Mp2 at its 26 uA/um, own well as Mp2
Xrcp vdd sp vss rppd w=0.5u l=78u b=0  $ 40 kohm, 0.50 V

* STAGE-2 AND BUFFER BIAS
XMpg1 vgref pf vdd vdd sg13_lv_pmos w=2u l=1u ng=2
XMpg2 vgref pf vdd vdd sg13_lv_pmos w=2u l=1u ng=2
XMgref vgref vgref vss vss sg13_lv_nmos w=4u l=1u ng=2  $ 20 uA reference

* REFERENCE MIRROR
XM2u1 vbp2 vgref vss vss sg13_lv_nmos w=4u l=1u ng=2 $ unit, 20 uA

* STAGE 2 CURRENT
XM2bp1 xb_2 vbp2 vdd vdd sg13_lv_pmos w=0.67u l=0.13u ng=1 $ one finger of Mp1, 1/70 of the stage current
XM2bp2 vbp2 vcp2 xb_2 vdd sg13_lv_pmos w=0.67u l=0.13u ng=1 $ holds Mbp1 at the Vds of Mp1

* STAGE-2 CASCODE GATES
* As for stage 1, a copy of each cascode at its density raised by Ib Rc.
XM2cnb vcn2 pc vdd vdd sg13_lv_pmos w=16u l=1u ng=16  $ 20 uA
XM2cn vcn2 vcn2 yn_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ stage-2 Mn2 at 39 uA/um
XR2cn yn_2 vss vss rppd w=0.5u l=39u b=0  $ 20 kohm, 0.40 V
XM2cpb vcp2 iref vss vss sg13_lv_nmos w=16u l=2u ng=32  $ 20 uA
XM2cp vcp2 vcp2 ypp_2 ypp_2 sg13_lv_pmos w=1u l=0.13u ng=1  $ stage-2 Mp2 at 20 uA/um, own well
XR2cp vdd ypp_2 vss rppd w=0.5u l=50u b=0  $ 25 kohm, 0.50 V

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
