.subckt lna_gate_inductor a b
* Lumped model of the off-core gate inductor, Q of 10 at 7 GHz.
L1 a n1 2.1n
R1 n1 b 9.24  $ 2 pi 7 GHz 2.1 nH / 10
.ends lna_gate_inductor
