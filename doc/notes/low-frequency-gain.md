# Gain peaks below the band

S21 reaches 47 dB at 0.3 GHz and falls through the band, from 17.7 dB at 6 GHz to 11.2 dB at
8 GHz at typical, and mu from 0.1 to 1 GHz is only 1.008 to 1.012 over the corners (sparam
bench, schematic, make plots).

Cause: both cascoded stages keep an output resistance of a few kohm, so each has 30 to 40 dB of
gain until its load capacitance takes over near 1 GHz. The band sits on the falling side, which
also costs the 6 to 8 GHz flatness that the compression row needs.

Status: open. A resistive part in the stage loads (or a shunt feedback on stage 2) would lower
the gain below the band with little loss at 7 GHz, but it changes the real part of the stage-1
input impedance, so it belongs to the next sizing round together with the match.
