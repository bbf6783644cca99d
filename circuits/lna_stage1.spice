.subckt lna_stage1 vdd1 vss in out sense vbn vcn vcp vls

* INPUT DC BLOCK
Xrpin in vss vss rhigh w=0.5u l=62u  $ 200 kohm, holds the pin at DC, F adds 0.0003
Xcin in gn cap_cmim w=57u l=57u  $ 4.9 pF, 4.6 ohm at 7 GHz in series with Lg
Xcp gn gp cap_cmim w=32u l=32u  $ 1.5 pF, 20x Cgs of Mp1

* GATE BIAS
Xrbn gn vbn vss rhigh w=0.5u l=6u  $ 20 kohm, F adds 0.01
Xrbp gp mid vss rhigh w=0.5u l=6u  $ 20 kohm

* INPUT PAIR
XMn1 xn gn vss vss sg13_lv_nmos w=64u l=0.13u ng=128  $ 30 uA/um at 1.9 mA, gm/ID 8.5, Cgd 31 fF
XMp1 xp gp vdd1 vdd1 sg13_lv_pmos w=64u l=0.13u ng=128  $ gm/ID 5.7, Cgd 29 fF, narrow for less Cin and a larger Lg

* CASCODES
XMn2 out vcn xn vss sg13_lv_nmos w=32u l=0.13u ng=64  $ half of Mn1, gm2 ro2 7, less C_L and more Re(Zin)
XMp2 out vcp xp vdd1 sg13_lv_pmos w=48u l=0.13u ng=96  $ 3/4 of Mp1

* CASCODE GATE DECOUPLING
Xcdn vcn vss cap_cmim w=36u l=36u  $ 2 pF, holds the gate against Cgd current from out
Xcdp vcp vdd1 cap_cmim w=36u l=36u  $ 2 pF

* PMOS SELF-BIAS
* Mp1 takes its DC from out through Xr1, so it absorbs the current difference between
* Mn1 and its replica. Xmsh and Xmpu shift mid from out by as much as the replica needs
* to sit at vdd/2, so out rests near vdd/2 at every corner rather than one Vgs below vdd1.
* Xr1 starts at sense, which the parent ties to out, so a bench can open this loop.
Xr1 sense mid vss rhigh w=0.5u l=134u  $ 430 kohm, 1.7 us with Xcmid
Xcmid mid vss cap_cmim w=36u l=36u  $ 2 pF
XMsh mid vls vss vss sg13_lv_nmos w=0.75u l=10u ng=1  $ level-shift sink, copy of the replica's, keeps vls low in the amplifier's range
XMpu mid vss vdd1 vdd1 sg13_lv_pmos w=0.3u l=10u ng=1  $ 1 uA pull-up, lets the shift go negative

.ends lna_stage1
