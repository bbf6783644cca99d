.subckt lna_stage1 vdd1 vss in out sense vbn vcn vcp vls

* INPUT DC BLOCK
Xrpin in vss vss rhigh w=0.5u l=62u  $ 200 kohm, holds the pin at DC, F adds 0.0003
Xcin in gn cap_cmim w=36u l=36u  $ 2 pF, its bottom plate adds 23 fF at the gate rather than 47 fF
Xcp gn gp cap_cmim w=26u l=26u  $ 1 pF, 0.93 of the input reaches Mp1

* GATE BIAS
Xrbn gn vbn vss rhigh w=0.5u l=6u  $ 20 kohm, F adds 0.01
Xrbp gp mid vss rhigh w=0.5u l=6u  $ 20 kohm

* INPUT PAIR
XMn1a xn gn vss vss sg13_lv_nmos w=32u l=0.13u ng=64  $ with XMn1b 28 uA/um at the trimmed 1.8 mA
XMn1b xn gn vss vss sg13_lv_nmos w=32u l=0.13u ng=64
XMp1a xp gp vdd1 vdd1 sg13_lv_pmos w=32u l=0.13u ng=64  $ with XMp1b gm/ID 5.7, narrow for less Cin and a larger Lg
XMp1b xp gp vdd1 vdd1 sg13_lv_pmos w=32u l=0.13u ng=64

* CASCODES
* Wide enough that their Vgs leaves the input devices their Vdsat at 1.08 V. The PMOS
* cascode sits in a well of its own tied to its source, which removes its body effect.
XMn2a out vcn xn vss sg13_lv_nmos w=24u l=0.13u ng=48  $ with XMn2b 3/4 of Mn1
XMn2b out vcn xn vss sg13_lv_nmos w=24u l=0.13u ng=48
XMp2a out vcp xp xp sg13_lv_pmos w=36u l=0.13u ng=72  $ with XMp2b 9/8 of Mp1
XMp2b out vcp xp xp sg13_lv_pmos w=36u l=0.13u ng=72

* PMOS SELF-BIAS
* Mp1 takes its DC from out through Xr1, so it absorbs the current difference between
* Mn1 and its replica. Xmsh and Xmpu shift mid from out by as much as the replica needs
* to sit at vdd/2, so out rests near vdd/2 at every corner rather than one Vgs below vdd1.
* Xr1 starts at sense, which the parent ties to out, so a bench can open this loop.
Xr1 sense mid vss rhigh w=0.5u l=134u  $ 430 kohm, 1.7 us with Xcmid
Xcmid mid vss cap_cmim w=36u l=36u  $ 2 pF
XMsh mid vls vss vss sg13_lv_nmos w=0.5u l=10u ng=1  $ level-shift sink, copy of the replica's, narrow so that vls sits above the error amplifier's low limit at ff and 85 C
XMpu mid vss vdd1 vdd1 sg13_lv_pmos w=0.3u l=10u ng=1  $ 1 uA pull-up, lets the shift go negative

.ends lna_stage1
