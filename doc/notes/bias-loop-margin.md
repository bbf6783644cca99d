# Bias loop phase margin 20 degrees

The error-amplifier loop read 20 degrees of phase margin with a crossover of 18 MHz at typical
(loop bench, schematic).

Cause: the replica's self-bias node midr carried 0.6 pF behind 430 kohm, a pole at about
600 kHz inside the loop, below the crossover set by the 1 pF compensation capacitor.

Fix: midr keeps only 6 fF, which moves that pole above 30 MHz. The replica needs the shift
network only for its DC, so nothing else changes. The loop then reads 61 degrees at 26 MHz.
