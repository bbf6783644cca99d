.subckt lna_buffer vdd vss in out vbg vbs

* FOLLOWER
XMf vdd g src vss sg13_lv_nmos w=70u l=0.13u ng=70  $ 57 uA/um at 4 mA, small so that it loads stage 2 lightly
XCin in g cap_cmim w=26u l=26u  $ 1 pF, 0.9 of the input reaches the gate
XRg vbg g vss rhigh w=0.5u l=10u b=0  $ 30 kohm

* SINK
XMsa src vbs vss vss sg13_lv_nmos w=50u l=0.3u ng=100  $ with XMsb 200 copies of the vbs diode finger, L 0.3 for low gds
XMsb src vbs vss vss sg13_lv_nmos w=50u l=0.3u ng=100

* OUTPUT BLOCK
XCout src out cap_cmim w=58u l=58u  $ 5 pF, 4.5 ohm at 7 GHz
XRpin out vss vss rhigh w=0.5u l=15u  $ 50 kohm, holds the pin at DC

.ends lna_buffer
