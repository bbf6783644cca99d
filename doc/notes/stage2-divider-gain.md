# Stage-2 input divider cost 10 dB of gain

The first cut of lna_stage2 coupled its input through 24 fF and 54 fF, so that about a
quarter of the stage-1 swing reached the gates and stage 2 stayed well inside its overdrive.
At 7 GHz it gave a gain of 0.38 where 1.15 was budgeted, and the whole amplifier reached
-2.3 dB of S21 at typical (sparam bench, schematic).

Cause: the divider takes gain that the wider devices behind it cannot give back, because
their own drain and overlap capacitance (160 fF) and the buffer input (139 fF) load the
stage-2 output. The budget assumed that only the devices' transconductance grows with width.

Fix: stage 2 is coupled through 0.6 pF on each gate, so 0.95 of the swing reaches them, and
its devices are one third of the width (24 um NMOS, 46.9 um PMOS at 1.4 mA). The stage-2
input now adds about 100 fF to the stage-1 load. Compression is judged by the compression
bench instead of by the divider.
