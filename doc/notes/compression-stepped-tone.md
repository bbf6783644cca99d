# Compression from a stepped tone

The compression bench drives one 7 GHz tone whose envelope rises over 50 ns to -40 dBm and
then steps up through eight more powers, each held for 100 ns with a 40 ns ramp between
them. The gain at each power is read over the last 50 ns of its hold, and the drift of the
gain and of the means of o1 and o2 from the 50 ns before. The tone runs with trap at a 5 ps
maximum step. The deck sets `option method=trap` in its control block after the trim, which
overrides the configuration's gear for that analysis alone (a later `.option` line in a deck
also wins over the header's, as a one-off LC test showed).

## CPU time

At typical the run took 324 to 328 s of CPU, of which 304 s was the 1.27 us transient
(about 240 s a simulated microsecond) and the rest the trim and the post script. This is
within the 8 minutes that the bench may take at one corner.

`make compression-long` holds -40, -26, -24 and -22 dBm for 3 us each, 12.2 us in all. At the
same rate that is about 2,950 s, near 50 minutes of CPU, so it was not run. It writes about
2.4 million rows.

## First figures

| Run | Input P1dB | Small-signal gain | Drift at the power nearest P1dB (gain, o1, o2) |
|---|---|---|---|
| circuits before the stage-1 split, powers -40, -32 to -15 dBm, 120 ns holds, 5 ns ramps | -24.31 dBm | 14.58 dB | +0.020 dB, +6.3 mV, -40.2 mV |
| same circuits, 100 ns holds, 40 ns ramps, -30 dBm second power | no figure (0.32 dB down at -30 dBm) | | |
| circuits with the stage-1 split, -35 dBm second power | -24.59 dBm | 11.86 dB | -0.088 dB, +9.7 mV, -69.5 mV |

All are schematic runs at typical (`signoff sim signoff/closematch_lna.toml compression
--corner typical`), the last one after the deck was moved to the split stage-1 device names.

Each step of power moves the mean of o1 by a few mV, and stage 2's gain below the band turns
that into a kick of about 60 mV on o2, which is not gone after 100 ns even with 40 ns ramps.
The gain itself moved by 0.02 to 0.13 dB between the two windows. The CI figure can therefore
be some tenths of a dB from the settled one, and the long run is what measures that.

The compression check refuses a run whose second power is already 0.25 dB below the first,
so the second power sits at -35 dBm.

## The long run and the 300 ns holds

`make compression-long` held -40, -26, -24 and -22 dBm for 3 us each (typical, with stage 1,
the cap bank and the bias generator extracted, on the circuits before the trim target moved
from 1.9 to 1.8 mA and before the vcp and vcn wiring of the bias block was cut). Its post script
refused the run, because -26 dBm was already 0.33 dB below -40 dBm and the check needs a
small-signal second power, so the gains below were read from its waveform with
`closematch.tone.hold_figures` over 100 ns windows ending at the times given.

| Power | Gain 0.2 us into the hold | 0.5 us | 1.0 us | 3.0 us |
|---|---|---|---|---|
| -40 dBm | 10.671 dB | 10.667 dB | 10.667 dB | 10.667 dB |
| -26 dBm | 10.379 dB | 10.335 dB | 10.335 dB | 10.336 dB |
| -24 dBm | 10.173 dB | 10.150 dB | 10.147 dB | 10.148 dB |
| -22 dBm | 9.894 dB | 9.874 dB | 9.868 dB | 9.870 dB |

Settled, the gain at -22 dBm is 0.80 dB below the small-signal gain, so the input P1dB of that
circuit lies above -22 dBm. The same circuit read -22.51 dBm with 100 ns holds, because the
gain had not recovered from each step. After a step the gain comes within 0.03 dB of its
settled value in about 200 ns, so the CI bench now holds each power for 300 ns and steps
through -40, -30, -26, -24, -22, -20 and -18 dBm. The gain is read over the last quarter of
each hold and its drift taken from the quarter before, because the first half still carries the
dip of the step: over the two halves the drift read 0.14 to 0.41 dB, over the last two quarters
-0.02 to 0.01 dB. The bench then gives -20.47 dBm at typical on the extracted core, in 630 s
(`signoff sim signoff/closematch_lna.toml compression --corner typical`). The long run's second
power is now -30 dBm.
