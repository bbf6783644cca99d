.subckt lna_stage1 vdd1 vss1 in out sense vbn vcn vcp vls

* INPUT DC BLOCK
Xrpin in vss1 vss1 rhigh w=0.5u l=62u  $ 200 kohm, holds the pin at DC, F adds 0.0003
Xcin in gn cap_cmim w=36u l=36u  $ 2 pF, its bottom plate adds 23 fF at the gate rather than 47 fF
Xcp gn gp cap_cmim w=26u l=26u  $ 1 pF, 0.93 of the input reaches Mp1

* GATE BIAS
Xrbn gn vbn vss1 rhigh w=0.5u l=6u  $ 20 kohm, F adds 0.01
Xrbp gp mid vss1 rhigh w=0.5u l=6u  $ 20 kohm

* INPUT PAIR
XMn1a xn gn vss1 vss1 sg13_lv_nmos w=32u l=0.13u ng=64  $ with XMn1b 28 uA/um at the trimmed 1.8 mA
XMn1b xn gn vss1 vss1 sg13_lv_nmos w=32u l=0.13u ng=64
XMp1a xp gp vdd1 vdd1 sg13_lv_pmos w=32u l=0.13u ng=64  $ with XMp1b gm/ID 5.7, narrow for less Cin and a larger Lg
XMp1b xp gp vdd1 vdd1 sg13_lv_pmos w=32u l=0.13u ng=64

* CASCODES
* Wide enough that their Vgs leaves the input devices their Vdsat at 1.08 V. The PMOS
* cascode sits in a well of its own tied to its source, which removes its body effect.
XMn2a out gcn xn vss1 sg13_lv_nmos w=24u l=0.13u ng=48  $ with XMn2b 3/4 of Mn1
XMn2b out gcn xn vss1 sg13_lv_nmos w=24u l=0.13u ng=48
XMp2a out gcp xp xp sg13_lv_pmos w=36u l=0.13u ng=72  $ with XMp2b 9/8 of Mp1
XMp2b out gcp xp xp sg13_lv_pmos w=36u l=0.13u ng=72

* CASCODE GATES
* The gates are held only lightly, since their swing with out gives about half of Re(Zin). Each
* takes its bias through 20 kohm at this end, so that the route to lna_bias cannot move the match,
* and is held by a small MIM of its own, whose value sets the match against the gain.
Xrcn vcn gcn vss1 rhigh w=0.5u l=6u  $ 20 kohm, noise at the gate about 1/(w^2 C^2 R)
Xccn gcn vss1 cap_cmim w=5u l=5u  $ 39 fF, S11 0.5 dB inside the limit at the slow corners with a 0.03 nH ground
Xrcp vcp gcp vss1 rhigh w=0.5u l=6u
Xccp gcp vdd1 cap_cmim w=5u l=5u

* PMOS SELF-BIAS
* Mp1 takes its DC from out through Xr1, so it absorbs the current difference between
* Mn1 and its replica. Xmsh and Xmpu shift mid from out by as much as the replica needs
* to sit at vdd/2, so out rests near vdd/2 at every corner rather than one Vgs below vdd1.
* Xr1 starts at sense, which the parent ties to out, so a bench can open this loop.
Xr1 sense mid vss1 rhigh w=0.5u l=134u  $ 430 kohm, 1.7 us with Xcmid
Xcmid mid vss1 cap_cmim w=36u l=36u  $ 2 pF
XMsh mid vls vss1 vss1 sg13_lv_nmos w=0.5u l=10u ng=1  $ level-shift sink, copy of the replica's, narrow so that vls sits above the error amplifier's low limit at ff and 85 C
XMpu mid vss1 vdd1 vdd1 sg13_lv_pmos w=0.3u l=10u ng=1  $ 1 uA pull-up, lets the shift go negative

.ends lna_stage1
