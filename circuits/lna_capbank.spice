.subckt lna_capbank vdd vss1 out c0 c1 c2

* BIT 0
Xcu0 out n0 cap_cmim w=2.2u l=2.2u  $ unit 7.6 fF, sized for a 0.5 dB S21 step at the fast corner
XMs0 n0 c0 vss1 vss1 sg13_lv_nmos w=2u l=0.13u ng=4  $ 0.3 kohm on, a Q near 12 at 7 GHz
XMh0 n0 c0 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1  $ holds the off node at vdd, long so that it does not load out

* BIT 1
Xcu1a out n1 cap_cmim w=2.2u l=2.2u
Xcu1b out n1 cap_cmim w=2.2u l=2.2u
XMs1 n1 c1 vss1 vss1 sg13_lv_nmos w=4u l=0.13u ng=8
XMh1 n1 c1 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1

* BIT 2
Xcu2a out n2 cap_cmim w=2.2u l=2.2u
Xcu2b out n2 cap_cmim w=2.2u l=2.2u
Xcu2c out n2 cap_cmim w=2.2u l=2.2u
Xcu2d out n2 cap_cmim w=2.2u l=2.2u
XMs2 n2 c2 vss1 vss1 sg13_lv_nmos w=8u l=0.13u ng=16
XMh2 n2 c2 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1

.ends lna_capbank
