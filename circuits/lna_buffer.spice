.subckt lna_buffer vdd vss in out vbg vbs

* FOLLOWER
XMf vdd g src vss sg13_lv_nmos w=150u l=0.13u ng=150  $ 53 uA/um at 8 mA, gm 56 mS
XCin in g cap_cmim w=26u l=26u  $ 1 pF, 0.9 of the input reaches the gate
XRg vbg g vss rhigh w=0.5u l=10u b=0  $ 30 kohm

* SINK
XMs src vbs vss vss sg13_lv_nmos w=200u l=0.3u ng=400  $ 400 copies of the vbs diode finger, L 0.3 for low gds

* OUTPUT BLOCK
XCout src out cap_cmim w=58u l=58u  $ 5 pF, 4.5 ohm at 7 GHz
XRpin out vss vss rhigh w=0.5u l=15u  $ 50 kohm, holds the pin at DC

.ends lna_buffer
