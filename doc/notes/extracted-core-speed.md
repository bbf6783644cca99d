# Extracted core thirty times slower than the schematic

With stage 1, the cap bank and the bias generator in the models configuration, the power bench
took over 4 minutes at typical against 9 s on the schematic, and the compression bench would
have taken hours (`signoff sim signoff/closematch_lna.toml power --corner typical`).

Cause: Magic writes every finger of a kit MOS as a device of its own, so the three blocks came
to about 850 PSP instances instead of some 70, and every transient step evaluates each of them.

Fix: `make core` merges the parallel fingers of each extracted netlist (`layout/fingers.py`)
and the configuration simulates the merged netlist through `extracted`, which signoff matches
against the schematic. The power bench takes 8 s again and the whole sign-off run about 7
minutes on eight cores.

The first merge wrote each group as one device with ng fingers. That gave the stage 0.8 dB more
gain and a fifth less input capacitance than the separate fingers, because the kit's PSP cards
give a device of n fingers less gate capacitance at 7 GHz than n devices of one finger (3.69
against 5.07 fF for eight 0.5 um fingers, one-off AC run). The merge now writes m copies of one
finger, which match the separate fingers to eight digits in gain and input impedance. The kit's
mismatch scales the threshold and mobility draws of m copies as those of the fingers averaged,
but the width and length draws are shared, so a merged device carries more of those than its
fingers would.
