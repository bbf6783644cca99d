# Stage-2 self-bias loop unstable at first

The first stage-2 self-bias loop with output centering had a phase margin of -7 degrees and a
DC loop gain of 1430 (injection at the feedback resistor, scratch bench).

Causes: the centering sense gain pushed the crossover into the output pole, and the cascode
gates vcn2 and vcp2 were not decoupled, so Cgd current from the output moved them by up to twice
the NMOS gate swing at 10 MHz.

Fix: 3.75 pF on each cascode gate, weaker sense devices, and a 500 kohm and 2 pF lag ahead of
the sense gates. The loop bench now reads 64 degrees at typical. The same decoupling is on the
stage-1 cascode gates (2 pF each).
